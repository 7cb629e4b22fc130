# ----------------------------------------------------------------------------
# forquad -- measurements and model of the forquad phase shifter
# ----------------------------------------------------------------------------

import sys

STATES = 64
STEP_DEG = 5.625
BAND_HZ = (13.5e9, 15.5e9)
CENTRE_HZ = 14.5e9


class MeasurementError(Exception):
    """A simulation output that cannot be measured."""


def report(label, produce, errors=(MeasurementError,)):
    """Print the figures of produce() as 'name = number' lines; 1 if it fails, else 0."""
    try:
        figures = produce()
    except errors as error:
        print("%s: %s" % (label, error), file=sys.stderr)
        return 1
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    return 0
