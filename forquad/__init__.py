# ----------------------------------------------------------------------------
# forquad -- measurements and model of the forquad phase shifter
# ----------------------------------------------------------------------------

STATES = 64
STEP_DEG = 5.625
BAND_HZ = (13.5e9, 15.5e9)
CENTRE_HZ = 14.5e9


class MeasurementError(Exception):
    """A simulation output that cannot be measured."""
