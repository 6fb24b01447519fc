"""Instants on sampled waveforms."""

import numpy as np

from . import MeasurementError


def crossings(time, values, level, direction="rise"):
    """Interpolated instants where the waveform crosses the level.

    direction is "rise" or "fall".
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float) - level
    if direction == "rise":
        index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    elif direction == "fall":
        index = np.nonzero((values[:-1] >= 0) & (values[1:] < 0))[0]
    else:
        raise MeasurementError(f"unknown direction {direction}")
    fraction = values[index] / (values[index] - values[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def settle_time(time, values, target, tolerance, start):
    """First instant after start from which the waveform stays within target +- tolerance.

    Returns None where the last sample is still outside the band, because the run
    then does not show the waveform settling.
    """
    time = np.asarray(time, dtype=float)
    outside = np.abs(np.asarray(values, dtype=float) - target) > tolerance
    outside &= time >= start
    if outside[-1]:
        return None
    late = np.nonzero(outside)[0]
    if late.size == 0:
        return start
    index = late[-1]
    return time[index + 1]


def logic_level(values, supply):
    """Samples of a logic net as booleans, at half the supply."""
    return np.asarray(values, dtype=float) > 0.5 * supply


def follow_errors(time, bias_hi, nulls, supply, settle=1e-9):
    """Envelope periods in which the bias state did not follow a two-tone envelope.

    nulls are the envelope nulls that bound the periods, so each period has its
    peak midway. In each period bias_hi must be high settle after the peak, low
    settle after the closing null, and rise and fall exactly once between the two
    nulls, each moved on by settle. Returns one line for each period in error.
    """
    time = np.asarray(time, dtype=float)
    bias_hi = np.asarray(bias_hi, dtype=float)
    level = 0.5 * supply
    errors = []
    for index, (start, stop) in enumerate(zip(nulls[:-1], nulls[1:])):
        if stop + settle > time[-1]:
            raise MeasurementError(f"the run ends before {stop + settle:.4g} s")
        peak = 0.5 * (start + stop)
        inside = (time >= start + settle) & (time <= stop + settle)
        rises = crossings(time[inside], bias_hi[inside], level, "rise").size
        falls = crossings(time[inside], bias_hi[inside], level, "fall").size
        high_at_peak = np.interp(peak + settle, time, bias_hi) > level
        low_after = np.interp(stop + settle, time, bias_hi) <= level
        if not (high_at_peak and low_after and rises == 1 and falls == 1):
            errors.append(f"envelope period {index + 1}: high after the peak {high_at_peak}, "
                          f"low after the null {low_after}, {rises} rises, {falls} falls")
    return errors
