# ----------------------------------------------------------------------------
# test_mismatch_share.py -- known answers for the block mismatch shares
# ----------------------------------------------------------------------------

import importlib.util
import os

import numpy as np
import pytest

from forquad import MeasurementError

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location("mismatch_share",
                                              os.path.join(HERE, "..", "scripts", "mismatch_share.py"))
share = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(share)

ANGLES = np.pi / 64 * (2 * np.arange(8) + 1)
COSINE = np.concatenate([np.cos(ANGLES), np.sin(ANGLES)])
SINE = np.concatenate([np.sin(ANGLES), np.cos(ANGLES)])


def rms(states):
    return float(np.sqrt(np.mean(share.errors_deg(states) ** 2)))


def test_ideal_paths_have_no_error():
    assert rms(share.compose(COSINE, SINE)) == pytest.approx(0, abs=1e-9)


def test_path_gain_error_gives_its_known_rms():
    # a 2 % amplitude error on one path turns each state by 0.02 sin cos rad,
    # whose RMS over the 64 states is 0.02 / sqrt(8) rad
    expected = np.degrees(0.02 / np.sqrt(8))
    assert rms(share.compose(COSINE, 1.02 * SINE)) == pytest.approx(expected, rel=0.03)
    assert rms(share.compose(1.02 * COSINE, SINE)) == pytest.approx(expected, rel=0.03)
    assert rms(share.compose(COSINE, 1.04 * SINE)) == pytest.approx(2 * expected, rel=0.03)


def test_swapped_paths_reverse_the_rotation():
    assert rms(share.compose(SINE, COSINE)) > 40


def test_entry_count_is_checked():
    with pytest.raises(MeasurementError):
        share.compose(COSINE[:15], SINE[:15])


def test_missing_or_short_log_fails(tmp_path):
    with pytest.raises(MeasurementError):
        share.bias_states(str(tmp_path))
    (tmp_path / "run.log").write_text("ictrli_0 = 200\n")
    with pytest.raises(MeasurementError):
        share.bias_states(str(tmp_path))


def test_spread_summary():
    mean, spread, bound, largest = share.summary([1.0, 2.0, 3.0])
    assert (mean, spread, bound, largest) == pytest.approx((2.0, 1.0, 5.0, 3.0))
