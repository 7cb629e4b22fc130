#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mismatch_share.py -- RMS phase error of block mismatch runs
# ----------------------------------------------------------------------------

import argparse
import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from forquad import MeasurementError, STATES  # noqa: E402
from forquad import control, phase  # noqa: E402
from forquad.ngspice import check_log, read_values  # noqa: E402

ENTRIES = 16
FREQUENCIES = 3


# ---------------------------------------------------------------- states

def compose(gain_i, gain_q):
    """The 64 state vectors from the gains of the two paths.

    gain_i, gain_q: complex (16, F), entry 8 swap + code being the gain of
    that path when it receives the current of that entry (swap 0: I takes the
    cosine current, Q the sine current). Polarity inverts a path exactly.
    """
    gain_i = np.asarray(gain_i, dtype=complex)
    gain_q = np.asarray(gain_q, dtype=complex)
    if gain_i.ndim == 1:
        gain_i = gain_i[:, None]
        gain_q = gain_q[:, None]
    if gain_i.shape[0] != ENTRIES or gain_q.shape != gain_i.shape:
        raise MeasurementError("expected %d entries a path" % ENTRIES)
    states = np.empty((STATES, gain_i.shape[1]), dtype=complex)
    for state in range(STATES):
        code, swap, poli, polq = control.decode(state)
        entry = 8 * swap + code
        states[state] = (-1) ** poli * gain_i[entry] + 1j * (-1) ** polq * gain_q[entry]
    return states


def errors_deg(states):
    """Phase error of each state, worst frequency by RMS, degrees."""
    errors = phase.phase_errors(states)
    rms = np.sqrt(np.mean(errors ** 2, axis=0))
    return errors[:, int(np.argmax(rms))]


# ---------------------------------------------------------------- readers

def _values(folder, names):
    log = os.path.join(folder, "run.log")
    check_log(log)
    return read_values(log, names)


def path_states(folder):
    names = ["s21%s_%d" % (part, index) for index in range(3 * STATES) for part in ("re", "im")]
    found = _values(folder, names)
    s21 = np.array([found["s21re_%d" % index] + 1j * found["s21im_%d" % index]
                    for index in range(3 * STATES)])
    return s21.reshape(STATES, FREQUENCIES)


def bias_states(folder):
    names = ["ictrli_%d" % n for n in range(ENTRIES)] + ["ictrlq_%d" % n for n in range(ENTRIES)]
    names += ["ibvi_0", "ibvi_1", "ibvq_0", "ibvq_1"]
    found = _values(folder, names)
    gain_i = np.array([found["ictrli_%d" % n] / found["ibvi_%d" % (n // 8)] for n in range(ENTRIES)])
    gain_q = np.array([found["ictrlq_%d" % n] / found["ibvq_%d" % (n // 8)] for n in range(ENTRIES)])
    return compose(gain_i, gain_q)


def vga_states(folder, key, part="complex"):
    """VGA pair alone: key 'v' for OUT over IN, 's' for OUT over the source.

    part 'magnitude' keeps the measured magnitudes at zero phase, 'angle' the
    measured phases on the ideal magnitudes.
    """
    names = ["g%s%s%s_%d" % (path, key, part, index) for path in "iq" for part in ("re", "im")
             for index in range(FREQUENCIES * ENTRIES)]
    found = _values(folder, names)

    def gain(path):
        values = [found["g%s%sre_%d" % (path, key, index)] + 1j * found["g%s%sim_%d" % (path, key, index)]
                  for index in range(FREQUENCIES * ENTRIES)]
        return np.array(values).reshape(ENTRIES, FREQUENCIES)

    gain_i, gain_q = gain("i"), gain("q")
    if part == "magnitude":
        gain_i, gain_q = np.abs(gain_i), np.abs(gain_q)
    elif part == "angle":
        ideal_i, ideal_q = _ideal_entries()
        gain_i = ideal_i[:, None] * np.exp(1j * np.angle(gain_i))
        gain_q = ideal_q[:, None] * np.exp(1j * np.angle(gain_q))
    return compose(gain_i, gain_q)


def vga_split_states(folder):
    """VGA pair alone: the DC split of each steering pair as its gain."""
    names = ["alpha%s_%d" % (path, n) for path in "iq" for n in range(ENTRIES)]
    found = _values(folder, names)
    gain_i = np.array([found["alphai_%d" % n] for n in range(ENTRIES)])
    gain_q = np.array([found["alphaq_%d" % n] for n in range(ENTRIES)])
    return compose(gain_i, gain_q)


def _ideal_entries():
    angles = np.pi / 64 * (2 * np.arange(8) + 1)
    cosine = np.concatenate([np.cos(angles), np.sin(angles)])
    sine = np.concatenate([np.sin(angles), np.cos(angles)])
    return cosine, sine


def qgen_states(folder):
    """Generator alone: its Q over I ratio on ideal paths."""
    names = ["ratio%s_%d" % (part, index) for part in ("re", "im") for index in range(FREQUENCIES)]
    found = _values(folder, names)
    ratio = np.array([found["ratiore_%d" % f] + 1j * found["ratioim_%d" % f] for f in range(FREQUENCIES)])
    cosine, sine = _ideal_entries()
    gain_i = np.repeat(cosine[:, None], FREQUENCIES, axis=1).astype(complex)
    gain_q = sine[:, None] * (ratio[None, :] / 1j)
    return compose(gain_i, gain_q)


def s2d_states(folder):
    """Output path alone: each path's gain in either polarity, ideal weights."""
    names = ["g%s%s_%d" % (path, part, index) for path in "iq" for part in ("re", "im")
             for index in range(2 * FREQUENCIES)]
    found = _values(folder, names)

    def gain(path):
        values = [found["g%sre_%d" % (path, index)] + 1j * found["g%sim_%d" % (path, index)]
                  for index in range(2 * FREQUENCIES)]
        return np.array(values).reshape(2, FREQUENCIES)

    gain_i, gain_q = gain("i"), gain("q")
    cosine, sine = _ideal_entries()
    states = np.empty((STATES, FREQUENCIES), dtype=complex)
    for state in range(STATES):
        code, swap, poli, polq = control.decode(state)
        entry = 8 * swap + code
        # the measured gains carry the polarity inversion themselves
        states[state] = cosine[entry] * gain_i[poli] + 1j * sine[entry] * gain_q[polq]
    return states


READERS = {
    "path": path_states,
    "bias": bias_states,
    "vga": lambda folder: vga_states(folder, "v"),
    "vgasrc": lambda folder: vga_states(folder, "s"),
    "vgamag": lambda folder: vga_states(folder, "v", "magnitude"),
    "vgaangle": lambda folder: vga_states(folder, "v", "angle"),
    "vgasplit": vga_split_states,
    "qgen": qgen_states,
    "s2d": s2d_states,
}


def sample_folders(run, bench):
    """Sample folders of a mismatch run, or the one folder of a run without."""
    pattern = os.path.join(run, "spec", bench, "*_sample_*")
    folders = sorted(glob.glob(pattern))
    if not folders:
        folders = sorted(glob.glob(os.path.join(run, "spec", bench, "tt")))
    if not folders:
        raise MeasurementError("no samples under %s" % pattern)
    return folders


# ---------------------------------------------------------------- report

def summary(rms):
    rms = np.asarray(rms, dtype=float)
    spread = float(np.std(rms, ddof=1)) if rms.size > 1 else 0.0
    return float(rms.mean()), spread, float(rms.mean() + 3 * spread), float(rms.max())


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parts", nargs="+",
                        help="KIND:RUN:BENCH[:NOMINAL], KIND one of %s; several parts add sample "
                        "by sample; the errors of the run NOMINAL without mismatch are taken off"
                        % ", ".join(sorted(READERS)))
    parser.add_argument("--each", action="store_true", help="print every sample")
    options = parser.parse_args(argv)

    sets = []
    for part in options.parts:
        fields = part.split(":")
        if len(fields) not in (3, 4) or fields[0] not in READERS:
            raise MeasurementError("cannot read part %s" % part)
        kind, run, bench = fields[:3]
        folders = sample_folders(run, bench)
        errors = [errors_deg(READERS[kind](folder)) for folder in folders]
        if len(fields) == 4:
            nominal = sample_folders(fields[3], bench)
            if len(nominal) != 1:
                raise MeasurementError("%s is a mismatch run" % fields[3])
            reference = errors_deg(READERS[kind](nominal[0]))
            errors = [error - reference for error in errors]
        sets.append(errors)
    count = min(len(errors) for errors in sets)
    if any(len(errors) != count for errors in sets):
        print("note: parts have unequal sample counts, %d used" % count)
    total = [sum(errors[index] for errors in sets) for index in range(count)]
    rms = [float(np.sqrt(np.mean(error ** 2))) for error in total]
    if options.each:
        for index, value in enumerate(rms):
            print("sample %2d  %.3f deg" % (index + 1, value))
    mean, spread, bound, largest = summary(rms)
    print("samples = %d" % count)
    print("rms_phase_mean_deg = %.3f" % mean)
    print("rms_phase_sigma_deg = %.3f" % spread)
    print("rms_phase_mean_3sigma_deg = %.3f" % bound)
    print("rms_phase_max_deg = %.3f" % largest)
    # mean squares of independent blocks add, so shares are compared in deg^2
    print("rms_phase_mean_square_deg2 = %.3f" % float(np.mean(np.square(rms))))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasurementError as error:
        print("mismatch_share: %s" % error, file=sys.stderr)
        sys.exit(1)
