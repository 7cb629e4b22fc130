# ----------------------------------------------------------------------------
# touchstone.py -- two-port Touchstone views of the state sweeps
# ----------------------------------------------------------------------------
"""Write one Touchstone (.s2p) file a state from a folder of state sweeps.

    python3 -m forquad.touchstone RUN_FOLDER OUT_FOLDER [STEM]

RUN_FOLDER holds STEM_00.txt to STEM_63.txt (default stem ac_state), each a
wrdata table of frequency and the complex columns s11, s21, s12 and s22.
"""

import os
import sys

import numpy as np

from . import STATES, STEP_DEG, MeasurementError
from .ngspice import line_numbers, read_table

# column order of a two-port data line
PARAMETERS = ("s11", "s21", "s12", "s22")
UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
FORMATS = ("ri", "ma", "db")
REFERENCE_OHM = 50.0


def sweep(path):
    """Frequency (Hz) and the four S-parameters of one wrdata table."""
    table = read_table(path)
    frequency = table[next(iter(table))]
    missing = [name for name in PARAMETERS if name not in table]
    if missing:
        raise MeasurementError("%s lacks column %s; a two-port view needs s11, s21, s12 and s22"
                               % (path, ", ".join(missing)))
    for name in PARAMETERS:
        if not np.iscomplexobj(table[name]):
            raise MeasurementError("%s: %s is not a complex column" % (path, name))
    if np.iscomplexobj(frequency) or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("%s: frequencies are not positive and rising" % path)
    return frequency, {name: table[name] for name in PARAMETERS}


def write(path, frequency, parameters, header=()):
    """Write a version 1 two-port file, real and imaginary parts, GHz, 50 ohm."""
    frequency = np.asarray(frequency, dtype=float)
    columns = [np.asarray(parameters[name], dtype=complex) for name in PARAMETERS]
    if any(column.shape != frequency.shape for column in columns):
        raise MeasurementError("S-parameter and frequency columns differ in length")
    lines = ["! %s" % line for line in header]
    lines.append("# GHz S RI R %g" % REFERENCE_OHM)
    for index, value in enumerate(frequency):
        numbers = [value / 1e9]
        for column in columns:
            numbers += [column[index].real, column[index].imag]
        lines.append(" ".join("%.10e" % number for number in numbers))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def _options(words, path, number):
    unit, parameter, style, reference = "ghz", "s", "ma", REFERENCE_OHM
    index = 0
    while index < len(words):
        word = words[index].lower()
        if word in UNITS:
            unit = word
        elif word in FORMATS:
            style = word
        elif word in ("s", "y", "z", "h", "g"):
            parameter = word
        elif word == "r" and index + 1 < len(words):
            try:
                reference = float(words[index + 1])
            except ValueError:
                raise MeasurementError("%s line %d: reference %s is not a number"
                                       % (path, number, words[index + 1]))
            index += 1
        else:
            raise MeasurementError("%s line %d: unknown option %s" % (path, number, words[index]))
        index += 1
    if parameter != "s":
        raise MeasurementError("%s holds %s-parameters, not S" % (path, parameter.upper()))
    return UNITS[unit], style, reference


def read(path):
    """Frequency (Hz), the four S-parameters and the reference impedance of a .s2p file."""
    if not os.path.isfile(path):
        raise MeasurementError("missing Touchstone file %s" % path)
    options = None
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.split("!", 1)[0].strip()
            if not text:
                continue
            if text.startswith("#"):
                if options is not None or rows:
                    raise MeasurementError("%s line %d: option line repeated or after data"
                                           % (path, number))
                options = _options(text[1:].split(), path, number)
                continue
            if text.startswith("["):
                raise MeasurementError("%s line %d: version 2 keywords are not read" % (path, number))
            if options is None:
                raise MeasurementError("%s line %d: data before the option line" % (path, number))
            words = text.split()
            if len(words) != 1 + 2 * len(PARAMETERS):
                raise MeasurementError("%s line %d has %d numbers, a two-port line has 9"
                                       % (path, number, len(words)))
            rows.append(line_numbers(path, number, words))
    if options is None:
        raise MeasurementError("%s has no option line" % path)
    if not rows:
        raise MeasurementError("%s holds no data" % path)
    scale, style, reference = options
    data = np.array(rows)
    frequency = data[:, 0] * scale
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("%s: frequencies are not positive and rising" % path)

    parameters = {}
    for column, name in enumerate(PARAMETERS):
        first = data[:, 1 + 2 * column]
        second = data[:, 2 + 2 * column]
        if style == "ri":
            parameters[name] = first + 1j * second
        else:
            magnitude = first if style == "ma" else 10.0 ** (first / 20.0)
            parameters[name] = magnitude * np.exp(1j * np.radians(second))
    return frequency, parameters, reference


def convert(folder, out, stem="ac_state", command=None):
    """Write fq_state_NN.s2p for every state sweep in a run folder; returns the paths."""
    sweeps = []
    for state in range(STATES):
        sweeps.append(sweep(os.path.join(folder, "%s_%02d.txt" % (stem, state))))
    first = sweeps[0][0]
    for state, (frequency, _) in enumerate(sweeps):
        if frequency.shape != first.shape or not np.allclose(frequency, first, rtol=1e-9, atol=0):
            raise MeasurementError("%s_%02d.txt does not share the frequencies of state 00"
                                   % (stem, state))

    os.makedirs(out, exist_ok=True)
    paths = []
    for state, (frequency, parameters) in enumerate(sweeps):
        header = ["Generated by %s; do not edit." % (command or "python3 -m forquad.touchstone"),
                  "forquad state %d, phase word P[5:0] = %s, nominal phase %.4f deg"
                  % (state, format(state, "06b"), (2 * state + 1) * STEP_DEG / 2),
                  "from %s" % os.path.join(folder, "%s_%02d.txt" % (stem, state)),
                  "port 1 RFIN, port 2 RFOUT"]
        path = os.path.join(out, "fq_state_%02d.s2p" % state)
        write(path, frequency, parameters, header)
        paths.append(path)
    return paths


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    stem = argv[3] if len(argv) == 4 else "ac_state"
    command = "python3 -m forquad.touchstone " + " ".join(argv[1:])
    try:
        paths = convert(argv[1], argv[2], stem, command)
    except MeasurementError as error:
        print("touchstone: %s" % error, file=sys.stderr)
        return 1
    print("touchstone: %d files written to %s" % (len(paths), argv[2]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
