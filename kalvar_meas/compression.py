"""Gain compression from a power sweep."""

import numpy as np

from . import MeasurementError


def output_p1db(input_dbm, output_dbm, small_signal_gain_db, drop_db=1.0):
    """Output power where the gain has fallen drop_db below the small-signal gain.

    The sweep must rise in input power. The crossing is interpolated linearly
    between the two points around it; the first crossing counts, so a gain
    that rises again later (adaptive bias) does not hide an earlier compression.
    """
    input_dbm = np.asarray(input_dbm, dtype=float)
    output_dbm = np.asarray(output_dbm, dtype=float)
    if input_dbm.size < 2 or input_dbm.shape != output_dbm.shape:
        raise MeasurementError("the power sweep is empty or its vectors differ in length")
    if np.any(np.diff(input_dbm) <= 0):
        raise MeasurementError("the input power does not rise through the sweep")
    shortfall = small_signal_gain_db - (output_dbm - input_dbm) - drop_db
    above = np.nonzero(shortfall >= 0)[0]
    if above.size == 0:
        raise MeasurementError(f"the gain never fell {drop_db} dB below {small_signal_gain_db:.3f} dB in the sweep")
    index = above[0]
    if index == 0:
        raise MeasurementError("the sweep starts already compressed")
    fraction = -shortfall[index - 1] / (shortfall[index] - shortfall[index - 1])
    return output_dbm[index - 1] + fraction * (output_dbm[index] - output_dbm[index - 1]), \
        input_dbm[index - 1] + fraction * (input_dbm[index] - input_dbm[index - 1])
