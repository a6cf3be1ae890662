from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def subckt_lines(path, name):
    """Device lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for line in path.read_text().split("\n"):
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif inside and words and not line.startswith("*"):
            lines.append(" ".join(line.split(";")[0].split()))
    raise AssertionError(f"{path} has no whole subcircuit {name}")


def header_lines():
    """prog_header's device lines, its reference and output cells expanded in place."""
    top = subckt_lines(ROOT / "cells" / "prog_header.spice", "prog_header")
    assert "xreference pulse ren vsel ibias hg hold vwl vdd vprog vss header_reference" in top
    assert "xoutput hg bf vprog header_output" in top
    output = {"drain": "bf", "gate": "hg", "source": "vprog"}
    lines = [line for line in top if line.split()[-1] not in ("header_reference", "header_output")]
    lines += subckt_lines(ROOT / "cells" / "header_reference.spice", "header_reference")
    for line in subckt_lines(ROOT / "cells" / "header_output.spice", "header_output"):
        words = line.split()
        lines.append(" ".join(words[:1] + [output.get(word, word) for word in words[1:5]] + words[5:]))
    return lines


HEADER = header_lines()
READ = subckt_lines(ROOT / "benches" / "column_read.spice", "header_read")


def test_header_read_copies_the_header():
    # every line but xmo's is the header's own; xmo's gate po sits at vss in a read
    header = set(HEADER)
    for line in READ:
        if line.startswith("xmo "):
            assert line.replace(" vss ", " po ", 1) in header
        else:
            assert line in header, line


def test_header_read_holds_every_device_on_bf():
    on_bf = {line.split()[0] for line in HEADER if "bf" in line.split()[1:4]}
    assert on_bf == {f"xmh{k}" for k in range(1, 10)} | {"xhold"}
    assert on_bf <= {line.split()[0] for line in READ}
