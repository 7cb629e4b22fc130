# ----------------------------------------------------------------------------
# test_testmode.py -- known answers for the test-step transient
# ----------------------------------------------------------------------------

import os
import shutil

import numpy as np
import pytest

from forquad import MeasurementError, control, post, testmode

CASES = os.path.join(os.path.dirname(__file__), "cases")
FIRST = 80e-9
DWELL = 200e-9
SUPPLY = 2.5
FULL_SCALE = 200e-6
ANGLES = np.radians((2 * np.arange(8) + 1) * 2.8125)


def _synthetic(errors=None, word=0, tau=10e-9, step=0.5e-9, edit_lines=None, delay=3e-9):
    """Waveforms of an ideal run, MON off by errors[k] percent in step k.

    The lines and currents change delay after each edge, and MON moves to
    each new value with the time constant tau.
    """
    errors = np.zeros(testmode.TESTER_STEPS) if errors is None else np.asarray(errors, dtype=float)
    time = np.arange(0.0, FIRST + testmode.TESTER_STEPS * DWELL + step / 2, step)
    order = np.array([0] + list(range(1, 16)) + [0])
    visit = np.clip(np.floor((time - FIRST - delay) / DWELL) + 1, 0, testmode.TESTER_STEPS).astype(int)
    steps = order[visit]
    code = steps % 8
    _, swap, poli, polq = control.decode(word)
    array_a = FULL_SCALE * np.cos(ANGLES[code])
    array_b = FULL_SCALE * np.sin(ANGLES[code])
    received_i, received_q = (array_b, array_a) if swap else (array_a, array_b)
    on_q = steps >= 8
    target = np.where(on_q, received_q, received_i) * (1 + errors[steps] / 100)

    monitor = target.copy()
    for index in range(1, time.size):
        fraction = np.exp(-(time[index] - time[index - 1]) / tau)
        monitor[index] = target[index] + (monitor[index - 1] - target[index]) * fraction

    table = {"time": time, "imon": monitor, "ictrli": received_i, "ictrlq": received_q,
             "vcefi": np.full(time.size, 1.2), "vcefq": np.full(time.size, 1.2)}
    for line in range(8):
        table["codeb%d" % line] = np.where(code == line, 0.0, SUPPLY)
    table["sw"] = np.full(time.size, swap * SUPPLY)
    table["poli"] = np.full(time.size, poli * SUPPLY)
    table["polq"] = np.full(time.size, polq * SUPPLY)
    table["moni"] = np.where(on_q, 0.0, SUPPLY)
    table["monq"] = np.where(on_q, SUPPLY, 0.0)
    table["vcc"] = np.full(time.size, SUPPLY)
    if edit_lines:
        edit_lines(table, steps)
    return table


def _window(step):
    return next((start, end) for which, start, end in testmode.dwell_windows(FIRST, DWELL) if which == step)


def _errors(table):
    return testmode.monitor_errors(table["time"], table["imon"], table["ictrli"], table["ictrlq"],
                                   FIRST, DWELL)


def _decoded(table, word=0):
    return testmode.steps_decoded(table["time"], table, FIRST, DWELL, word)


# ---------------------------------------------------------------- monitor error

def test_settled_error_known_answer():
    errors = np.full(16, 0.1)
    errors[11] = 0.5
    measured = _errors(_synthetic(errors))
    assert measured == pytest.approx(errors, abs=1e-4)


def test_error_reads_the_end_of_the_dwell():
    # a slow MON is still 10 % short 1 ns before the edge of a 50 ns time constant
    measured = _errors(_synthetic(tau=2e-6))
    assert abs(measured[3]) > 1.0


def test_factor_of_two_slip_is_caught():
    errors = np.zeros(16)
    errors[5] = -50.0
    measured = _errors(_synthetic(errors))
    assert measured[5] == pytest.approx(-50.0, abs=1e-4)
    assert np.max(np.abs(measured)) == pytest.approx(50.0, abs=1e-4)


def test_q_steps_compare_with_the_q_vga():
    table = _synthetic()
    table["ictrlq"] = table["ictrlq"] * 1.02
    measured = _errors(table)
    assert measured[:8] == pytest.approx(np.zeros(8), abs=1e-4)
    assert measured[8:] == pytest.approx(np.full(8, 100 / 1.02 - 100), abs=1e-4)


def test_swapped_word_follows_the_swapped_currents():
    errors = np.zeros(16)
    errors[2] = 1.5
    measured = _errors(_synthetic(errors, word=8))
    assert measured[2] == pytest.approx(1.5, abs=1e-4)


# ---------------------------------------------------------------- settling

def test_settle_time_known_answer():
    # from code 7 with MONI to code 0 with MONQ: MON falls from 148.3 to 9.8 uA
    tau = 10e-9
    delay = 3e-9
    table = _synthetic(tau=tau, step=0.05e-9, delay=delay)
    start, end = _window(8)
    before = FULL_SCALE * np.cos(ANGLES[7])
    after = FULL_SCALE * np.sin(ANGLES[0])
    expected = delay + tau * np.log((before - after) / (testmode.SETTLE_TOLERANCE * after))
    assert testmode.settle_time(table["time"], table["imon"], start, end) == pytest.approx(expected, abs=0.1e-9)


def test_settle_time_sees_a_late_glitch():
    table = _synthetic(step=0.5e-9)
    start, end = _window(4)
    late = np.argmin(np.abs(table["time"] - (end - 3e-9)))
    table["imon"][late] *= 1.01
    assert testmode.settle_time(table["time"], table["imon"], start, end) == \
        pytest.approx(DWELL - 2.5e-9, abs=1e-12)


def test_settle_time_of_a_quiet_dwell_is_zero():
    table = _synthetic(step=0.5e-9)
    start, end = _window(4)
    table["imon"] = np.full(table["time"].size, 1e-4)
    assert testmode.settle_time(table["time"], table["imon"], start, end) == 0.0


# ---------------------------------------------------------------- decoded lines

def test_every_step_decoded():
    assert _decoded(_synthetic()) == 16
    assert _decoded(_synthetic(word=45), word=45) == 16


def test_wrong_monitor_select_is_counted():
    def moni_late(table, steps):
        table["moni"] = np.where(steps == 8, SUPPLY, table["moni"])

    assert _decoded(_synthetic(edit_lines=moni_late)) == 15


def test_two_codes_at_once_are_counted():
    def code_stuck(table, steps):
        table["codeb3"] = np.where(steps >= 3, 0.0, SUPPLY)

    assert _decoded(_synthetic(edit_lines=code_stuck)) == 5


def test_swap_off_its_word_is_counted():
    assert _decoded(_synthetic(word=0), word=8) == 0


# ---------------------------------------------------------------- bad input

def test_run_ending_early_fails():
    table = _synthetic()
    keep = table["time"] < FIRST + 15.5 * DWELL
    with pytest.raises(MeasurementError, match="no waveform"):
        testmode.monitor_errors(table["time"][keep], table["imon"][keep], table["ictrli"][keep],
                                table["ictrlq"][keep], FIRST, DWELL)


def test_garbled_waveforms_fail():
    table = _synthetic()
    bad = table["imon"].copy()
    bad[100] = np.nan
    with pytest.raises(MeasurementError, match="monitor is not finite"):
        testmode.monitor_errors(table["time"], bad, table["ictrli"], table["ictrlq"], FIRST, DWELL)
    with pytest.raises(MeasurementError, match="points"):
        testmode.monitor_errors(table["time"], table["imon"][:-1], table["ictrli"], table["ictrlq"],
                                FIRST, DWELL)
    backwards = table["time"].copy()
    backwards[50], backwards[51] = backwards[51], backwards[50]
    with pytest.raises(MeasurementError, match="rising"):
        testmode.monitor_errors(backwards, table["imon"], table["ictrli"], table["ictrlq"], FIRST, DWELL)


def test_dead_vga_fails():
    table = _synthetic()
    table["ictrli"] = np.zeros_like(table["ictrli"])
    with pytest.raises(MeasurementError, match="not positive"):
        _errors(table)


@pytest.mark.parametrize("first, dwell", [(-1e-9, DWELL), (FIRST, 0.0), (FIRST, np.nan)])
def test_bad_schedule_fails(first, dwell):
    with pytest.raises(MeasurementError, match="schedule"):
        testmode.dwell_windows(first, dwell)


def test_dwells_run_through_the_steps_and_back_to_zero():
    windows = testmode.dwell_windows(FIRST, DWELL)
    assert [step for step, _, _ in windows] == list(range(1, 16)) + [0]
    assert windows[0][1:] == pytest.approx((FIRST, FIRST + DWELL))
    assert windows[-1][1:] == pytest.approx((FIRST + 15 * DWELL, FIRST + 16 * DWELL))


@pytest.mark.parametrize("step", [-1, 16, 2.5])
def test_no_such_step(step):
    with pytest.raises(MeasurementError):
        testmode.step_select(step)


# ---------------------------------------------------------------- post

def _write_run(folder, table, word=0, log="log_clean.txt"):
    names = list(table)
    with open(os.path.join(folder, "testmode.txt"), "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" " + " ".join("%.10e" % value for value in row) + "\n")
    with open(os.path.join(folder, "schedule.txt"), "w") as handle:
        handle.write("first_change = %g\ndwell = %g\nword = %g\n" % (FIRST, DWELL, word))
    shutil.copy(os.path.join(CASES, log), os.path.join(folder, "run.log"))
    return str(folder)


@pytest.mark.parametrize("first, second", [(2, 13), (13, 2)])
def test_ps_testmode_picks_the_worst_in_both_orders(tmp_path, first, second):
    errors = np.zeros(16)
    errors[first] = 2.5
    errors[second] = -1.5
    figures = post.run("ps_testmode", _write_run(tmp_path, _synthetic(errors, step=2e-9)))
    assert figures["monitor_error_pct"] == pytest.approx(2.5, abs=1e-6)
    assert figures["monitor_error_step"] == first
    assert figures["steps_checked"] == 16

    errors[first], errors[second] = -1.5, -2.5
    figures = post.run("ps_testmode", _write_run(tmp_path, _synthetic(errors, step=2e-9)))
    assert figures["monitor_error_pct"] == pytest.approx(2.5, abs=1e-6)
    assert figures["monitor_error_step"] == second


def test_ps_testmode_case_known_answer(tmp_path):
    # The tt run cut by scripts/testmode_case.py. Step 8 is read at 1629 ns
    # between the rows at 1625.785 and 1630 ns: 9.79891 uA out of MON against
    # 9.80726 uA into the Q core.
    for name in ("testmode_tt.txt", "testmode_schedule.txt"):
        shutil.copy(os.path.join(CASES, name), tmp_path / name.replace("testmode_tt", "testmode")
                    .replace("testmode_schedule", "schedule"))
    shutil.copy(os.path.join(CASES, "log_clean.txt"), tmp_path / "run.log")
    figures = post.run("ps_testmode", str(tmp_path))
    assert figures["monitor_error_pct"] == pytest.approx((9.80726 - 9.79891) / 9.80726 * 100, abs=2e-4)
    assert figures["monitor_error_step"] == 8
    assert figures["steps_checked"] == 16


@pytest.mark.parametrize("column", ["imon", "ictrlq", "monq", "vcc"])
def test_ps_testmode_missing_column_fails(tmp_path, column):
    table = _synthetic(step=2e-9)
    del table[column]
    with pytest.raises(MeasurementError, match=column):
        post.run("ps_testmode", _write_run(tmp_path, table))


def test_ps_testmode_garbled_schedule_fails(tmp_path):
    folder = _write_run(tmp_path, _synthetic(step=2e-9))
    with open(os.path.join(folder, "schedule.txt"), "w") as handle:
        handle.write("first_change = 8e-08\ndwell = 2e-O7\nword = 0\n")
    with pytest.raises(MeasurementError, match="dwell"):
        post.run("ps_testmode", folder)
    with open(os.path.join(folder, "schedule.txt"), "w") as handle:
        handle.write("first_change = 8e-08\ndwell = 2e-07\nword = 4.5\n")
    with pytest.raises(MeasurementError, match="word"):
        post.run("ps_testmode", folder)


def test_ps_testmode_missing_output_fails(tmp_path):
    folder = _write_run(tmp_path, _synthetic(step=2e-9))
    os.remove(os.path.join(folder, "testmode.txt"))
    with pytest.raises(MeasurementError, match="missing"):
        post.run("ps_testmode", folder)


def test_ps_testmode_truncated_output_fails(tmp_path):
    folder = _write_run(tmp_path, _synthetic(step=2e-9))
    path = os.path.join(folder, "testmode.txt")
    lines = open(path).read().splitlines()
    open(path, "w").write("\n".join(lines[:-1] + [lines[-1][:40]]) + "\n")
    with pytest.raises(MeasurementError, match="columns"):
        post.run("ps_testmode", folder)


def test_ps_testmode_limit_warning_fails(tmp_path):
    folder = _write_run(tmp_path, _synthetic(step=2e-9), log="log_vce_exceeded.txt")
    with pytest.raises(MeasurementError, match="limit"):
        post.run("ps_testmode", folder)


# ---------------------------------------------------------------- mode change

ENTER = 50e-9
BACK = 400e-9
WORD = 45


def _mode_change_run(change_i=0.0, change_q=0.0, edit=None, step=1e-9, early=0.0):
    """Normal mode at WORD, test steps 0 and 1, normal mode again.

    The control-core currents end change_i and change_q percent off their
    values before the mode change, and are early percent higher for the
    first dwell back in normal mode.
    """
    time = np.arange(0.0, ENTER + 2 * DWELL + BACK + step / 2, step)
    phase = np.clip(np.floor((time - ENTER - 3e-9) / DWELL) + 1, 0, 3).astype(int)
    selected, swap, poli, polq = control.decode(WORD)
    code = np.array([selected, 0, 1, selected])[phase]
    testing = (phase == 1) | (phase == 2)
    received_i = FULL_SCALE * np.sin(ANGLES[code])
    received_q = FULL_SCALE * np.cos(ANGLES[code])
    received_i = np.where(phase == 3, received_i * (1 + change_i / 100), received_i)
    received_q = np.where(phase == 3, received_q * (1 + change_q / 100), received_q)
    first_dwell = (phase == 3) & (time < ENTER + 3 * DWELL)
    received_i = np.where(first_dwell, received_i * (1 + early / 100), received_i)
    received_q = np.where(first_dwell, received_q * (1 + early / 100), received_q)
    lines = {"codeb%d" % line: np.where(code == line, 0.0, SUPPLY) for line in range(8)}
    lines["sw"] = np.full(time.size, swap * SUPPLY)
    lines["poli"] = np.full(time.size, poli * SUPPLY)
    lines["polq"] = np.full(time.size, polq * SUPPLY)
    lines["moni"] = np.where(testing, SUPPLY, 0.0)
    lines["monq"] = np.zeros(time.size)
    lines["vcc"] = np.full(time.size, SUPPLY)
    if edit:
        edit(lines, phase)
    return time, lines, received_i, received_q


def _mode_change(run):
    time, lines, received_i, received_q = run
    return testmode.mode_change(time, lines, received_i, received_q, ENTER, DWELL, BACK, WORD)


def test_mode_change_known_answer():
    ok, change, early = _mode_change(_mode_change_run(change_i=0.04, change_q=-0.02, early=0.25))
    assert ok == 1
    assert change == pytest.approx(0.04, abs=1e-9)
    assert early == pytest.approx((1.0004 * 1.0025 - 1) * 100, abs=1e-9)


@pytest.mark.parametrize("change_i, change_q", [(0.3, -0.05), (-0.05, 0.3)])
def test_mode_change_current_off_in_either_vga(change_i, change_q):
    ok, change, _ = _mode_change(_mode_change_run(change_i, change_q))
    assert ok == 0
    assert change == pytest.approx(0.3, abs=1e-9)


def test_mode_change_monitor_left_on_fails():
    def moni_stuck(lines, phase):
        lines["moni"] = np.where(phase >= 1, SUPPLY, 0.0)

    assert _mode_change(_mode_change_run(edit=moni_stuck))[0] == 0


def test_mode_change_test_code_kept_fails():
    def code_kept(lines, phase):
        for line in range(8):
            lines["codeb%d" % line] = np.where(phase == 3, SUPPLY if line != 1 else 0.0,
                                               lines["codeb%d" % line])

    assert _mode_change(_mode_change_run(edit=code_kept))[0] == 0


def test_mode_change_step_not_taken_fails():
    def no_step(lines, phase):
        lines["codeb0"] = np.where(phase == 2, 0.0, lines["codeb0"])
        lines["codeb1"] = np.where(phase == 2, SUPPLY, lines["codeb1"])

    assert _mode_change(_mode_change_run(edit=no_step))[0] == 0


def test_mode_change_garbled_input_fails():
    time, lines, received_i, received_q = _mode_change_run()
    del lines["monq"]
    with pytest.raises(MeasurementError, match="monq"):
        testmode.mode_change(time, lines, received_i, received_q, ENTER, DWELL, BACK, WORD)
    time, lines, received_i, received_q = _mode_change_run()
    received_q[10] = np.inf
    with pytest.raises(MeasurementError, match="not finite"):
        testmode.mode_change(time, lines, received_i, received_q, ENTER, DWELL, BACK, WORD)
    with pytest.raises(MeasurementError, match="schedule"):
        testmode.mode_change(*_mode_change_run(), 0.0, DWELL, BACK, WORD)
    with pytest.raises(MeasurementError, match="no waveform"):
        testmode.mode_change(*_mode_change_run(), ENTER, DWELL, 2 * BACK, WORD)


def test_ps_modechange_post(tmp_path):
    time, lines, received_i, received_q = _mode_change_run(change_q=0.05)
    table = {"time": time, "imon": np.zeros(time.size), "ictrli": received_i, "ictrlq": received_q}
    table.update(lines)
    names = list(table)
    with open(tmp_path / "modechange.txt", "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" " + " ".join("%.10e" % value for value in row) + "\n")
    (tmp_path / "schedule.txt").write_text("enter = %g\ndwell = %g\nback = %g\nword = %d\n"
                                           % (ENTER, DWELL, BACK, WORD))
    shutil.copy(os.path.join(CASES, "log_clean.txt"), tmp_path / "run.log")
    figures = post.run("ps_modechange", str(tmp_path))
    assert figures == {"state_ok": 1, "return_change_pct": pytest.approx(0.05, abs=1e-6),
                       "return_change_one_dwell_pct": pytest.approx(0.05, abs=1e-6)}
    os.remove(tmp_path / "schedule.txt")
    with pytest.raises(MeasurementError, match="missing"):
        post.run("ps_modechange", str(tmp_path))


# ---------------------------------------------------------------- MON range

LEVELS = np.round(np.arange(0.0, 2.501, 0.05), 6)


def test_mon_range_known_answer():
    # 0.2 % everywhere, past 1 % below 0.35 V and above 2.05 V
    errors = np.full(LEVELS.size, 0.2)
    errors[LEVELS < 0.35] = 1.5
    errors[LEVELS > 2.05] = -4.0
    assert testmode.mon_range(LEVELS, errors) == pytest.approx((0.35, 2.05))


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_mon_range_takes_the_worst_step_in_either_column(first, second):
    errors = np.full((LEVELS.size, 2), 0.1)
    errors[LEVELS > 2.0, first] = 1.2
    errors[LEVELS > 2.1, second] = 1.2
    errors[LEVELS < 0.5, second] = -1.01
    assert testmode.mon_range(LEVELS, errors) == pytest.approx((0.5, 2.0))


def test_mon_range_stops_at_the_first_miss_from_nominal():
    # a good level beyond a miss does not widen the span
    errors = np.full(LEVELS.size, 0.1)
    errors[np.isclose(LEVELS, 1.0)] = 2.0
    assert testmode.mon_range(LEVELS, errors) == pytest.approx((1.05, 2.5))


def test_mon_range_fails_when_the_nominal_level_misses():
    errors = np.full(LEVELS.size, 0.1)
    errors[np.isclose(LEVELS, 1.8)] = 1.1
    with pytest.raises(MeasurementError, match="1.8 V exceeds"):
        testmode.mon_range(LEVELS, errors)


def test_mon_range_garbled_input_fails():
    errors = np.full(LEVELS.size, 0.1)
    with pytest.raises(MeasurementError, match="not finite"):
        testmode.mon_range(LEVELS, np.where(np.isclose(LEVELS, 1.0), np.nan, errors))
    with pytest.raises(MeasurementError, match="rising"):
        testmode.mon_range(LEVELS[::-1], errors)
    with pytest.raises(MeasurementError, match="one row"):
        testmode.mon_range(LEVELS, errors[:-1])


def _monrange_run(folder, error_of=lambda level, step: 0.1):
    down = np.round(np.arange(1.8, -0.001, -0.05), 6)
    up = np.round(np.arange(1.8, 2.501, 0.05), 6)
    for step in post.MONRANGE_STEPS:
        for name, levels in (("down", down), ("up", up)):
            vga = np.full(levels.size, 100e-6 + step * 1e-6)
            mon = vga * (1 + np.array([error_of(level, step) for level in levels]) / 100)
            with open(os.path.join(folder, "monrange_%d_%s.txt" % (step, name)), "w") as handle:
                handle.write(" v-sweep mon vga\n")
                for row in zip(levels, mon, vga):
                    handle.write(" %.10e %.10e %.10e\n" % row)
    shutil.copy(os.path.join(CASES, "log_clean.txt"), os.path.join(folder, "run.log"))
    return str(folder)


def test_ps_monrange_post(tmp_path):
    def error_of(level, step):
        if level > 2.05:
            return -2.0 if step == 8 else 0.1
        return -0.6 if step == 15 and level < 0.25 else 0.1

    figures = post.run("ps_monrange", _monrange_run(tmp_path, error_of))
    assert figures == {"mon_low_v": 0.0, "mon_high_v": 2.05, "error_at_1v8_pct": pytest.approx(0.1)}
    rows = open(tmp_path / "monrange.csv").read().splitlines()
    assert rows[0] == "mon_v,error_step0_pct,error_step7_pct,error_step8_pct,error_step15_pct"
    assert rows[1] == "0.0000,0.1000,0.1000,0.1000,-0.6000"
    assert len(rows) == 1 + 51


def test_ps_monrange_missing_sweep_fails(tmp_path):
    folder = _monrange_run(tmp_path)
    os.remove(os.path.join(folder, "monrange_7_up.txt"))
    with pytest.raises(MeasurementError, match="monrange_7_up"):
        post.run("ps_monrange", folder)
