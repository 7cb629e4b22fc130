# ----------------------------------------------------------------------------
# control.py -- phase word decode and control-line checks
# ----------------------------------------------------------------------------

import numpy as np

from . import MeasurementError, STATES

CODES = 8


def decode(state):
    """Selected pair and swap, polarity bits of one phase word."""
    if not 0 <= state < STATES or int(state) != state:
        raise MeasurementError("no phase word %r" % (state,))
    pair = state & 7
    half = (state >> 3) & 1
    q0 = (state >> 4) & 1
    q1 = (state >> 5) & 1
    selected = 7 - pair if half else pair
    return selected, half ^ q0, q1 ^ q0, q1


def states_decoded(codeb, swap, poli, polq, supply):
    """States whose 2.5 V control lines hold their decode.

    codeb: (64, 8) levels of CODEB0..7, active low; swap, poli, polq: (64,)
    levels of SW, POLI, POLQ; supply: (64,) VCC. A line counts as high above
    half the supply.
    """
    codeb = np.asarray(codeb, dtype=float)
    lines = [np.asarray(line, dtype=float) for line in (swap, poli, polq, supply)]
    if codeb.shape != (STATES, CODES) or any(line.shape != (STATES,) for line in lines):
        raise MeasurementError("expected the control lines of %d states" % STATES)
    swap, poli, polq, supply = lines
    if not np.all(np.isfinite(codeb)) or np.any(supply <= 0):
        raise MeasurementError("a control level is not finite or the supply is off")
    half = supply / 2
    count = 0
    for state in range(STATES):
        selected, want_swap, want_poli, want_polq = decode(state)
        low = codeb[state] < half[state]
        ok = (np.count_nonzero(low) == 1 and low[selected]
              and (swap[state] > half[state]) == bool(want_swap)
              and (poli[state] > half[state]) == bool(want_poli)
              and (polq[state] > half[state]) == bool(want_polq))
        count += bool(ok)
    return count
