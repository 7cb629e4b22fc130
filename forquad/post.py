# ----------------------------------------------------------------------------
# post.py -- figures of the forquad benches from ngspice output
# ----------------------------------------------------------------------------
"""Print the figures of one bench run as 'name = number' lines.

    python3 -m forquad.post BENCH [RUN_FOLDER]

The run folder defaults to $SIGNOFF_DIR. Every bench first fails on a
device-limit warning or an error in run.log.
"""

import csv
import os
import sys

import numpy as np

from . import BAND_HZ, CENTRE_HZ, STATES, MeasurementError, report
from . import compression, control, monitor, phase, testmode, twoport
from .ngspice import check_log, newton_iterations, read_table, read_values

FREQUENCY_TOLERANCE_HZ = 1e3


def _state_tables(folder, stem, names):
    tables = []
    rows = None
    for state in range(STATES):
        path = os.path.join(folder, "%s_%02d.txt" % (stem, state))
        table = read_table(path, rows)
        rows = len(table[next(iter(table))])
        for name in names:
            if name not in table:
                raise MeasurementError("%s lacks column %s" % (path, name))
        tables.append(table)
    scale = tables[0][next(iter(tables[0]))]
    for table in tables[1:]:
        if not np.allclose(table[next(iter(table))], scale, rtol=0, atol=FREQUENCY_TOLERANCE_HZ):
            raise MeasurementError("%s tables disagree on their frequencies" % stem)
    return scale, tables


def _frequency_index(frequency, target):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > FREQUENCY_TOLERANCE_HZ:
        raise MeasurementError("no point at %.4g Hz" % target)
    return index


def ps_ac(folder):
    frequency, tables = _state_tables(folder, "ac_state", ("s21", "s11"))
    band = (frequency >= BAND_HZ[0] - FREQUENCY_TOLERANCE_HZ) & \
           (frequency <= BAND_HZ[1] + FREQUENCY_TOLERANCE_HZ)
    _frequency_index(frequency, BAND_HZ[0])
    _frequency_index(frequency, BAND_HZ[1])
    centre = _frequency_index(frequency, CENTRE_HZ)
    s21 = np.array([table["s21"] for table in tables])
    s11 = np.array([table["s11"] for table in tables])
    if not np.iscomplexobj(s21) or not np.iscomplexobj(s11):
        raise MeasurementError("s21 and s11 must be complex columns")

    rms_phase = phase.rms_phase_error(s21[:, band])
    max_phase = phase.max_phase_error(s21[:, band])
    rms_gain = phase.rms_gain_error(s21[:, band])
    return_loss = -20.0 * np.log10(np.abs(s11[:, band]))
    figures = {
        "states_ok": phase.states_ok(s21[:, centre]),
        "rms_phase_error_deg": phase.worst(rms_phase)[0],
        "max_phase_error_deg": phase.worst(max_phase)[0],
        "rms_gain_error_db": phase.worst(rms_gain)[0],
        "mean_gain_db": float(phase.mean_gain(s21[:, centre])[0]),
        "input_return_loss_db": phase.worst(return_loss.min(axis=0), larger_is_worse=False)[0],
        "band_gain_spread_db": phase.band_gain_spread(s21[:, band]),
    }
    figures.update(_state_operating_points(folder))

    # per-state record for the datasheet plots
    with open(os.path.join(folder, "ps_ac_states.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["state", "gain_db", "phase_deg", "phase_error_deg", "s11_db"])
        errors = phase.phase_errors(s21[:, centre])[:, 0]
        for state in range(STATES):
            writer.writerow([state, "%.4f" % (20 * np.log10(abs(s21[state, centre]))),
                             "%.4f" % np.degrees(np.angle(s21[state, centre])),
                             "%.4f" % errors[state],
                             "%.4f" % (20 * np.log10(abs(s11[state, centre])))])
    with open(os.path.join(folder, "ps_ac_band.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "rms_phase_error_deg", "rms_gain_error_db",
                         "mean_gain_db", "worst_return_loss_db"])
        mean = phase.mean_gain(s21[:, band])
        for index, value in enumerate(frequency[band]):
            writer.writerow(["%.6g" % value, "%.4f" % rms_phase[index], "%.4f" % rms_gain[index],
                             "%.4f" % mean[index], "%.4f" % return_loss[:, index].min()])
    return figures


def ps_stab(folder):
    frequency, tables = _state_tables(folder, "stab_state", ("s11", "s21", "s12", "s22"))
    if frequency[0] > 0.1e9 + FREQUENCY_TOLERANCE_HZ or frequency[-1] < 50e9 - FREQUENCY_TOLERANCE_HZ:
        raise MeasurementError("stability sweep must cover 0.1 to 50 GHz")
    worst, where = np.inf, None
    for table in tables:
        least, at = twoport.least_mu(frequency, table["s11"], table["s12"], table["s21"], table["s22"])
        if least < worst:
            worst, where = least, at
    return {"mu_min": worst, "mu_min_ghz": where / 1e9,
            "newton_iterations_max": _iterations_max(folder)}


OVERDRIVE_DBM = 0.0
OVERDRIVE_HOLD_S = 2.5e-9


def ps_p1db(folder):
    table = read_table(os.path.join(folder, "p1db.txt"))
    for name in ("time", "out", "env"):
        if name not in table:
            raise MeasurementError("p1db.txt lacks column %s" % name)
    level, _ = compression.input_p1db(table["time"], table["out"], table["env"], CENTRE_HZ)

    # 0 dBm held in the smallest-code state; run.log holds its limit check
    overdrive = read_table(os.path.join(folder, "overdrive.txt"))
    for name in ("time", "env", "vce_i", "vce_q"):
        if name not in overdrive:
            raise MeasurementError("overdrive.txt lacks column %s" % name)
    held = compression.held_at(overdrive["time"], overdrive["env"], OVERDRIVE_DBM)
    if held < OVERDRIVE_HOLD_S:
        raise MeasurementError("overdrive held %.3g s at %g dBm, expected %.3g s"
                               % (held, OVERDRIVE_DBM, OVERDRIVE_HOLD_S))
    states = read_values(os.path.join(folder, "states.txt"), ["p1db_state", "overdrive_state"])
    return {"input_p1db_dbm": level,
            "p1db_state": states["p1db_state"],
            "overdrive_state": states["overdrive_state"],
            "overdrive_held_ns": held * 1e9,
            "overdrive_vce_peak_v": float(max(overdrive["vce_i"].max(), overdrive["vce_q"].max()))}


def _decoded_lines(values):
    def column(name):
        return np.array([values["%s_%02d" % (name, state)] for state in range(STATES)])

    codeb = np.stack([column("codeb%d" % code) for code in range(control.CODES)], axis=1)
    return control.states_decoded(codeb, column("sw"), column("poli"), column("polq"),
                                  column("supply"))


def ps_power(folder):
    lines = ["codeb%d" % code for code in range(control.CODES)] + ["sw", "poli", "polq"]
    names = []
    for state in range(STATES):
        names += ["power_state_%02d" % state]
        names += ["%s_%02d" % (name, state) for name in ["supply"] + lines]
    values = read_values(os.path.join(folder, "power.txt"), names)
    powers = np.array([values["power_state_%02d" % state] for state in range(STATES)])
    if np.any(powers <= 0):
        raise MeasurementError("a state draws no power")
    return {"supply_power_mw": phase.worst(powers * 1e3)[0],
            "states_checked": _decoded_lines(values)}


def ps_monitor(folder):
    names = ["monitor_%02d" % step for step in range(monitor.STEPS)] + \
            ["received_%02d" % step for step in range(monitor.STEPS)]
    values = read_values(os.path.join(folder, "monitor.txt"), names)
    measured = [values["monitor_%02d" % step] for step in range(monitor.STEPS)]
    received = [values["received_%02d" % step] for step in range(monitor.STEPS)]
    return {"monitor_error_pct": monitor.monitor_error_pct(measured, received)}


def _state_operating_points(folder, table="dc_states.txt"):
    lines = ["codeb%d" % code for code in range(control.CODES)] + ["sw", "poli", "polq"]
    names = []
    for state in range(STATES):
        names += ["%s_%02d" % (name, state) for name in ["power", "supply"] + lines]
    values = read_values(os.path.join(folder, table), names)

    checked = _decoded_lines(values)
    power = np.array([values["power_%02d" % state] for state in range(STATES)])
    if np.any(power <= 0):
        raise MeasurementError("a state draws no power")
    return {"states_checked": checked, "power_max_mw": phase.worst(power * 1e3)[0],
            "newton_iterations_max": _iterations_max(folder)}


def _iterations_max(folder):
    with open(os.path.join(folder, "run.log"), errors="replace") as handle:
        return max(newton_iterations(handle.read()))


# one table at the nominal IREF, or one each at IREF low and high
DC_TABLES = (("dc_states.txt",), ("dc_states_low.txt", "dc_states_high.txt"))


def ps_dc(folder):
    present = tuple(name for name in ("dc_states.txt", "dc_states_low.txt", "dc_states_high.txt")
                    if os.path.isfile(os.path.join(folder, name)))
    if present not in DC_TABLES:
        raise MeasurementError("%s holds the state tables %s, expected %s"
                               % (folder, ", ".join(present) or "none",
                                  " or ".join(" and ".join(tables) for tables in DC_TABLES)))
    results = [_state_operating_points(folder, table) for table in present]
    return {"states_checked": min(result["states_checked"] for result in results),
            "power_max_mw": max(result["power_max_mw"] for result in results),
            "newton_iterations_max": results[0]["newton_iterations_max"]}


POWERUP_STATE = 21


def ps_powerup(folder):
    lines = ["codeb%d" % code for code in range(control.CODES)] + ["sw", "poli", "polq"]
    names = ["ctrl_i_off", "ctrl_q_off", "ctrl_i_on", "ctrl_q_on", "supply"]
    for line in lines:
        names += ["%s_off_min" % line, "%s_off_max" % line, "%s_on" % line]
    values = read_values(os.path.join(folder, "powerup.txt"), names)
    half = values["supply"] / 2
    if half <= 0:
        raise MeasurementError("the supply is off")

    # with VDDL off every code is off, the swap straight and both polarities low
    defined = sum(values["codeb%d_off_min" % code] > half for code in range(control.CODES))
    defined += sum(values["%s_off_max" % line] < half for line in ("sw", "poli", "polq"))

    # after the ramp the phase word holds
    selected, swap, poli, polq = control.decode(POWERUP_STATE)
    low = [values["codeb%d_on" % code] < half for code in range(control.CODES)]
    reached = (sum(low) == 1 and low[selected] and (values["sw_on"] > half) == bool(swap)
               and (values["poli_on"] > half) == bool(poli) and (values["polq_on"] > half) == bool(polq))
    return {"ctrl_off_ua": max(values["ctrl_i_off"], values["ctrl_q_off"]) * 1e6,
            "lines_defined_off": defined,
            "state_reached": int(reached),
            "ctrl_i_on_ua": values["ctrl_i_on"] * 1e6,
            "ctrl_q_on_ua": values["ctrl_q_on"] * 1e6}


SETTLE_STATES = (0, 7, 8, 15, 16, 23, 24, 31, 32, 39, 40, 47, 48, 55, 56, 63)


def ps_settle(folder):
    names = []
    for state in SETTLE_STATES:
        names += ["response_%02d" % state, "residual_%02d" % state]
    values = read_values(os.path.join(folder, "settle.txt"), names)
    ratios = []
    for state in SETTLE_STATES:
        response = values["response_%02d" % state]
        residual = values["residual_%02d" % state]
        if response <= 0 or residual < 0:
            raise MeasurementError("state %02d: no response to the kick" % state)
        ratios.append(20.0 * np.log10(max(residual, 1e-30) / response))
    return {"ringing_db": phase.worst(ratios)[0]}


def _testmode_run(folder):
    table = read_table(os.path.join(folder, "testmode.txt"))
    for name in ["imon", "ictrli", "ictrlq", "vcefi", "vcefq"] + testmode.LINES:
        if name not in table:
            raise MeasurementError("testmode.txt lacks column %s" % name)
    schedule = read_values(os.path.join(folder, "schedule.txt"), ["first_change", "dwell", "word"])
    word = schedule["word"]
    if word != int(word):
        raise MeasurementError("phase word %r is not a whole number" % word)
    return table, schedule["first_change"], schedule["dwell"], int(word)


def ps_testmode(folder):
    table, first, dwell, word = _testmode_run(folder)
    time = table["time"]
    errors = testmode.monitor_errors(time, table["imon"], table["ictrli"], table["ictrlq"], first, dwell)
    settle = [testmode.settle_time(time, table["imon"], start, end)
              for _, start, end in testmode.dwell_windows(first, dwell)]
    lines = {name: table[name] for name in testmode.LINES}
    worst, step = phase.worst(np.abs(errors))
    return {"monitor_error_pct": worst,
            "monitor_error_step": step,
            "steps_checked": testmode.steps_decoded(time, lines, first, dwell, word),
            "settle_ns": max(settle) * 1e9,
            "follower_vce_max_v": float(max(table["vcefi"].max(), table["vcefq"].max()))}


def ps_modechange(folder):
    table = read_table(os.path.join(folder, "modechange.txt"))
    for name in ["imon", "ictrli", "ictrlq"] + testmode.LINES:
        if name not in table:
            raise MeasurementError("modechange.txt lacks column %s" % name)
    schedule = read_values(os.path.join(folder, "schedule.txt"), ["enter", "dwell", "back", "word"])
    word = schedule["word"]
    if word != int(word):
        raise MeasurementError("phase word %r is not a whole number" % word)
    lines = {name: table[name] for name in testmode.LINES}
    ok, change, early = testmode.mode_change(table["time"], lines, table["ictrli"], table["ictrlq"],
                                             schedule["enter"], schedule["dwell"], schedule["back"],
                                             int(word))
    return {"state_ok": ok, "return_change_pct": change, "return_change_one_dwell_pct": early}


MONRANGE_STEPS = (0, 7, 8, 15)


def ps_monrange(folder):
    columns = []
    levels = None
    for step in MONRANGE_STEPS:
        parts = []
        for sweep in ("down", "up"):
            table = read_table(os.path.join(folder, "monrange_%d_%s.txt" % (step, sweep)))
            for name in ("mon", "vga"):
                if name not in table:
                    raise MeasurementError("monrange_%d_%s.txt lacks column %s" % (step, sweep, name))
            level = table[next(iter(table))]
            if np.any(table["vga"] <= 0):
                raise MeasurementError("step %d: a VGA current is not positive" % step)
            parts.append((level, (table["mon"] - table["vga"]) / table["vga"] * 100.0))
        (down, error_down), (up, error_up) = parts
        if down[0] != up[0]:
            raise MeasurementError("step %d: the two sweeps start apart" % step)
        swept = np.concatenate([down[::-1], up[1:]])
        if levels is None:
            levels = swept
        elif swept.shape != levels.shape or not np.allclose(swept, levels, rtol=0, atol=1e-9):
            raise MeasurementError("step %d sweeps other MON levels" % step)
        columns.append(np.concatenate([error_down[::-1], error_up[1:]]))
    errors = np.stack(columns, axis=1)
    low, high = testmode.mon_range(levels, errors)

    with open(os.path.join(folder, "monrange.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["mon_v"] + ["error_step%d_pct" % step for step in MONRANGE_STEPS])
        for level, row in zip(levels, errors):
            writer.writerow(["%.4f" % (round(level, 6) + 0.0)] + ["%.4f" % value for value in row])
    nominal = int(np.argmin(np.abs(levels - 1.8)))
    return {"mon_low_v": round(low, 6) + 0.0, "mon_high_v": round(high, 6) + 0.0,
            "error_at_1v8_pct": float(np.max(np.abs(errors[nominal])))}


BENCHES = {"ps_ac": ps_ac, "ps_dc": ps_dc, "ps_powerup": ps_powerup, "ps_settle": ps_settle, "ps_stab": ps_stab, "ps_p1db": ps_p1db,
           "ps_power": ps_power, "ps_monitor": ps_monitor, "ps_testmode": ps_testmode,
           "ps_modechange": ps_modechange, "ps_monrange": ps_monrange}


def run(bench, folder):
    if bench not in BENCHES:
        raise MeasurementError("unknown bench %s" % bench)
    check_log(os.path.join(folder, "run.log"))
    return BENCHES[bench](folder)


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post: no run folder and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    return report("post %s" % argv[1], lambda: run(argv[1], folder))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
