# ----------------------------------------------------------------------------
# test_control.py -- known answers for the decode and the DC benches
# ----------------------------------------------------------------------------

import os
import shutil

import numpy as np
import pytest

from forquad import MeasurementError, STATES, control, post

CASES = os.path.join(os.path.dirname(__file__), "cases")
LINES = ["codeb%d" % code for code in range(control.CODES)] + ["sw", "poli", "polq"]


@pytest.mark.parametrize("state, expected", [
    (0, (0, 0, 0, 0)),
    (8, (7, 1, 0, 0)),
    (16, (0, 1, 1, 0)),
    (40, (7, 1, 1, 1)),
    (63, (0, 0, 0, 1)),
])
def test_decode_known_answers(state, expected):
    assert control.decode(state) == expected


@pytest.mark.parametrize("state", [-1, 64, 2.5])
def test_decode_rejects_other_words(state):
    with pytest.raises(MeasurementError):
        control.decode(state)


def _levels(supply=2.5):
    codeb = np.full((STATES, control.CODES), supply)
    swap, poli, polq = (np.zeros(STATES) for _ in range(3))
    for state in range(STATES):
        selected, swap[state], poli[state], polq[state] = control.decode(state)
        codeb[state, selected] = 0.0
    return codeb, swap * supply, poli * supply, polq * supply, np.full(STATES, supply)


def test_states_decoded_counts_every_state():
    assert control.states_decoded(*_levels()) == STATES


def test_states_decoded_drops_wrong_states():
    codeb, swap, poli, polq, supply = _levels()
    codeb[[3, 4]] = codeb[[4, 3]]
    assert control.states_decoded(codeb, swap, poli, polq, supply) == STATES - 2
    codeb, swap, poli, polq, supply = _levels()
    codeb[10, :] = 2.5
    polq[50] = 2.5 - polq[50]
    assert control.states_decoded(codeb, swap, poli, polq, supply) == STATES - 2


def test_states_decoded_needs_every_state():
    codeb, swap, poli, polq, supply = _levels()
    with pytest.raises(MeasurementError):
        control.states_decoded(codeb[:63], swap[:63], poli[:63], polq[:63], supply[:63])


def _states_folder(tmp_path, table, power_name, power_of=None, drop=None, wrong=None):
    codeb, swap, poli, polq, supply = _levels()
    rows = []
    for state in range(STATES):
        power = 0.030 if state != power_of else 0.034
        rows.append("%s_%02d = %g" % (power_name, state, power))
        rows.append("supply_%02d = %g" % (state, supply[state]))
        levels = list(codeb[state]) + [swap[state], poli[state], polq[state]]
        if state == wrong:
            levels[-3] = supply[state] - levels[-3]
        for line, level in zip(LINES, levels):
            if (line, state) != drop:
                rows.append("%s_%02d = %g" % (line, state, level))
    (tmp_path / table).write_text("\n".join(rows) + "\n")
    shutil.copy(os.path.join(CASES, "log_clean.txt"), tmp_path / "run.log")
    return str(tmp_path)


def _dc_folder(tmp_path, **kwargs):
    folder = _states_folder(tmp_path, "dc_states.txt", "power", **kwargs)
    shutil.copy(os.path.join(CASES, "log_iterations.txt"), tmp_path / "run.log")
    return folder


def _power_folder(tmp_path, **kwargs):
    return _states_folder(tmp_path, "power.txt", "power_state", **kwargs)


@pytest.mark.parametrize("worst", [0, 63])
def test_ps_dc_known_answer(tmp_path, worst):
    figures = post.run("ps_dc", _dc_folder(tmp_path, power_of=worst))
    assert figures["states_checked"] == STATES
    assert figures["power_max_mw"] == pytest.approx(34.0)


@pytest.mark.parametrize("worst", ["low", "high"])
def test_ps_dc_iref_pair_known_answer(tmp_path, worst):
    for side in ("low", "high"):
        _states_folder(tmp_path, "dc_states_%s.txt" % side, "power",
                       power_of=5 if side == worst else None, wrong=40 if side == worst else None)
    shutil.copy(os.path.join(CASES, "log_iterations.txt"), tmp_path / "run.log")
    figures = post.run("ps_dc", str(tmp_path))
    assert figures["states_checked"] == STATES - 1
    assert figures["power_max_mw"] == pytest.approx(34.0)


def test_ps_dc_half_pair_fails(tmp_path):
    _states_folder(tmp_path, "dc_states_low.txt", "power")
    with pytest.raises(MeasurementError, match="state tables"):
        post.run("ps_dc", str(tmp_path))


def test_ps_dc_nominal_and_pair_fails(tmp_path):
    for table in ("dc_states.txt", "dc_states_low.txt", "dc_states_high.txt"):
        _states_folder(tmp_path, table, "power")
    with pytest.raises(MeasurementError, match="state tables"):
        post.run("ps_dc", str(tmp_path))


def test_ps_dc_missing_line_fails(tmp_path):
    with pytest.raises(MeasurementError, match="sw_17"):
        post.run("ps_dc", _dc_folder(tmp_path, drop=("sw", 17)))


def test_ps_dc_limit_warning_fails(tmp_path):
    folder = _dc_folder(tmp_path)
    shutil.copy(os.path.join(CASES, "log_vce_exceeded.txt"), tmp_path / "run.log")
    with pytest.raises(MeasurementError, match="limit"):
        post.run("ps_dc", folder)


@pytest.mark.parametrize("worst", [0, 63])
def test_ps_power_known_answer(tmp_path, worst):
    figures = post.run("ps_power", _power_folder(tmp_path, power_of=worst))
    assert figures["supply_power_mw"] == pytest.approx(34.0)
    assert figures["states_checked"] == STATES


def test_ps_power_sees_a_state_with_the_swap_wrong(tmp_path):
    figures = post.run("ps_power", _power_folder(tmp_path, wrong=40))
    assert figures["states_checked"] == STATES - 1


def test_ps_power_missing_line_fails(tmp_path):
    with pytest.raises(MeasurementError, match="codeb3_05"):
        post.run("ps_power", _power_folder(tmp_path, drop=("codeb3", 5)))


def test_ps_power_limit_warning_fails(tmp_path):
    folder = _power_folder(tmp_path)
    shutil.copy(os.path.join(CASES, "log_vce_exceeded.txt"), tmp_path / "run.log")
    with pytest.raises(MeasurementError, match="limit"):
        post.run("ps_power", folder)


def _powerup_folder(tmp_path, off=(2e-9, 5e-9), codeb2_off_min=2.5, state=post.POWERUP_STATE):
    selected, swap, poli, polq = control.decode(state)
    rows = ["ctrl_i_off = %g" % off[0], "ctrl_q_off = %g" % off[1],
            "ctrl_i_on = 171e-6", "ctrl_q_on = 103e-6", "supply = 2.5"]
    for code in range(control.CODES):
        low = codeb2_off_min if code == 2 else 2.5
        rows += ["codeb%d_off_min = %g" % (code, low), "codeb%d_off_max = 2.5" % code,
                 "codeb%d_on = %g" % (code, 0.0 if code == selected else 2.5)]
    for line, bit in (("sw", swap), ("poli", poli), ("polq", polq)):
        rows += ["%s_off_min = 0" % line, "%s_off_max = 1e-9" % line, "%s_on = %g" % (line, 2.5 * bit)]
    (tmp_path / "powerup.txt").write_text("\n".join(rows) + "\n")
    shutil.copy(os.path.join(CASES, "log_clean.txt"), tmp_path / "run.log")
    return str(tmp_path)


@pytest.mark.parametrize("off", [(2e-9, 5e-9), (5e-9, 2e-9)])
def test_ps_powerup_known_answer_in_both_orders(tmp_path, off):
    figures = post.run("ps_powerup", _powerup_folder(tmp_path, off=off))
    assert figures["ctrl_off_ua"] == pytest.approx(5e-3)
    assert figures["lines_defined_off"] == 11
    assert figures["state_reached"] == 1
    assert figures["ctrl_i_on_ua"] == pytest.approx(171.0)


def test_ps_powerup_sees_a_code_on_while_vddl_is_off(tmp_path):
    figures = post.run("ps_powerup", _powerup_folder(tmp_path, codeb2_off_min=0.3))
    assert figures["lines_defined_off"] == 10


def test_ps_powerup_sees_the_wrong_state(tmp_path):
    figures = post.run("ps_powerup", _powerup_folder(tmp_path, state=post.POWERUP_STATE + 1))
    assert figures["state_reached"] == 0


def test_ps_powerup_missing_value_fails(tmp_path):
    folder = _powerup_folder(tmp_path)
    text = (tmp_path / "powerup.txt").read_text().replace("ctrl_q_off = 5e-09\n", "")
    (tmp_path / "powerup.txt").write_text(text)
    with pytest.raises(MeasurementError, match="ctrl_q_off"):
        post.run("ps_powerup", folder)
