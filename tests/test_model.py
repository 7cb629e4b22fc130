# ----------------------------------------------------------------------------
# test_model.py -- known answers for the complex-gain model
# ----------------------------------------------------------------------------
# tests/cases/model_tt holds the block-run outputs of
# `signoff sim signoff/forquad.toml model_fit --corner tt` (11 points, 13.5 to
# 15.5 GHz) on the extracted drawn blocks.

import os
import shutil

import numpy as np
import pytest

from forquad import MeasurementError, STATES, STEP_DEG, model, phase

CASE = os.path.join(os.path.dirname(__file__), "cases", "model_tt")
STATE = np.arange(STATES)
IDEAL_DEG = (2 * STATE + 1) * STEP_DEG / 2


def _errors_about_mean(gains, expected_deg):
    errors = phase.wrap_deg(np.degrees(np.angle(gains)) - expected_deg)
    return errors - errors.mean()


# ---------------------------------------------------------------- ideal blocks

def test_ideal_blocks_give_the_ideal_states():
    gains = model.predict(model.ideal_blocks())[:, 0]
    assert np.allclose(phase.wrap_deg(np.degrees(np.angle(gains)) - IDEAL_DEG), 0, atol=1e-9)
    assert np.allclose(np.abs(gains), 1.0, atol=1e-12)
    assert phase.rms_phase_error(gains)[0] == pytest.approx(0, abs=1e-9)
    assert phase.rms_gain_error(gains)[0] == pytest.approx(0, abs=1e-9)


def test_exchanged_generator_outputs_reverse_the_rotation():
    gains = model.predict(model.ideal_blocks().exchanged("qgen"))[:, 0]
    steps = phase.wrap_deg(np.diff(np.degrees(np.angle(gains))))
    assert np.allclose(steps, -STEP_DEG, atol=1e-9)
    assert phase.rms_phase_error(gains)[0] > 50


# ---------------------------------------------------------------- path errors

def test_twice_the_gain_in_the_i_path():
    # state n becomes 2 cos(theta) + j sin(theta): in the first quadrant its
    # phase error is atan(tan(theta) / 2) - theta, the sign changes from one
    # quadrant to the next, so no offset is removed
    blocks = model.ideal_blocks()
    blocks.qgen["I"] = 2 * blocks.qgen["I"]
    gains = model.predict(blocks)[:, 0]

    theta = np.radians(IDEAL_DEG)
    expected = np.degrees(np.angle((2 * np.cos(theta) + 1j * np.sin(theta)) * np.exp(-1j * theta)))
    assert np.allclose(_errors_about_mean(gains, IDEAL_DEG), expected, atol=1e-9)
    assert phase.rms_phase_error(gains)[0] == pytest.approx(13.7008, abs=1e-4)
    level = 20 * np.log10(np.hypot(2 * np.cos(theta), np.sin(theta)))
    assert phase.rms_gain_error(gains)[0] == pytest.approx(np.sqrt(np.mean((level - level.mean()) ** 2)))
    assert phase.rms_gain_error(gains)[0] == pytest.approx(2.0770, abs=1e-4)


def test_ten_degrees_in_the_q_path():
    # state n becomes cos(theta) + j exp(j 10 deg) sin(theta): a 5 deg offset
    # and 3.548 deg RMS about it over the 64 states
    blocks = model.ideal_blocks()
    blocks.vga["Q"] = blocks.vga["Q"] * np.exp(1j * np.radians(10))
    gains = model.predict(blocks)[:, 0]

    theta = np.radians(IDEAL_DEG)
    turned = np.cos(theta) + 1j * np.exp(1j * np.radians(10)) * np.sin(theta)
    expected = np.degrees(np.angle(turned * np.exp(-1j * theta)))
    assert expected.mean() == pytest.approx(5.0, abs=1e-9)
    assert np.allclose(_errors_about_mean(gains, IDEAL_DEG), expected - expected.mean(), atol=1e-9)
    assert phase.rms_phase_error(gains)[0] == pytest.approx(3.5479, abs=1e-4)
    assert phase.rms_gain_error(gains)[0] == pytest.approx(0.5379, abs=1e-4)


def test_common_mode_through_the_balun_does_not_invert():
    blocks = model.ideal_blocks()
    blocks.s2d["I"] = np.array([[1.1], [-0.9]], dtype=complex)
    assert model.s2d_transfer(blocks, "I", 0)[0] == pytest.approx(1.1)
    assert model.s2d_transfer(blocks, "I", 1)[0] == pytest.approx(-0.9)
    # state 0 has the I polarity low, state 16 high
    gains = model.predict(blocks)[:, 0]
    assert gains[0].real == pytest.approx(1.1 * np.cos(np.radians(IDEAL_DEG[0])))
    assert gains[16].real == pytest.approx(-0.9 * np.sin(np.radians(IDEAL_DEG[0])))


def test_vga_interpolation_between_currents():
    # a gain of i (1 + i / 1 mA) is linear in gain / current, so it interpolates exactly
    blocks = model.ideal_blocks()
    for path in model.PATHS:
        current = blocks.currents[path]
        blocks.vga[path] = (current * (1 + current / 1e-3))[:, :, None] * np.ones((1, 1, 1))
    middle = 0.5 * (blocks.currents["I"][0, 0] + blocks.currents["I"][1, 0])
    assert model.vga_gain(blocks, "I", middle)[0] == pytest.approx(middle * (1 + middle / 1e-3))
    with pytest.raises(MeasurementError, match="outside"):
        model.vga_gain(blocks, "I", 2 * blocks.currents["I"].max())


# ---------------------------------------------------------------- comparison

def test_comparison_removes_the_offset_and_sees_a_pattern():
    macro = np.exp(1j * np.radians(IDEAL_DEG + 170.0))
    pattern = 0.3 * np.where(STATE % 2, 1.0, -1.0)
    modelled = 2 * macro * np.exp(1j * np.radians(12.0 + pattern))
    figures = model.compare(modelled, macro)
    assert figures["rms_phase_diff_deg"] == pytest.approx(0.3, abs=1e-9)
    assert figures["max_phase_diff_deg"] == pytest.approx(0.3, abs=1e-9)
    assert figures["phase_offset_deg"] == pytest.approx(12.0, abs=1e-9)
    assert figures["gain_offset_db"] == pytest.approx(6.0206, abs=1e-4)
    assert figures["rms_gain_diff_db"] == pytest.approx(0, abs=1e-9)
    # the difference is taken model minus macro
    assert model.compare(macro, modelled)["phase_offset_deg"] == pytest.approx(-12.0, abs=1e-9)


def test_comparison_needs_64_finite_states():
    macro = np.exp(1j * np.radians(IDEAL_DEG))
    with pytest.raises(MeasurementError):
        model.compare(macro[:63], macro[:63])
    broken = macro.copy()
    broken[5] = np.nan
    with pytest.raises(MeasurementError):
        model.compare(macro, broken)


# ---------------------------------------------------------------- block runs

def _write_table(path, frequency, columns):
    names = ["frequency"]
    for name in columns:
        names += [name, name]
    rows = [" ".join(names)]
    for index, value in enumerate(frequency):
        words = ["%.10e" % value]
        for column in columns.values():
            words += ["%.10e" % column[index].real, "%.10e" % column[index].imag]
        rows.append(" ".join(words))
    path.write_text("\n".join(rows) + "\n")


def _write_runs(folder, blocks):
    """Block-run outputs that give these blocks, with matched drive and sense ports."""
    frequency = blocks.frequency
    root = np.sqrt(model.SENSE_OHM / model.PORT_OHM)
    block = 1j * 2 * np.pi * frequency * model.PORT_OHM * model.DRIVE_BLOCK_F
    zero = np.zeros(frequency.size, dtype=complex)
    _write_table(folder / "qgen.txt", frequency,
                 {"s_2_1": 2 * blocks.qgen["I"] / root, "s_3_1": 2 * blocks.qgen["Q"] / root})
    lines = []
    for code in range(8):
        for swap in (0, 1):
            lines.append("ctrli_%d_%d = %.10e" % (code, swap, blocks.currents["I"][code, swap]))
            lines.append("ctrlq_%d_%d = %.10e" % (code, swap, blocks.currents["Q"][code, swap]))
            _write_table(folder / ("blocks_%d_%d.txt" % (code, swap)), frequency, {
                "s_1_1": zero, "s_3_1": blocks.vga["I"][code, swap] * (1 - 1 / block) / root,
                "s_2_2": zero, "s_4_2": blocks.vga["Q"][code, swap] * (1 - 1 / block) / root,
                "s_3_3": zero, "s_5_3": blocks.s2d["I"][0] * root,
                "s_4_4": zero, "s_5_4": blocks.s2d["Q"][0] * root})
    (folder / "blocks_dc.txt").write_text("\n".join(lines) + "\n")
    _write_table(folder / "blocks_polarity.txt", frequency, {
        "s_3_3": zero, "s_5_3": blocks.s2d["I"][1] * root,
        "s_4_4": zero, "s_5_4": blocks.s2d["Q"][1] * root})


def test_block_runs_of_ideal_blocks_read_back(tmp_path):
    ideal = model.ideal_blocks(frequency=[14.0e9, 14.5e9, 15.0e9])
    ideal.qgen["Q"] = ideal.qgen["Q"] * 10 ** (0.5 / 20)
    _write_runs(tmp_path, ideal)
    read = model.read_blocks(str(tmp_path))
    for path in model.PATHS:
        assert np.allclose(read.qgen[path], ideal.qgen[path], rtol=1e-9)
        assert np.allclose(read.vga[path], ideal.vga[path], rtol=1e-9)
        assert np.allclose(read.s2d[path], ideal.s2d[path], rtol=1e-9)
        assert np.allclose(read.currents[path], ideal.currents[path], rtol=1e-9)
    gains = model.predict(read)
    assert np.allclose(gains, model.predict(ideal), rtol=1e-9)
    figures = model.band_figures(read, gains)
    assert figures["qgen_amp_imbalance_db"] == pytest.approx(0.5, abs=1e-9)
    assert figures["qgen_phase_error_deg"] == pytest.approx(0, abs=1e-9)


def test_block_run_at_typical():
    blocks = model.read_blocks(CASE)
    figures = model.band_figures(blocks, model.predict(blocks))
    assert figures["model_rms_phase_error_deg"] == pytest.approx(0.438586, abs=1e-5)
    assert figures["model_rms_gain_error_db"] == pytest.approx(0.0835033, abs=1e-6)
    assert figures["qgen_phase_error_deg"] == pytest.approx(0.174619, abs=1e-5)
    assert blocks.currents["I"][0, 0] == pytest.approx(199.696e-6, rel=1e-5)
    assert blocks.currents["Q"][0, 0] == pytest.approx(9.83625e-6, rel=1e-5)


@pytest.mark.parametrize("damage", ["missing", "truncated", "garbled", "current"])
def test_damaged_block_runs_fail(tmp_path, damage):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    if damage == "missing":
        os.remove(folder / "blocks_5_1.txt")
    elif damage == "truncated":
        lines = (folder / "blocks_3_0.txt").read_text().splitlines()
        (folder / "blocks_3_0.txt").write_text("\n".join(lines[:-2]) + "\n")
    elif damage == "garbled":
        text = (folder / "qgen.txt").read_text().splitlines()
        text[4] = text[4].replace("e", "x", 1)
        (folder / "qgen.txt").write_text("\n".join(text) + "\n")
    else:
        text = (folder / "blocks_dc.txt").read_text()
        (folder / "blocks_dc.txt").write_text(text.replace("ctrlq_6_1", "ctrlq_6_9"))
    with pytest.raises(MeasurementError):
        model.read_blocks(str(folder))


def test_blocks_of_the_wrong_shape_fail():
    ideal = model.ideal_blocks()
    with pytest.raises(MeasurementError, match="shape"):
        model.Blocks(ideal.frequency, ideal.qgen, ideal.currents,
                     {"I": ideal.vga["I"][:7], "Q": ideal.vga["Q"]}, ideal.s2d)
    with pytest.raises(MeasurementError, match="paths"):
        model.Blocks(ideal.frequency, {"I": ideal.qgen["I"]}, ideal.currents, ideal.vga, ideal.s2d)
    currents = {"I": -ideal.currents["I"], "Q": ideal.currents["Q"]}
    with pytest.raises(MeasurementError, match="positive"):
        model.Blocks(ideal.frequency, ideal.qgen, currents, ideal.vga, ideal.s2d)


def test_macro_states_read_and_fail(tmp_path):
    gains = np.exp(1j * np.radians(IDEAL_DEG))
    for state in range(STATES):
        _write_table(tmp_path / ("states_%02d.txt" % state), [14.5e9], {"s21": gains[state:state + 1]})
    assert np.allclose(model.read_states(str(tmp_path)), gains, rtol=1e-9)
    _write_table(tmp_path / "states_40.txt", [14.4e9], {"s21": gains[40:41]})
    with pytest.raises(MeasurementError, match="centre"):
        model.read_states(str(tmp_path))
    os.remove(tmp_path / "states_40.txt")
    with pytest.raises(MeasurementError, match="missing"):
        model.read_states(str(tmp_path))
