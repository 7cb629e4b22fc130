# ----------------------------------------------------------------------------
# twoport.py -- two-port stability
# ----------------------------------------------------------------------------

import numpy as np

from . import MeasurementError


def mu_factor(s11, s12, s21, s22):
    """Edwards-Sinsky stability factor mu of a two-port (> 1: unconditionally stable)."""
    s11, s12, s21, s22 = (np.asarray(s, dtype=complex) for s in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    if np.any(denominator == 0) or not np.all(np.isfinite(denominator)):
        raise MeasurementError("mu undefined: zero or non-finite denominator")
    return (1.0 - np.abs(s11) ** 2) / denominator


def least_mu(frequency, s11, s12, s21, s22):
    """Least mu of one sweep and the frequency where it sits (same unit as frequency)."""
    frequency = np.asarray(frequency, dtype=float)
    mu = mu_factor(s11, s12, s21, s22)
    if mu.shape != frequency.shape or mu.size == 0:
        raise MeasurementError("mu and frequency columns differ in length")
    index = int(np.argmin(mu))
    return float(mu[index]), float(frequency[index])
