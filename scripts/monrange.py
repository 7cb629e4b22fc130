#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# monrange.py -- MON voltage range of each corner in one table
# ----------------------------------------------------------------------------
"""Write the MON range of `make monrange` as one CSV.

    python3 scripts/monrange.py RUN_FOLDER OUTPUT_CSV CORNER...

A corner whose run left no monrange.csv is written as 'no run', and the
script then exits 1.
"""

import csv
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from forquad import MeasurementError, testmode  # noqa: E402


def corner_range(path):
    with open(path) as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3 or not rows[0] or rows[0][0] != "mon_v":
        raise MeasurementError("%s is not a MON sweep" % path)
    try:
        values = [[float(word) for word in row] for row in rows[1:]]
    except ValueError:
        raise MeasurementError("%s holds a value that is not a number" % path)
    if any(len(row) != len(rows[0]) for row in values):
        raise MeasurementError("%s has rows of unequal length" % path)
    levels = [row[0] for row in values]
    errors = [row[1:] for row in values]
    low, high = testmode.mon_range(levels, errors)
    nominal = min(range(len(levels)), key=lambda index: abs(levels[index] - 1.8))
    return low, high, max(abs(value) for value in errors[nominal])


def main(argv):
    if len(argv) < 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder, output, corners = argv[1], argv[2], argv[3:]
    failed = False
    with open(output, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "mon_low_v", "mon_high_v", "error_at_1v8_pct"])
        for corner in corners:
            path = os.path.join(folder, "spec", "ps_monrange", corner, "monrange.csv")
            try:
                low, high, nominal = corner_range(path)
            except (OSError, MeasurementError) as error:
                print("monrange: %s: %s" % (corner, error), file=sys.stderr)
                writer.writerow([corner, "no run", "no run", "no run"])
                failed = True
                continue
            writer.writerow([corner, "%.2f" % (round(low, 6) + 0.0), "%.2f" % (round(high, 6) + 0.0), "%.3f" % nominal])
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
