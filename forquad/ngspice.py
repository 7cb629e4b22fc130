# ----------------------------------------------------------------------------
# ngspice.py -- readers for ngspice wrdata tables and logs
# ----------------------------------------------------------------------------

import math
import os
import re

import numpy as np

from . import MeasurementError

LIMIT_WARNING = re.compile(r"has exceeded|exceeds? .*_max", re.IGNORECASE)
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small",
                        re.IGNORECASE)


def line_numbers(path, number, words):
    """The finite numbers of one line of a table, or a clear failure."""
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise MeasurementError("%s line %d is not numeric" % (path, number))
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError("%s line %d holds nan or inf" % (path, number))
    return values


def read_table(path, rows=None):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    A column name given twice in a row is a complex vector (real, imaginary).
    Returns a dict of numpy arrays, the scale first. With rows given, the table
    must hold exactly that many.
    """
    if not os.path.isfile(path):
        raise MeasurementError("missing simulation output %s" % path)
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasurementError("empty simulation output %s" % path)
    names = lines[0]
    if any(_is_number(word) for word in names):
        raise MeasurementError("no header in %s" % path)
    data = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasurementError("%s line %d has %d columns, header has %d"
                                   % (path, number, len(words), len(names)))
        data.append(line_numbers(path, number, words))
    if not data:
        raise MeasurementError("%s holds a header and no data" % path)
    if rows is not None and len(data) != rows:
        raise MeasurementError("%s holds %d rows, expected %d" % (path, len(data), rows))
    array = np.array(data)

    table = {}
    column = 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = array[:, column] + 1j * array[:, column + 1]
            column += 2
        else:
            if name in table:
                raise MeasurementError("%s names %s twice" % (path, name))
            table[name] = array[:, column]
            column += 1
    return table


ITERATIONS_LINE = re.compile(r"^\s*Total iterations\s*=\s*(\S+)\s*$")


def newton_iterations(text):
    """Newton iterations of each analysis from `rusage totiter` lines.

    The count is cumulative until the circuit is reset, so each analysis is
    the difference from the line before, or the value itself after a drop.
    An operating point that fell back to gmin stepping shows as its whole
    count, several hundred iterations.
    """
    counts = []
    previous = 0
    for line in text.splitlines():
        match = ITERATIONS_LINE.match(line)
        if not match:
            continue
        try:
            total = int(match.group(1))
        except ValueError:
            raise MeasurementError("unreadable iteration count: %s" % line.strip())
        counts.append(total - previous if total >= previous else total)
        previous = total
    if not counts:
        raise MeasurementError("the log holds no iteration count")
    return counts


def check_log(path):
    """Fail on a device-limit warning or an error in an ngspice log."""
    if not os.path.isfile(path):
        raise MeasurementError("missing ngspice log %s" % path)
    with open(path, errors="replace") as handle:
        text = handle.read()
    if not text.strip():
        raise MeasurementError("empty ngspice log %s" % path)
    for line in text.splitlines():
        if LIMIT_WARNING.search(line):
            raise MeasurementError("device limit exceeded: %s" % line.strip())
        if ERROR_LINE.search(line):
            raise MeasurementError("ngspice error: %s" % line.strip())
    return text


def read_values(path, names):
    """Read 'name = number' lines written by a deck; every name must be there once."""
    if not os.path.isfile(path):
        raise MeasurementError("missing simulation output %s" % path)
    found = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", line)
            if not match:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise MeasurementError("%s: %s is not a number (%s)" % (path, name, text))
            if not math.isfinite(value):
                raise MeasurementError("%s: %s is %s" % (path, name, text))
            if name in found:
                raise MeasurementError("%s: %s given twice" % (path, name))
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError("%s lacks %s" % (path, ", ".join(missing)))
    return found


def _is_number(word):
    try:
        float(word)
        return True
    except ValueError:
        return False
