import pytest

from otter_fuse import cell_netlists


def write_runs(folder, bench, corners):
    for corner, lines in corners.items():
        run = folder / "spec" / bench / corner
        run.mkdir(parents=True)
        (run / "post.log").write_text("".join(f"{line}\n" for line in lines))


def all_runs(tmp_path, change=None):
    arguments = []
    for cell, (bench, _, figure) in cell_netlists.CELLS.items():
        for netlist, value in (("merged", 1.0), ("magic", 0.75)):
            folder = tmp_path / f"{cell}_{netlist}"
            lines = [f"{figure} = {value}", "t_ns = 2"]
            if change:
                lines = change(cell, netlist, lines)
            write_runs(folder, bench, {"fast": lines, "slow": lines})
            arguments += ["--run", cell, netlist, str(folder)]
    return arguments


def test_known_difference(tmp_path):
    record = tmp_path / "page.rst"
    assert cell_netlists.main(all_runs(tmp_path) + ["--record", str(record)]) == 0
    text = record.read_text()
    assert "     - gap_ns *\n     - 1\n     - 0.75\n     - +0.25" in text
    assert "Every run printed its figures on both netlists." in text


def test_magic_without_a_figure_fails(tmp_path):
    def drop(cell, netlist, lines):
        return lines[:1] if (cell, netlist) == ("column_select", "magic") else lines

    record = tmp_path / "page.rst"
    assert cell_netlists.main(all_runs(tmp_path, drop) + ["--record", str(record)]) == 1
    assert "column_select, fast: Magic's run printed no t_ns" in record.read_text()


@pytest.mark.parametrize("garbled", ["window_margin = many", "half a line", "Traceback (most recent call last):"])
def test_garbled_post_fails(tmp_path, garbled):
    def spoil(cell, netlist, lines):
        return lines + [garbled] if (cell, netlist) == ("header_output", "merged") else lines

    record = tmp_path / "page.rst"
    assert cell_netlists.main(all_runs(tmp_path, spoil) + ["--record", str(record)]) == 1
    assert "No table:" in record.read_text()


def test_every_cell_needs_both_netlists(tmp_path, capsys):
    arguments = all_runs(tmp_path)
    cut = arguments.index("bit_column") - 1
    arguments = arguments[:cut] + arguments[cut + 4:]
    assert cell_netlists.main(arguments + ["--record", str(tmp_path / "page.rst")]) == 1
    assert "every cell needs a run on each netlist" in capsys.readouterr().err
    assert not (tmp_path / "page.rst").exists()


def test_missing_folder_fails(tmp_path):
    arguments = all_runs(tmp_path)
    arguments[arguments.index("column_switch") + 2] = str(tmp_path / "nowhere")
    record = tmp_path / "page.rst"
    assert cell_netlists.main(arguments + ["--record", str(record)]) == 1
    assert "no run of switch" in record.read_text()
