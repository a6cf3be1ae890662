import pytest

from otter_fuse import program_record

LV = "overstress lv: 1.4290 V on g-s of xip.xdriver0.xinp (xip.wl0 to vdd) at 231.230 ns"
HV = "overstress hv: 3.8719 V on d-g of xip.xdriver1.xsp1 (xip.xdriver1.p to xip.xdriver1.q) at 230.588 ns"
FIGURES = ["prog_ma = 8.85", "prog_ma = 9.03", "unselected_ua = 0.05", "overstress_lv_v = 1.429",
           "overstress_hv_v = 3.8719", "misreads = 0"]


def run_folder(root, name, lines, bench="program_full"):
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("ngspice\n")
    if lines is not None:
        (folder / "post.log").write_text("\n".join(lines) + "\n")
    return folder


# WORST DEVICES

def test_worst_devices_names_device_terminals_and_time(tmp_path):
    folder = run_folder(tmp_path, "fast", [LV] + FIGURES[:3] + [HV] + FIGURES[3:])
    worst = program_record.worst_devices(folder / "post.log")
    assert worst == {"lv": "1.429 V, g-s of xip.xdriver0.xinp at 231.2 ns",
                     "hv": "3.872 V, d-g of xip.xdriver1.xsp1 at 230.6 ns"}


def test_worst_devices_refuses_a_garbled_line(tmp_path):
    folder = run_folder(tmp_path, "fast", [LV.replace(" at 231.230 ns", " at soon")] + FIGURES)
    with pytest.raises(program_record.RecordError, match="unreadable overstress line"):
        program_record.worst_devices(folder / "post.log")


def test_worst_devices_refuses_two_lines_of_a_kind(tmp_path):
    folder = run_folder(tmp_path, "fast", [LV, LV.replace("1.4290", "1.3000")] + FIGURES)
    with pytest.raises(program_record.RecordError, match="two lv"):
        program_record.worst_devices(folder / "post.log")


# RECORD

def test_record_lists_every_run_with_its_worst_devices(tmp_path):
    run_folder(tmp_path / "slow", "slow", FIGURES + [LV, HV])
    run_folder(tmp_path / "cold", "fast_temp_-40.0", FIGURES + [HV])
    results = program_record.runs([tmp_path / "slow", tmp_path / "cold"])
    text, failed = program_record.document(results, ["make program"], "today")
    assert not failed
    assert "- slow, lv: 1.429 V, g-s of xip.xdriver0.xinp at 231.2 ns" in text
    assert "- fast_temp_-40.0, hv: 3.872 V, d-g of xip.xdriver1.xsp1 at 230.6 ns" in text
    assert "- fast_temp_-40.0, lv: not printed" in text


def test_record_fails_a_run_over_a_limit(tmp_path):
    run_folder(tmp_path, "fast", [line.replace("1.429", "1.46") for line in FIGURES] + [LV, HV])
    text, failed = program_record.document(program_record.runs([tmp_path]), [], "today")
    assert failed
    assert "overstress_lv_v missed" in text


def test_record_fails_a_run_without_a_post(tmp_path):
    run_folder(tmp_path, "fast", None)
    text, failed = program_record.document(program_record.runs([tmp_path]), [], "today")
    assert failed
    assert "the run wrote no post log" in text


def test_record_needs_a_run(tmp_path):
    with pytest.raises(program_record.RecordError, match="no run of program_full"):
        program_record.runs([tmp_path])


# ARRAY RECORD

ARRAY_FIGURES = FIGURES + ["prog_peak_ma = 9.10", "other_column_ua = 1.6"]


def test_array_record_holds_the_peak_and_the_other_columns(tmp_path):
    run_folder(tmp_path / "slow", "slow", ARRAY_FIGURES + [LV, HV], bench="array_program_full")
    run_folder(tmp_path / "fast", "fast", [line.replace("1.6", "10.5") for line in ARRAY_FIGURES] + [LV, HV],
               bench="array_program_full")
    results = program_record.runs([tmp_path / "slow", tmp_path / "fast"], "array_program_full")
    text, failed = program_record.document(results, ["make array-program"], "today", "array_program_full")
    assert failed
    assert text.startswith("Full-length program of the array\n")
    assert "other_column_ua missed" in text
    assert text.count("other_column_ua missed") == 1


def test_array_record_fails_a_run_without_the_peak(tmp_path):
    run_folder(tmp_path, "slow", FIGURES + ["other_column_ua = 1.6", LV, HV], bench="array_program_full")
    text, failed = program_record.document(program_record.runs([tmp_path], "array_program_full"), [], "today",
                                           "array_program_full")
    assert failed
    assert "no prog_peak_ma" in text


def test_array_record_needs_a_run_of_its_own_bench(tmp_path):
    run_folder(tmp_path, "slow", ARRAY_FIGURES)
    with pytest.raises(program_record.RecordError, match="no run of array_program_full"):
        program_record.runs([tmp_path], "array_program_full")
