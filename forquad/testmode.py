# ----------------------------------------------------------------------------
# testmode.py -- test-step transient through the logic
# ----------------------------------------------------------------------------

import numpy as np

from . import MeasurementError
from .control import CODES, decode

TESTER_STEPS = 16

# Each step is read 1 ns before the next change, so that the edge that ends
# the dwell has not reached the arrays yet.
READ_BEFORE_S = 1e-9
SETTLE_TOLERANCE = 1e-3


def step_select(step):
    """Selected code and the MONI, MONQ levels of one test step."""
    if not 0 <= step < TESTER_STEPS or int(step) != step:
        raise MeasurementError("no test step %r" % (step,))
    return step % CODES, int(step < CODES), int(step >= CODES)


def dwell_windows(first, dwell):
    """Test step, start and end of each dwell, in the order of the run.

    The counter is cleared through the operating point, TCK takes it through
    steps 1 to 15 from first on, one dwell each, and a reset pulse returns it
    to step 0 for the last dwell.
    """
    if not (np.isfinite(first) and np.isfinite(dwell)) or first < 0 or dwell <= READ_BEFORE_S:
        raise MeasurementError("no dwell schedule from first %r and dwell %r" % (first, dwell))
    order = list(range(1, TESTER_STEPS)) + [0]
    return [(step, first + index * dwell, first + (index + 1) * dwell) for index, step in enumerate(order)]


def _checked(time, waves):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasurementError("a waveform needs a time axis of two points or more")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasurementError("the time axis is not finite and rising")
    arrays = []
    for name, wave in waves.items():
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise MeasurementError("%s has %s points against %d times" % (name, wave.shape, time.size))
        if not np.all(np.isfinite(wave)):
            raise MeasurementError("%s is not finite" % name)
        arrays.append(wave)
    return time, arrays


def _read(time, wave, at):
    if not time[0] <= at <= time[-1]:
        raise MeasurementError("no waveform at %.4g s (run ends at %.4g s)" % (at, time[-1]))
    return float(np.interp(at, time, wave))


def monitor_errors(time, monitor, received_i, received_q, first, dwell):
    """Error of the monitor current against the current its VGA receives.

    Signed, in percent, indexed by test step, each read at the end of its
    dwell. Steps 0 to 7 monitor the I VGA and steps 8 to 15 the Q VGA.
    """
    time, (monitor, received_i, received_q) = _checked(
        time, {"monitor": monitor, "received_i": received_i, "received_q": received_q})
    errors = np.zeros(TESTER_STEPS)
    for step, _, end in dwell_windows(first, dwell):
        at = end - READ_BEFORE_S
        received = _read(time, received_q if step_select(step)[2] else received_i, at)
        if received <= 0:
            raise MeasurementError("step %d: the VGA current is not positive" % step)
        errors[step] = (_read(time, monitor, at) - received) / received * 100.0
    return errors


def settle_time(time, wave, start, end, tolerance=SETTLE_TOLERANCE):
    """Time after start from which wave stays within tolerance of its end value.

    The end value is read READ_BEFORE_S before end. A wave still outside the
    band at the last point before the read settles at the read itself.
    """
    time, (wave,) = _checked(time, {"wave": wave})
    at = end - READ_BEFORE_S
    final = _read(time, wave, at)
    _read(time, wave, start)
    if final == 0:
        raise MeasurementError("the value at the read is zero")
    inside = (time > start) & (time < at)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("fewer than two points from %.4g to %.4g s" % (start, at))
    times = time[inside]
    outside = np.abs(wave[inside] - final) > tolerance * abs(final)
    if not np.any(outside):
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    return float((times[last + 1] if last + 1 < times.size else at) - start)


LINES = ["codeb%d" % code for code in range(CODES)] + ["sw", "poli", "polq", "moni", "monq", "vcc"]


def _line_waves(time, lines):
    missing = [name for name in LINES if name not in lines]
    if missing:
        raise MeasurementError("no waveform of %s" % ", ".join(missing))
    time, waves = _checked(time, {name: lines[name] for name in LINES})
    return time, dict(zip(LINES, waves))


def _lines_hold(time, waves, at, code, moni, monq, word):
    """True when the lines at time at select code, MONI, MONQ and the word's swap and polarities."""
    supply = _read(time, waves["vcc"], at)
    if supply <= 0:
        raise MeasurementError("the supply is off at %.4g s" % at)

    def high(name):
        return _read(time, waves[name], at) > supply / 2

    _, swap, poli, polq = decode(word)
    low = [not high("codeb%d" % line) for line in range(CODES)]
    return (sum(low) == 1 and low[code]
            and high("moni") == bool(moni) and high("monq") == bool(monq)
            and high("sw") == bool(swap) and high("poli") == bool(poli) and high("polq") == bool(polq))


def steps_decoded(time, lines, first, dwell, word):
    """Test steps whose 2.5 V control lines hold their own decode.

    lines: CODEB0 to 7 (active low), SW, POLI, POLQ, MONI, MONQ and the supply
    VCC, as waveforms keyed as in LINES. SWAP and the polarities follow the
    phase word held during the run.
    """
    time, waves = _line_waves(time, lines)
    count = 0
    for step, _, end in dwell_windows(first, dwell):
        code, moni, monq = step_select(step)
        count += int(_lines_hold(time, waves, end - READ_BEFORE_S, code, moni, monq, word))
    return count


def mode_change(time, lines, received_i, received_q, enter, dwell, back, word,
                tolerance=SETTLE_TOLERANCE):
    """Whether test mode is entered and left cleanly, and the current change after it.

    TEST rises at enter with the counter at step 0, TCK steps it to 1 one
    dwell later, and TEST falls after a second dwell, for back in normal mode.
    Each part must end with its own lines (test steps 0 and 1, then the word's
    own state with both monitor lines low), and the currents into both
    control cores must end within tolerance of their values before TEST rose.
    Returns 1 or 0, the larger relative current change in percent at the end,
    and the same one dwell after TEST fell.
    """
    time, waves = _line_waves(time, lines)
    time, (received_i, received_q) = _checked(time, {"received_i": received_i, "received_q": received_q})
    if not all(np.isfinite(value) and value > READ_BEFORE_S for value in (enter, dwell, back)):
        raise MeasurementError("no mode-change schedule from enter %r, dwell %r and back %r"
                               % (enter, dwell, back))
    selected = decode(word)[0]
    ends = [enter + dwell, enter + 2 * dwell, enter + 2 * dwell + back]
    held = (_lines_hold(time, waves, ends[0] - READ_BEFORE_S, 0, 1, 0, word)
            and _lines_hold(time, waves, ends[1] - READ_BEFORE_S, 1, 1, 0, word)
            and _lines_hold(time, waves, ends[2] - READ_BEFORE_S, selected, 0, 0, word))
    changes, early = [], []
    for wave in (received_i, received_q):
        before = _read(time, wave, enter - READ_BEFORE_S)
        if before <= 0:
            raise MeasurementError("a control-core current is not positive before the mode change")
        changes.append(abs(_read(time, wave, ends[2] - READ_BEFORE_S) - before) / before)
        early.append(abs(_read(time, wave, ends[1] + dwell - READ_BEFORE_S) - before) / before)
    worst = max(changes)
    return int(held and worst <= tolerance), worst * 100.0, max(early) * 100.0


def mon_range(levels, errors, nominal=1.8, limit_pct=1.0):
    """Lowest and highest MON level of the span about nominal within the limit.

    levels: MON voltages of the sweep; errors: the monitor error in percent at
    each level, one column for each step swept. The span is the run of levels
    about the one nearest nominal where every step stays within limit_pct; its
    ends are the last levels inside, so a span that reaches the end of the
    sweep is at least that wide.
    """
    levels = np.asarray(levels, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if errors.ndim == 1:
        errors = errors[:, None]
    if levels.ndim != 1 or levels.size < 2 or errors.shape[0] != levels.size:
        raise MeasurementError("expected one row of errors for each of two or more MON levels")
    if not np.all(np.isfinite(levels)) or not np.all(np.isfinite(errors)):
        raise MeasurementError("a MON level or monitor error is not finite")
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError("the MON levels are not rising")
    start = int(np.argmin(np.abs(levels - nominal)))
    inside = np.all(np.abs(errors) <= limit_pct, axis=1)
    if not inside[start]:
        raise MeasurementError("the monitor error at %.3g V exceeds %g %%" % (levels[start], limit_pct))
    low = start
    while low > 0 and inside[low - 1]:
        low -= 1
    high = start
    while high < levels.size - 1 and inside[high + 1]:
        high += 1
    return float(levels[low]), float(levels[high])
