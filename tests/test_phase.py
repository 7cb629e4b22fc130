# ----------------------------------------------------------------------------
# test_phase.py -- known answers for the 64-state figures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from forquad import MeasurementError, STATES, STEP_DEG, phase

STATE = np.arange(STATES)


def synthetic(phase_error_deg=0.0, gain_db=0.0, offset_deg=37.0, level_db=-1.0):
    angle = STATE * STEP_DEG + offset_deg + phase_error_deg
    magnitude = 10 ** ((level_db + gain_db) / 20)
    return magnitude * np.exp(1j * np.radians(angle))


def test_ideal_states_have_no_error():
    gains = synthetic()
    assert phase.rms_phase_error(gains)[0] == pytest.approx(0, abs=1e-9)
    assert phase.rms_gain_error(gains)[0] == pytest.approx(0, abs=1e-9)
    assert phase.states_ok(gains) == 64


def test_known_rms_phase_and_gain_error():
    # a 2-theta pattern of amplitude 2 deg has an RMS of sqrt(2) deg
    pattern = 2.0 * np.cos(2 * np.radians(STATE * STEP_DEG))
    ripple = 0.5 * np.sin(2 * np.radians(STATE * STEP_DEG))
    gains = synthetic(phase_error_deg=pattern, gain_db=ripple)
    assert phase.rms_phase_error(gains)[0] == pytest.approx(np.sqrt(2), rel=1e-6)
    assert phase.max_phase_error(gains)[0] == pytest.approx(2.0, rel=1e-6)
    assert phase.rms_gain_error(gains)[0] == pytest.approx(0.5 / np.sqrt(2), rel=1e-6)
    assert phase.mean_gain(gains)[0] == pytest.approx(-1.0, abs=1e-9)


def test_offset_is_removed_across_the_wrap():
    for offset in (-179.0, 0.0, 179.9):
        gains = synthetic(phase_error_deg=np.where(STATE % 2, 1.0, -1.0), offset_deg=offset)
        assert phase.rms_phase_error(gains)[0] == pytest.approx(1.0, rel=1e-6)


def test_factor_of_two_in_gain_moves_mean_only():
    gains = synthetic()
    assert phase.mean_gain(2 * gains)[0] - phase.mean_gain(gains)[0] == pytest.approx(6.0206, abs=1e-3)
    assert phase.rms_gain_error(2 * gains)[0] == pytest.approx(0, abs=1e-9)


def test_swapped_sign_of_gain_error_is_seen():
    gains = synthetic(level_db=3.0)
    assert phase.mean_gain(gains)[0] == pytest.approx(3.0, abs=1e-9)
    assert phase.mean_gain(1 / np.conj(gains))[0] == pytest.approx(-3.0, abs=1e-9)


def test_i_and_q_swapped_flips_rotation():
    gains = synthetic()
    swapped = gains.imag + 1j * gains.real
    steps = np.diff(np.unwrap(np.angle(swapped)))
    assert np.all(np.degrees(steps) == pytest.approx(-STEP_DEG))
    assert phase.rms_phase_error(swapped)[0] > 50
    assert phase.states_ok(swapped) == 0


def test_pair_of_states_swapped_drops_states_ok():
    gains = synthetic()
    gains[[20, 21]] = gains[[21, 20]]
    # 19 to 21 and 20 to 22 are steps of 11.25 deg, still in order; 21 to 20 is not
    assert phase.states_ok(gains) == 63
    # the RMS error of the same set stays small, which is why states_ok exists
    assert phase.rms_phase_error(gains)[0] < 1.5


def test_state_out_of_gain_window_is_dropped():
    gains = synthetic()
    gains[5] *= 10 ** (-3.5 / 20)
    assert phase.states_ok(gains) == 63


def test_worst_in_both_orders():
    assert phase.worst([1.0, 3.0]) == (3.0, 1)
    assert phase.worst([3.0, 1.0]) == (3.0, 0)
    assert phase.worst([1.0, 3.0], larger_is_worse=False) == (1.0, 0)
    assert phase.worst([3.0, 1.0], larger_is_worse=False) == (1.0, 1)


def test_worst_frequency_is_picked():
    good = synthetic()
    bad = synthetic(phase_error_deg=3.0 * np.cos(2 * np.radians(STATE * STEP_DEG)))
    for order in ((good, bad), (bad, good)):
        both = np.stack(order, axis=1)
        assert phase.worst(phase.rms_phase_error(both))[0] == pytest.approx(3 / np.sqrt(2), rel=1e-6)


def test_band_gain_spread_known_answer_in_both_orders():
    levels = np.array([-1.0, 0.5, -2.0])
    gains = np.stack([synthetic(level_db=level) for level in levels], axis=1)
    assert phase.band_gain_spread(gains) == pytest.approx(2.5, abs=1e-9)
    assert phase.band_gain_spread(gains[:, ::-1]) == pytest.approx(2.5, abs=1e-9)
    gains[:, 1] *= 2
    assert phase.band_gain_spread(gains) == pytest.approx(0.5 + 20 * np.log10(2) + 2.0, abs=1e-9)


def test_band_gain_spread_averages_decibels():
    # +1 dB and -1 dB states average to 0 dB, as flat as the 0 dB column
    split = synthetic(gain_db=np.where(STATE % 2, 1.0, -1.0), level_db=0.0)
    flat = synthetic(level_db=0.0)
    assert phase.band_gain_spread(np.stack([split, flat], axis=1)) == pytest.approx(0, abs=1e-9)


def test_band_gain_spread_needs_two_frequencies():
    with pytest.raises(MeasurementError):
        phase.band_gain_spread(synthetic())


def test_wrong_state_count_fails():
    with pytest.raises(MeasurementError):
        phase.rms_phase_error(synthetic()[:63])


def test_zero_gain_fails():
    gains = synthetic()
    gains[3] = 0
    with pytest.raises(MeasurementError):
        phase.rms_gain_error(gains)
