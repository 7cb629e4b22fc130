# ----------------------------------------------------------------------------
# phase.py -- phase and gain errors of the 64 states
# ----------------------------------------------------------------------------

import numpy as np

from . import MeasurementError, STATES, STEP_DEG

STEP_LOW_DEG = 0.0
STEP_HIGH_DEG = 11.25
GAIN_WINDOW_DB = 3.0


def wrap_deg(angle):
    """Wrap degrees into (-180, 180]."""
    wrapped = np.mod(np.asarray(angle, dtype=float) + 180.0, 360.0) - 180.0
    return np.where(wrapped == -180.0, 180.0, wrapped)


def _check(gains):
    gains = np.asarray(gains)
    if gains.ndim == 1:
        gains = gains[:, None]
    if gains.shape[0] != STATES:
        raise MeasurementError("expected %d states, got %d" % (STATES, gains.shape[0]))
    if not np.all(np.isfinite(gains)) or np.any(gains == 0):
        raise MeasurementError("a state gain is zero, nan or inf")
    return gains


def phase_errors(gains):
    """Error of each state against n x 5.625 deg, common offset removed.

    gains: complex array (64,) or (64, frequencies). Returns degrees of the
    same shape. The offset is the one that minimises the RMS error.
    """
    gains = _check(gains)
    ideal = np.arange(STATES)[:, None] * STEP_DEG
    relative = wrap_deg(np.degrees(np.angle(gains)) - ideal)
    # start from the circular mean, then take the arithmetic mean of the wrapped errors
    offset = np.degrees(np.angle(np.sum(np.exp(1j * np.radians(relative)), axis=0)))
    errors = wrap_deg(relative - offset)
    errors = errors - errors.mean(axis=0)
    return errors


def rms_phase_error(gains):
    """RMS phase error at each frequency, degrees."""
    errors = phase_errors(gains)
    return np.sqrt(np.mean(errors ** 2, axis=0))


def max_phase_error(gains):
    """Largest phase error of any state at each frequency, degrees."""
    return np.max(np.abs(phase_errors(gains)), axis=0)


def gains_db(gains):
    return 20.0 * np.log10(np.abs(_check(gains)))


def rms_gain_error(gains):
    """RMS of each state's gain about the mean of the 64, dB, at each frequency."""
    decibels = gains_db(gains)
    return np.sqrt(np.mean((decibels - decibels.mean(axis=0)) ** 2, axis=0))


def mean_gain(gains):
    """Mean of the 64 state gains in dB, at each frequency."""
    return gains_db(gains).mean(axis=0)


def band_gain_spread(gains):
    """Largest minus smallest mean gain over the frequencies given, dB."""
    mean = mean_gain(gains)
    if mean.size < 2:
        raise MeasurementError("a gain spread needs at least two frequencies")
    return float(mean.max() - mean.min())


def states_ok(gains):
    """States in order at one frequency.

    A state counts when its phase step from the state before it (state 63 for
    state 0) lies above 0 and at most 11.25 deg, and its gain is within 3 dB
    of the mean of the 64.
    """
    gains = _check(gains)
    if gains.shape[1] != 1:
        raise MeasurementError("states_ok takes one frequency")
    gains = gains[:, 0]
    phase = np.degrees(np.angle(gains))
    steps = wrap_deg(phase - np.roll(phase, 1))
    in_order = (steps > STEP_LOW_DEG) & (steps <= STEP_HIGH_DEG)
    decibels = 20.0 * np.log10(np.abs(gains))
    near = np.abs(decibels - decibels.mean()) <= GAIN_WINDOW_DB
    return int(np.count_nonzero(in_order & near))


def worst(values, larger_is_worse=True):
    """Worst entry and its index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values to pick the worst from")
    index = int(np.argmax(values) if larger_is_worse else np.argmin(values))
    return float(values[index]), index
