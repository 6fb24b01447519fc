"""Two-port stability factors (Rollett k and B1)."""

import numpy as np

from . import MeasurementError


def rollett(s11, s12, s21, s22):
    """Return k and B1 at each frequency.

    k = (1 - |S11|^2 - |S22|^2 + |D|^2) / (2 |S12 S21|) and
    B1 = 1 + |S11|^2 - |S22|^2 - |D|^2, with D = S11 S22 - S12 S21.
    """
    s11, s12, s21, s22 = (np.asarray(s, dtype=complex) for s in (s11, s12, s21, s22))
    if not (s11.shape == s12.shape == s21.shape == s22.shape) or s11.size == 0:
        raise MeasurementError("the four S-parameter vectors differ in length or are empty")
    delta = s11 * s22 - s12 * s21
    product = np.abs(s12 * s21)
    if np.any(product == 0):
        raise MeasurementError("S12*S21 is zero at some frequency, so k is undefined there")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * product)
    b1 = 1 + np.abs(s11) ** 2 - np.abs(s22) ** 2 - np.abs(delta) ** 2
    return k, b1


def worst(frequency, values):
    """Least value and the frequency where it falls."""
    values = np.asarray(values, dtype=float)
    index = int(np.argmin(values))
    return values[index], float(np.asarray(frequency)[index])
