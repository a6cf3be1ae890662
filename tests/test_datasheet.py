import pytest

from otter_fuse import datasheet


def test_figures_reads_name_value_lines():
    text = "Circuit: x\nt_access_ns = 13.17\nnote = text here\nmisreads = 0\n"
    assert datasheet.figures(text) == {"t_access_ns": 13.17, "misreads": 0.0}


@pytest.mark.parametrize("text, match", [
    ("fuse_v = 0.07V\n", "not a number"),
    ("fuse_v = nan\n", "nan"),
])
def test_figures_refuses_garbled_lines(text, match):
    with pytest.raises(datasheet.DatasheetError, match=match):
        datasheet.figures(text)


def test_conditions_of_folder_names():
    assert datasheet.conditions("slow") == {"corner": "slow"}
    assert datasheet.conditions("tt_ibias_12u_temp_-40") == {"corner": "tt", "ibias": "12u", "temp": -40.0}
    assert datasheet.conditions("slow_temp_105_vdd_0.8_sample_7") == {
        "corner": "slow", "temp": 105.0, "vdd": 0.8, "sample": 7}


@pytest.mark.parametrize("where", ["nokit_temp_27", "tt_temp", "tt_colour_red"])
def test_conditions_refuses_unknown_names(where):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.conditions(where)


def entries(values):
    return [({"corner": corner}, {"x": value}) for corner, value in values]


def test_spread_in_both_orders():
    for order in ([("tt", 2.0), ("slow", 5.0), ("fast", 1.0)], [("fast", 1.0), ("slow", 5.0), ("tt", 2.0)]):
        least, typical, greatest = datasheet.spread(entries(order), "x")
        assert least == ({"corner": "fast"}, 1.0)
        assert greatest == ({"corner": "slow"}, 5.0)
        assert typical == 2.0


def test_spread_needs_the_figure():
    with pytest.raises(datasheet.DatasheetError, match="no run printed y"):
        datasheet.spread(entries([("tt", 1.0)]), "y")


def test_sigma_by_temperature():
    runs = [({"corner": "slow", "temp": -40.0, "sample": n}, {"offset_pct": value})
            for n, value in enumerate([1.0, 3.0, 5.0])]
    runs += [({"corner": "slow", "temp": 105.0, "sample": n}, {"offset_pct": value})
             for n, value in enumerate([2.0, 2.0])]
    runs += [({"corner": "slow", "temp": -40.0, "vdd": 0.8, "sample": 1}, {"offset_pct": 100.0})]
    result = datasheet.sigma_by_temperature(runs, "offset_pct")
    assert result[-40.0] == pytest.approx((2.0, 3.0, 3))
    assert result[105.0] == pytest.approx((0.0, 2.0, 2))


def test_sigma_needs_two_samples():
    runs = [({"corner": "slow", "temp": -40.0, "sample": 1}, {"offset_pct": 1.0})]
    with pytest.raises(datasheet.DatasheetError, match="one sample"):
        datasheet.sigma_by_temperature(runs, "offset_pct")


def test_runs_reads_a_folder(tmp_path):
    run = tmp_path / "access" / "tt_temp_105"
    run.mkdir(parents=True)
    (run / "post.log").write_text("fuse_v = 0.08\n")
    (tmp_path / "access" / "slow").mkdir()
    (tmp_path / "access" / "slow" / "post.log").write_text("fuse_v = 0.05\n")
    found = datasheet.runs(tmp_path, "access")
    assert ({"corner": "slow"}, {"fuse_v": 0.05}) in found
    assert ({"corner": "tt", "temp": 105.0}, {"fuse_v": 0.08}) in found


def test_runs_refuses_a_run_without_figures(tmp_path):
    (tmp_path / "access" / "tt").mkdir(parents=True)
    (tmp_path / "access" / "tt" / "post.log").write_text("Traceback (most recent call last):\n")
    with pytest.raises(datasheet.DatasheetError, match="no figures"):
        datasheet.runs(tmp_path, "access")
    with pytest.raises(datasheet.DatasheetError, match="no runs"):
        datasheet.runs(tmp_path, "mc")


def test_model_parameters_of_every_corner(tmp_path):
    for corner in datasheet.CORNERS:
        run = tmp_path / "model" / corner
        run.mkdir(parents=True)
        lines = [f"parameter {name} = 1e-9" for name in datasheet.PARAMETER_UNITS]
        (run / "command.log").write_text("\n".join(lines) + "\naccess_error_pct = 1\n")
    table = datasheet.model_parameters(tmp_path)
    row = table.index("   * - CX")
    assert table[row + 1] == "     - fF"
    assert table[row + 2] == "     - 1e+06"
    (tmp_path / "model" / "fs" / "command.log").write_text("parameter CX = 1e-13\n")
    with pytest.raises(datasheet.DatasheetError, match="no value"):
        datasheet.model_parameters(tmp_path)


def test_runs_merges_folders_and_refuses_a_run_twice(tmp_path):
    for folder, where, value in (("one", "slow", 0.05), ("two", "tt", 0.07)):
        (tmp_path / folder / "access" / where).mkdir(parents=True)
        (tmp_path / folder / "access" / where / "post.log").write_text(f"fuse_v = {value}\n")
    found = datasheet.runs([tmp_path / "one", tmp_path / "two"], "access")
    assert sorted(values["fuse_v"] for _, values in found) == [0.05, 0.07]
    (tmp_path / "two" / "access" / "slow").mkdir()
    (tmp_path / "two" / "access" / "slow" / "post.log").write_text("fuse_v = 0.06\n")
    with pytest.raises(datasheet.DatasheetError, match="more than one folder"):
        datasheet.runs([tmp_path / "one", tmp_path / "two"], "access")


def test_nominal_runs():
    assert datasheet.nominal({"corner": "tt"})
    assert datasheet.nominal({"corner": "tt", "temp": 27.0})
    assert not datasheet.nominal({"corner": "tt", "temp": 105.0})
    assert datasheet.nominal({"corner": "fast", "temp": 105.0})
    assert not datasheet.nominal({"corner": "tt", "ibias": "8u"})
    assert not datasheet.nominal({"corner": "slow", "sample": 3})


def test_conditions_of_program_and_vprog_runs():
    assert datasheet.conditions("fast_ibias_12u_rprog_100_temp_-40") == {
        "corner": "fast", "ibias": "12u", "rprog": 100.0, "temp": -40.0}
    assert datasheet.conditions("slow_vprog_0") == {"corner": "slow", "vprog": 0.0}


def test_table_rows_keep_one_side_for_max_and_min():
    runs = [({"corner": "tt"}, {"x": 2.0}), ({"corner": "slow"}, {"x": 5.0}), ({"corner": "fast"}, {"x": 1.0})]
    rows = [("Largest", "b", "x", "V", "at most 6", "max"), ("Least", "b", "x", "ns", "at least 0", "min")]
    lines = datasheet.table_rows(rows, lambda bench: runs)
    largest = lines[lines.index("   * - Largest"):lines.index("   * - Least")]
    assert largest[1:4] == ["     - ", "     - 2", "     - 5"]
    assert largest[-1] == "     - max at slow, -40 C"
    least = lines[lines.index("   * - Least"):]
    assert least[1:4] == ["     - 1", "     - 2", "     - "]
    assert least[-1] == "     - min at fast, 105 C"


def test_sweep_points_take_the_corner_at_10_uA_only():
    runs = [({"corner": "slow", "temp": 20.0}, {"t": 3.0}), ({"corner": "slow", "temp": -40.0}, {"t": 4.0}),
            ({"corner": "slow", "temp": -40.0, "vprog": 0.0}, {"t": 9.0}),
            ({"corner": "slow", "temp": 20.0, "ibias": "8u"}, {"t": 9.0}),
            ({"corner": "fast", "temp": 20.0}, {"t": 9.0})]
    assert datasheet.sweep_points(runs, "t", "slow", "temp") == [(-40.0, 4.0), (20.0, 3.0)]


def test_misread_settings_are_the_runs_with_a_misread():
    runs = [({"corner": "slow", "vdd": 0.8}, {"t": 3.0, "misreads": 3.0}),
            ({"corner": "slow", "vdd": 0.9}, {"t": 4.0, "misreads": 0.0}),
            ({"corner": "slow", "vdd": 1.0, "vprog": 0.0}, {"t": 4.0, "misreads": 1.0})]
    assert datasheet.misread_settings(runs, "slow", "vdd") == {0.8}


def test_trip_plot_needs_every_corner(tmp_path):
    runs = [({"corner": corner}, {"trip_ohm": 550.0}) for corner in datasheet.CORNERS[:-1]]
    with pytest.raises(datasheet.DatasheetError, match="no trip at fs"):
        datasheet.trip_plot({"otter_fuse": runs}, str(tmp_path / "trip.png"), "test")


def test_figures_keep_a_figure_printed_twice():
    found = datasheet.figures("prog_ma = 8.5\nprog_ma = 8.7\nmisreads = 0\n")
    assert found["prog_ma"] == 8.5
    assert sorted(datasheet.values_of(found, "prog_ma")) == [8.5, 8.7]
    runs = [({"corner": "slow"}, found), ({"corner": "fast"}, datasheet.figures("prog_ma = 14.3\nprog_ma = 14.6\n"))]
    least, _, greatest = datasheet.spread(runs, "prog_ma")
    assert least == ({"corner": "slow"}, 8.5) and greatest == ({"corner": "fast"}, 14.6)
