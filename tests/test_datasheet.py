# ----------------------------------------------------------------------------
# test_datasheet.py -- datasheet tables from a small synthetic run
# ----------------------------------------------------------------------------

import importlib.util
import json
import os
import shutil

import pytest

from forquad import MeasurementError

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SPEC = importlib.util.spec_from_file_location("datasheet",
                                              os.path.join(HERE, "..", "scripts", "datasheet.py"))
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)

CONFIG = "datasheet_config.toml"
MONITOR_FILES = {"tt": "datasheet_monitor_tt.txt", "ss_hot": "datasheet_monitor_low.txt",
                 "ff_cold": "datasheet_monitor_low.txt"}


def make_run(tmp_path, values="datasheet_values.csv", drawn=True):
    macro = tmp_path / "run" / "forquad"
    (macro / "spec").mkdir(parents=True)
    (macro / "netlists").mkdir()
    shutil.copy(os.path.join(CASES, values), macro / "spec" / "values.csv")
    shutil.copy(os.path.join(CASES, "datasheet_report.json"), macro / "report.json")
    if drawn:
        (macro / "netlists" / "fq_drawn.spice").write_text("* test case\n")
    (macro / "netlists" / "fq_plain.schematic.spice").write_text("* test case\n")
    for corner, name in MONITOR_FILES.items():
        folder = macro / "spec" / "ps_monitor" / corner
        folder.mkdir(parents=True)
        shutil.copy(os.path.join(CASES, name), folder / "monitor.txt")
        shutil.copy(os.path.join(CASES, "datasheet_deck.sp"), folder / "run.sp")
    return tmp_path / "run"


def lines_of(context):
    return {(line.row, line.condition): line for line in context["lines"]}


def test_corner_and_sample_lines(tmp_path):
    context = datasheet.gather(str(make_run(tmp_path)), CONFIG, root=CASES)
    lines = lines_of(context)
    gain = lines[("gain", "every corner")]
    assert (gain.minimum, gain.typical, gain.maximum) == ("-0.5", "1.5", "2.5")
    assert gain.limit == "at least -3"
    assert gain.source == "extracted core"
    mismatch = lines[("gain_mismatch", "tt, 3 samples")]
    assert (mismatch.minimum, mismatch.typical, mismatch.maximum) == ("1.2", "1.5 (mean)", "1.8")
    low = lines[("iref_check", "every corner, iref_scale 0.9")]
    high = lines[("iref_check", "every corner, iref_scale 1.1")]
    assert (low.minimum, low.typical, low.maximum) == ("62", "64", "64")
    assert (high.minimum, high.typical, high.maximum) == ("63", "63", "64")


def test_rows_keep_the_configuration_order(tmp_path):
    context = datasheet.gather(str(make_run(tmp_path)), CONFIG, root=CASES)
    rows = [line.row for line in context["lines"]]
    assert rows == ["gain", "gain_mismatch", "model_agreement", "monitor_error", "future_row",
                    "iref_check", "iref_check", "logic_bench"]


def test_source_labels(tmp_path):
    context = datasheet.gather(str(make_run(tmp_path)), CONFIG, root=CASES)
    lines = lines_of(context)
    assert lines[("model_agreement", "every corner")].source == "model"
    assert lines[("model_agreement", "every corner")].maximum == "0.45"
    assert lines[("logic_bench", "no analog corner")].source == "command"
    assert lines[("monitor_error", "every corner")].source == "extracted core"
    assert context["extracted"] == ["fq_drawn"] and context["schematic"] == ["fq_plain"]


def test_schematic_label_without_extracted_cells(tmp_path):
    context = datasheet.gather(str(make_run(tmp_path, drawn=False)), CONFIG, root=CASES)
    assert lines_of(context)[("gain", "every corner")].source == "schematic"


def test_pending_row_is_printed_as_open(tmp_path):
    context = datasheet.gather(str(make_run(tmp_path)), CONFIG, root=CASES)
    line = [line for line in context["lines"] if line.row == "future_row"][0]
    assert "not built yet: the new bench" in line.condition
    assert (line.minimum, line.typical, line.maximum) == ("open", "open", "open")
    assert line.limit == "at most 1 (stretch)"


def test_worst_does_not_depend_on_the_order(tmp_path):
    run = make_run(tmp_path)
    path = run / "forquad" / "spec" / "values.csv"
    text = path.read_text().splitlines()
    path.write_text("\n".join([text[0]] + text[1:][::-1]) + "\n")
    lines = lines_of(datasheet.gather(str(run), CONFIG, root=CASES))
    gain = lines[("gain", "every corner")]
    assert (gain.minimum, gain.typical, gain.maximum) == ("-0.5", "1.5", "2.5")


def test_missing_row_that_is_not_pending_fails(tmp_path):
    run = make_run(tmp_path)
    report = run / "forquad" / "report.json"
    data = json.loads(report.read_text())
    del data["checks"]["spec"]["items"][1]["pending"]
    report.write_text(json.dumps(data))
    with pytest.raises(MeasurementError, match="future_row has no figure"):
        datasheet.gather(str(run), CONFIG, root=CASES)


def test_row_unknown_to_the_configuration_fails(tmp_path):
    run = make_run(tmp_path)
    with open(run / "forquad" / "spec" / "values.csv", "a") as handle:
        handle.write("stray_row,tt,1.0,dB,schematic\n")
    with pytest.raises(MeasurementError, match="stray_row"):
        datasheet.gather(str(run), CONFIG, root=CASES)


def test_missing_monitor_record_fails(tmp_path):
    run = make_run(tmp_path)
    os.remove(run / "forquad" / "spec" / "ps_monitor" / "ss_hot" / "monitor.txt")
    with pytest.raises(MeasurementError, match="missing record"):
        datasheet.gather(str(run), CONFIG, root=CASES)


def test_missing_values_fails(tmp_path):
    run = make_run(tmp_path)
    os.remove(run / "forquad" / "spec" / "values.csv")
    with pytest.raises(MeasurementError, match="missing"):
        datasheet.gather(str(run), CONFIG, root=CASES)


@pytest.mark.parametrize("name", ["datasheet_values_garbled.csv", "datasheet_values_header.csv",
                                  "datasheet_values_twice.csv", "datasheet_values_short.csv",
                                  "datasheet_values_nan.csv"])
def test_garbled_values_fail(name):
    with pytest.raises(MeasurementError):
        datasheet.read_figures(os.path.join(CASES, name))


def test_needed_row_must_be_there():
    figures = datasheet.read_figures(os.path.join(CASES, "datasheet_values.csv"))
    assert len(datasheet.needed(figures, "gain")) == 3
    with pytest.raises(MeasurementError, match="overdrive_limits"):
        datasheet.needed(figures, "overdrive_limits")


def test_places_are_read():
    assert datasheet.parse_where("tt sample 3") == ("tt", 3, ())
    assert datasheet.parse_where("ss_cold iref_scale=0.9") == ("ss_cold", None, ("iref_scale=0.9",))
    with pytest.raises(MeasurementError):
        datasheet.parse_where("tt sample")


def monitor_runs(order):
    return {place: (os.path.join(CASES, MONITOR_FILES[place]), 100e-6) for place in order}


@pytest.mark.parametrize("order", [["tt", "ss_hot"], ["ss_hot", "tt"]])
def test_monitor_limits_in_both_orders(order):
    table = datasheet.monitor_table(monitor_runs(order), "tt")
    assert len(table) == 32
    first = table[0]
    assert first["nominal"] == pytest.approx(1.99759, abs=1e-5)
    assert first["least"] == pytest.approx(0.99 * first["nominal"], rel=1e-5)
    assert first["greatest"] == pytest.approx(first["nominal"], rel=1e-5)
    assert (first["least_at"], first["greatest_at"]) == ("ss_hot", "tt")
    assert table[5]["greatest"] == pytest.approx(1.01 * table[5]["nominal"], rel=1e-5)


def test_monitor_steps_follow_the_swap():
    table = datasheet.monitor_table(monitor_runs(["tt"]), "tt")
    assert [(step["path"], step["array"], step["code"]) for step in table[6:10]] == \
        [("I", "A", 6), ("I", "A", 7), ("Q", "B", 0), ("Q", "B", 1)]
    assert [(step["path"], step["array"]) for step in (table[16], table[24])] == [("I", "B"), ("Q", "A")]
    assert table[8]["nominal"] == pytest.approx(2 * 0.04907, abs=1e-4)


def test_monitor_at_a_wrong_reference_fails():
    runs = {"tt": (os.path.join(CASES, MONITOR_FILES["tt"]), 50e-6)}
    with pytest.raises(MeasurementError, match="nominal"):
        datasheet.monitor_table(runs, "tt")


def test_deck_levels():
    deck = os.path.join(CASES, "datasheet_deck.sp")
    assert datasheet.deck_level(deck, "iref") == pytest.approx(100e-6)
    assert datasheet.deck_level(deck, "vmon") == pytest.approx(1.8)
    with pytest.raises(MeasurementError, match="vref"):
        datasheet.deck_level(deck, "vref")


def test_control_table_rows():
    rows = datasheet.control_rows()
    assert len(rows) == 64
    assert rows[0] == ["0", "000000", "2.8125", "0", "0", "0", "0", "+A0", "+B0"]
    assert rows[9] == ["9", "001001", "53.4375", "6", "1", "0", "0", "+B6", "+A6"]
    assert rows[16] == ["16", "010000", "92.8125", "0", "1", "1", "0", "-B0", "+A0"]
    assert rows[63][-2:] == ["+A0", "-B0"]


@pytest.mark.parametrize("rows", [None, "reversed"])
def test_mon_range_record(tmp_path, rows):
    path = os.path.join(CASES, "datasheet_mon_range.csv")
    if rows == "reversed":
        lines = open(path).read().splitlines()
        path = str(tmp_path / "reversed.csv")
        open(path, "w").write("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    low, high, source, corners = datasheet.mon_range(path, "run of the monitor range")
    assert (low, high, source) == (0.2, 1.85, "run of the monitor range")
    assert sorted(corner[0] for corner in corners) == ["ff_cold", "ss_hot", "tt"]


@pytest.mark.parametrize("name, source", [("datasheet_mon_range.csv", None),
                                          ("datasheet_mon_range_norun.csv", "a run"),
                                          ("datasheet_mon_range_disjoint.csv", "a run"),
                                          ("datasheet_values.csv", "a run"),
                                          ("no_such_record.csv", "a run")])
def test_mon_range_asked_for_and_missing_fails(name, source):
    with pytest.raises(MeasurementError):
        datasheet.mon_range(os.path.join(CASES, name), source)


@pytest.mark.parametrize("at, tolerance", [({"iref_spread": 0.1}, 10.0),
                                           ({"iref_spread": [0.05, 0.2]}, 20.0),
                                           ({"iref_scale": [0.9, 1.2]}, 20.0),
                                           ({"iref_scale": [1.2, 0.9]}, 20.0),
                                           ({}, None)])
def test_iref_tolerance(at, tolerance):
    result = datasheet.iref_tolerance_pct(at)
    assert result == (pytest.approx(tolerance) if tolerance is not None else None)


def _testmode_macro(tmp_path, settles, errors):
    macro = tmp_path / "forquad"
    for where, settle, error in zip(("tt", "ff_cold"), settles, errors):
        folder = macro / "spec" / "ps_testmode" / where
        folder.mkdir(parents=True)
        (folder / "post.log").write_text("monitor_error_pct = %g\nsettle_ns = %g\n" % (error, settle))
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n" + "".join(
        "transient,%s,%g,%%,schematic\n" % (where, error) for where, error in zip(("tt", "ff_cold"), errors)))
    config = {"bench": [{"name": "ps_testmode"}],
              "spec": [{"name": "transient", "figure": "ps_testmode.monitor_error_pct"}]}
    return config, datasheet.read_figures(str(values)), str(macro)


@pytest.mark.parametrize("settles, errors", [((160, 120), (0.1, 0.3)), ((120, 160), (0.3, 0.1))])
def test_testmode_runs_known_answer(tmp_path, settles, errors):
    config, figures, macro = _testmode_macro(tmp_path, settles, errors)
    runs = datasheet.testmode_runs(config, figures, macro)
    assert [where for where, _, _ in runs] == ["tt", "ff_cold"]
    assert max(settle for _, _, settle in runs) == 160
    assert max(error for _, error, _ in runs) == pytest.approx(0.3)


def test_testmode_runs_missing_record_fails(tmp_path):
    config, figures, macro = _testmode_macro(tmp_path, (160, 120), (0.1, 0.3))
    os.remove(os.path.join(macro, "spec", "ps_testmode", "ff_cold", "post.log"))
    with pytest.raises(MeasurementError):
        datasheet.testmode_runs(config, figures, macro)


def test_testmode_runs_without_the_bench(tmp_path):
    config, figures, macro = _testmode_macro(tmp_path, (160, 120), (0.1, 0.3))
    config["bench"] = []
    assert datasheet.testmode_runs(config, figures, macro) == []


def _model_records(tmp_path, corners, rows):
    for corner in corners:
        lines = ["frequency_hz,rms_phase_error_deg,max_phase_error_deg,rms_gain_error_db,mean_gain_db"]
        lines += ["%g,%g,%g,%g,%g" % row for row in rows]
        (tmp_path / ("band_%s.csv" % corner)).write_text("\n".join(lines) + "\n")
    return str(tmp_path)


@pytest.mark.parametrize("rows, worst", [
    ([(12e9, 0.9, 1.8, 0.2, -1.0), (14e9, 0.4, 0.8, 0.1, 1.0), (17e9, 1.1, 2.0, 0.3, 0.5)], (1.1, 17e9)),
    ([(12e9, 1.1, 2.0, 0.3, 0.5), (14e9, 0.4, 0.8, 0.1, 1.0), (17e9, 0.9, 1.8, 0.2, -1.0)], (1.1, 12e9))])
def test_model_records_known_answer(tmp_path, rows, worst):
    folder = _model_records(tmp_path, ["tt", "ff_cold"], rows)
    records = datasheet.model_records(folder, ["tt", "ff_cold"], "a run")
    assert list(records["corners"]) == ["tt", "ff_cold"]
    assert datasheet.worst_at(records["corners"]["tt"], "rms_phase_error_deg") == pytest.approx(worst)


def test_model_records_missing_corner_or_run_fails(tmp_path):
    folder = _model_records(tmp_path, ["tt"], [(12e9, 0.9, 1.8, 0.2, -1.0), (14e9, 0.4, 0.8, 0.1, 1.0)])
    with pytest.raises(MeasurementError):
        datasheet.model_records(folder, ["tt", "ff_cold"], "a run")
    with pytest.raises(MeasurementError):
        datasheet.model_records(folder, ["tt"], None)


def test_model_records_falling_frequency_fails(tmp_path):
    folder = _model_records(tmp_path, ["tt"], [(14e9, 0.9, 1.8, 0.2, -1.0), (12e9, 0.4, 0.8, 0.1, 1.0)])
    with pytest.raises(MeasurementError):
        datasheet.model_records(folder, ["tt"], "a run")
