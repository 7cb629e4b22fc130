# ----------------------------------------------------------------------------
# model.py -- complex-gain model of the 64 states from block runs
# ----------------------------------------------------------------------------
"""Complex-gain model of the 64 states, built from block runs at one corner.

State n sets the selected code k, SWAP and the polarities POLI and POLQ as
the control logic decodes it. Its gain from RFIN to RFOUT is the sum of the
I and Q paths:

    S21(n, f) = 2 sum over p in (I, Q) of
                QGEN_p(f) VGA_p(i_p(n), f) [s_p(n) D_p(f) + C_p(f)]

    QGEN_p   voltage at the VGA input of path p (QI, QQ) over the EMF of the
             50 ohm source, with the VGA pair and its loads behind it; the
             ratio QGEN_Q / QGEN_I holds the I/Q amplitude and phase
             imbalance, ideally j
    i_p(n)   control current that the arrays deliver through SWAP into the
             control core of path p: array A (cos) to the I VGA and array B
             (sin) to the Q VGA with SWAP low, exchanged with SWAP high
    VGA_p    output voltage over input voltage of VGA p at that current,
             interpolated in VGA_p / i between the 16 currents of the block
             run (linear in real and imaginary part)
    s_p(n)   +1 with the polarity bit of path p low, -1 with it high
    D_p, C_p differential and common parts of the S2D and BALUN transfer,
             RFOUT voltage over the VGA output voltage into 50 ohm, so that
             the transfer is D_p + C_p with the polarity low and
             -D_p + C_p with it high

The factor 2 turns the RFOUT voltage over the source EMF into S21 of a
50 ohm system.

The model is compared with the transistors state by state: the phase
difference of each state (model minus macro) has its common offset removed,
as the phase error of the 64 states does, and its RMS is the agreement
figure. The offset and the mean gain difference are given beside it.
"""

import dataclasses
import os

import numpy as np

from . import CENTRE_HZ, STATES, MeasurementError, STEP_DEG
from . import control, phase
from .ngspice import read_table, read_values

PATHS = ("I", "Q")
SWAPS = (0, 1)
POLARITIES = (0, 1)
PORT_OHM = 50.0
SENSE_OHM = 1e9
DRIVE_BLOCK_F = 100e-12

# interpolation may reach this far past the measured currents
CURRENT_TOLERANCE = 1e-3


@dataclasses.dataclass
class Blocks:
    """Block transfers of one corner.

    frequency: (F,) Hz
    qgen:      {path: (F,)} QGEN_p
    currents:  {path: (8, 2)} i_p at [code, swap], A
    vga:       {path: (8, 2, F)} VGA_p at the current i_p[code, swap]
    s2d:       {path: (2, F)} S2D and BALUN transfer at polarity 0 and 1
    """

    frequency: np.ndarray
    qgen: dict
    currents: dict
    vga: dict
    s2d: dict

    def __post_init__(self):
        self.frequency = np.asarray(self.frequency, dtype=float)
        points = self.frequency.shape
        if self.frequency.ndim != 1 or not points[0] or not np.all(np.isfinite(self.frequency)):
            raise MeasurementError("the block runs need a frequency axis")
        shapes = {"qgen": points, "currents": (control.CODES, len(SWAPS)),
                  "vga": (control.CODES, len(SWAPS)) + points, "s2d": (len(POLARITIES),) + points}
        for name, shape in shapes.items():
            table = getattr(self, name)
            if set(table) != set(PATHS):
                raise MeasurementError("%s must hold the paths I and Q" % name)
            for path in PATHS:
                value = np.asarray(table[path], dtype=float if name == "currents" else complex)
                if value.shape != shape:
                    raise MeasurementError("%s of path %s has shape %s, expected %s"
                                           % (name, path, value.shape, shape))
                if not np.all(np.isfinite(value)):
                    raise MeasurementError("%s of path %s is not finite" % (name, path))
                table[path] = value
        for path in PATHS:
            if np.any(self.currents[path] <= 0):
                raise MeasurementError("path %s has a control current that is not positive" % path)
            if np.unique(self.currents[path]).size != self.currents[path].size:
                raise MeasurementError("path %s has two equal control currents" % path)
            if np.any(self.qgen[path] == 0) or np.any(self.vga[path] == 0):
                raise MeasurementError("path %s has a zero gain" % path)

    def exchanged(self, *names):
        """The same data with the I and Q entries of the named tables exchanged."""
        tables = {}
        for name in ("qgen", "currents", "vga", "s2d"):
            table = getattr(self, name)
            tables[name] = {"I": table["Q"], "Q": table["I"]} if name in names else dict(table)
        return Blocks(self.frequency, **tables)


# ---------------------------------------------------------------- model

def state_controls(state):
    """Code, swap and the polarity of each path for one phase word."""
    code, swap, pol_i, pol_q = control.decode(state)
    return code, swap, {"I": pol_i, "Q": pol_q}


def vga_gain(blocks, path, current):
    """VGA_p at one control current, interpolated in VGA_p / i."""
    currents = blocks.currents[path].ravel()
    gains = blocks.vga[path].reshape(currents.size, -1)
    order = np.argsort(currents)
    currents, gains = currents[order], gains[order]
    low, high = currents[0] * (1 - CURRENT_TOLERANCE), currents[-1] * (1 + CURRENT_TOLERANCE)
    if not low <= current <= high:
        raise MeasurementError("control current %.4g A of path %s lies outside the VGA run, %.4g to %.4g A"
                               % (current, path, currents[0], currents[-1]))
    per_amp = gains / currents[:, None]
    real = [np.interp(current, currents, per_amp[:, index].real) for index in range(per_amp.shape[1])]
    imag = [np.interp(current, currents, per_amp[:, index].imag) for index in range(per_amp.shape[1])]
    return current * (np.array(real) + 1j * np.array(imag))


def s2d_transfer(blocks, path, polarity):
    """S2D and BALUN transfer of path p, s_p D_p + C_p."""
    low, high = blocks.s2d[path]
    differential, common = (low - high) / 2, (low + high) / 2
    sign = -1.0 if polarity else 1.0
    return sign * differential + common


def predict(blocks):
    """S21 of the 64 states at the block frequencies, (64, F) complex."""
    gains = np.zeros((STATES, blocks.frequency.size), dtype=complex)
    for state in range(STATES):
        code, swap, polarity = state_controls(state)
        for path in PATHS:
            current = blocks.currents[path][code, swap]
            gains[state] += 2 * blocks.qgen[path] * vga_gain(blocks, path, current) * \
                s2d_transfer(blocks, path, polarity[path])
    return gains


def ideal_blocks(frequency=(CENTRE_HZ,), full_scale=200e-6):
    """Blocks of the ideal design: quadrature exactly, VGA linear in current, unit transfers."""
    frequency = np.asarray(frequency, dtype=float)
    angles = np.radians((2 * np.arange(control.CODES) + 1) * STEP_DEG / 2)
    cosine, sine = full_scale * np.cos(angles), full_scale * np.sin(angles)
    currents = {"I": np.stack([cosine, sine], axis=1), "Q": np.stack([sine, cosine], axis=1)}
    ones = np.ones(frequency.size, dtype=complex)
    return Blocks(frequency,
                  qgen={"I": 0.5 * ones, "Q": 0.5j * ones},
                  currents=currents,
                  vga={path: currents[path][:, :, None] / full_scale * ones for path in PATHS},
                  s2d={path: np.stack([ones, -ones]) for path in PATHS})


# ---------------------------------------------------------------- comparison

def phase_differences(model, macro):
    """Phase of each state, model minus macro, with the common offset removed.

    Returns (differences, offset) in degrees, offset being the circular mean
    of the raw differences adjusted to their arithmetic mean.
    """
    model, macro = _states(model), _states(macro)
    raw = phase.wrap_deg(np.degrees(np.angle(model / macro)))
    offset = np.degrees(np.angle(np.sum(np.exp(1j * np.radians(raw)))))
    differences = phase.wrap_deg(raw - offset)
    offset += differences.mean()
    return differences - differences.mean(), float(phase.wrap_deg(offset))


def compare(model, macro):
    """Figures of the model against the macro at one frequency."""
    differences, offset = phase_differences(model, macro)
    gain = 20 * np.log10(np.abs(_states(model) / _states(macro)))
    return {"rms_phase_diff_deg": float(np.sqrt(np.mean(differences ** 2))),
            "max_phase_diff_deg": float(np.max(np.abs(differences))),
            "phase_offset_deg": offset,
            "rms_gain_diff_db": float(np.sqrt(np.mean((gain - gain.mean()) ** 2))),
            "gain_offset_db": float(gain.mean())}


def band_figures(blocks, gains):
    """The model's own figures over its frequencies, worst of the band."""
    centre = int(np.argmin(np.abs(blocks.frequency - CENTRE_HZ)))
    ratio = blocks.qgen["Q"][centre] / blocks.qgen["I"][centre]
    return {"model_rms_phase_error_deg": phase.worst(phase.rms_phase_error(gains))[0],
            "model_max_phase_error_deg": phase.worst(phase.max_phase_error(gains))[0],
            "model_rms_gain_error_db": phase.worst(phase.rms_gain_error(gains))[0],
            "model_mean_gain_db": float(phase.mean_gain(gains[:, centre])[0]),
            "qgen_amp_imbalance_db": float(20 * np.log10(np.abs(ratio))),
            "qgen_phase_error_deg": float(np.degrees(np.angle(ratio)) - 90.0)}


def _states(gains):
    gains = np.asarray(gains, dtype=complex).ravel()
    if gains.size != STATES:
        raise MeasurementError("expected %d states, got %d" % (STATES, gains.size))
    if not np.all(np.isfinite(gains)) or np.any(gains == 0):
        raise MeasurementError("a state gain is zero, nan or inf")
    return gains


# ---------------------------------------------------------------- block runs

def _sense(table, path, name):
    if name not in table:
        raise MeasurementError("%s lacks column %s" % (path, name))
    return table[name]


def _read_sparameters(path, names, frequency=None):
    table = read_table(path, None if frequency is None else frequency.size)
    scale = table[next(iter(table))]
    if frequency is not None and not np.allclose(scale, frequency, rtol=1e-9, atol=1.0):
        raise MeasurementError("%s is on other frequencies than qgen.txt" % path)
    columns = {}
    for name in names:
        column = _sense(table, path, name)
        if not np.iscomplexobj(column):
            raise MeasurementError("%s: %s must be a complex column" % (path, name))
        columns[name] = column
    return scale, columns


def read_blocks(folder):
    """Blocks from the outputs of benches/model/qgen.sp and blocks.sp.

    Source, drive and load ports have PORT_OHM and sense ports SENSE_OHM. A
    sense voltage over the EMF of a PORT_OHM port is S sqrt(SENSE_OHM /
    PORT_OHM) / 2, and over the voltage of a driven sense port it is
    S / (1 + S_driven). The drive ports of blocks.sp reach the VGA inputs
    through DRIVE_BLOCK_F, so the input voltage over the EMF is
    ((1 + S11) - (1 - S11) / (j w PORT_OHM DRIVE_BLOCK_F)) / 2.
    """
    root = np.sqrt(SENSE_OHM / PORT_OHM)
    frequency, qgen = _read_sparameters(os.path.join(folder, "qgen.txt"), ("s_2_1", "s_3_1"))
    frequency = np.asarray(frequency, dtype=float)
    qgen = {"I": qgen["s_2_1"] * root / 2, "Q": qgen["s_3_1"] * root / 2}
    block = 1j * 2 * np.pi * frequency * PORT_OHM * DRIVE_BLOCK_F

    names = ["ctrl%s_%d_%d" % (path.lower(), code, swap)
             for path in PATHS for code in range(control.CODES) for swap in SWAPS]
    values = read_values(os.path.join(folder, "blocks_dc.txt"), names)
    currents = {path: np.array([[values["ctrl%s_%d_%d" % (path.lower(), code, swap)] for swap in SWAPS]
                                for code in range(control.CODES)]) for path in PATHS}

    vga = {path: np.zeros((control.CODES, len(SWAPS), frequency.size), dtype=complex) for path in PATHS}
    for code in range(control.CODES):
        for swap in SWAPS:
            _, table = _read_sparameters(os.path.join(folder, "blocks_%d_%d.txt" % (code, swap)),
                                         ("s_1_1", "s_3_1", "s_2_2", "s_4_2", "s_3_3", "s_5_3",
                                          "s_4_4", "s_5_4"), frequency)
            for path, drive, sense in (("I", 1, 3), ("Q", 2, 4)):
                reflected = table["s_%d_%d" % (drive, drive)]
                vga[path][code, swap] = table["s_%d_%d" % (sense, drive)] * root / \
                    ((1 + reflected) - (1 - reflected) / block)
            if code == 0 and swap == 0:
                low = table

    _, high = _read_sparameters(os.path.join(folder, "blocks_polarity.txt"),
                                ("s_3_3", "s_5_3", "s_4_4", "s_5_4"), frequency)
    s2d = {path: np.stack([run["s_5_%d" % port] / root / (1 + run["s_%d_%d" % (port, port)])
                           for run in (low, high)])
           for path, port in (("I", 3), ("Q", 4))}
    return Blocks(frequency, qgen, currents, vga, s2d)


def read_states(folder):
    """Macro S21 of the 64 states from benches/model/states.sp, (64,) complex."""
    gains = np.zeros(STATES, dtype=complex)
    for state in range(STATES):
        path = os.path.join(folder, "states_%02d.txt" % state)
        table = read_table(path, 1)
        if "s21" not in table or not np.iscomplexobj(table["s21"]):
            raise MeasurementError("%s lacks the complex column s21" % path)
        frequency = table[next(iter(table))][0]
        if abs(frequency - CENTRE_HZ) > 1e3:
            raise MeasurementError("%s is at %.6g Hz, not the centre frequency" % (path, frequency))
        gains[state] = table["s21"][0]
    return _states(gains)
