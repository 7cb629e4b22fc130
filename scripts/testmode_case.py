#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# testmode_case.py -- test case cut from a ps_testmode run
# ----------------------------------------------------------------------------
"""Keep the rows of a ps_testmode table that lie near the end of each dwell.

    python3 scripts/testmode_case.py RUN_FOLDER OUTPUT_TABLE

The monitor reads of the cut table equal those of the whole run, because both
rows around each read are kept.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from forquad import testmode  # noqa: E402
from forquad.ngspice import read_values  # noqa: E402

KEEP_BEFORE_S = 25e-9
KEEP_AFTER_S = 0.5e-9


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder, output = argv[1], argv[2]
    schedule = read_values(os.path.join(folder, "schedule.txt"), ["first_change", "dwell", "word"])
    ends = [end for _, _, end in testmode.dwell_windows(schedule["first_change"], schedule["dwell"])]
    with open(os.path.join(folder, "testmode.txt")) as handle:
        lines = [line for line in handle if line.strip()]
    kept = [lines[0], lines[1]]
    for line in lines[2:]:
        time = float(line.split()[0])
        if any(end - KEEP_BEFORE_S <= time <= end + KEEP_AFTER_S for end in ends):
            kept.append(line)
    with open(output, "w") as handle:
        handle.writelines(kept)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
