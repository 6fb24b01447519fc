"""Fit the envelope model's parameters from block runs."""

import os
import re

import numpy as np
from scipy.optimize import least_squares

from kalvar_meas import MeasurementError
from kalvar_meas.timing import crossings
from kalvar_meas.waves import column, read_table

TAPS = 16
REPLICA = "v(xblocks.xdet.rep_e)"
FEED = "i(l.xblocks.xmmid.xl_feed.l1)"


def _static(path):
    time, columns = read_table(path)
    if time.size < 100:
        raise MeasurementError(f"{path}: {time.size} rows, too short for a static run")
    return time, columns


def _edges(time, values, level, direction, path, name):
    found = crossings(time, values, level, direction)
    if found.size == 0:
        raise MeasurementError(f"{path}: {name} never crosses {level:.3g} V ({direction})")
    return found


def fit_taps(path):
    """Sixteen tap voltages over rep_e, from the log of taps.sp (one operating point a select code)."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    with open(path) as handle:
        found = re.findall(r"^tap_(\d\d) = (\S+)\s*$", handle.read(), re.MULTILINE)
    taps = {}
    for code, text in found:
        try:
            taps[int(code)] = float(text)
        except ValueError:
            raise MeasurementError(f"{path}: tap {code} is not a number: {text!r}") from None
    missing = [code for code in range(TAPS) if code not in taps]
    if missing:
        raise MeasurementError(f"{path}: no value for taps {missing}")
    taps = [taps[code] for code in range(TAPS)]
    if not all(np.isfinite(taps)) or np.any(np.diff(taps) <= 0):
        raise MeasurementError(f"{path}: the taps do not rise with the select code: {np.round(taps, 4)}")
    return taps


def fit_thresholds(path, vdd):
    """Comparator trip and release over rep_e, from the slow ramp of static.sp (its static.txt)."""
    time, columns = _static(path)
    output = column(columns, "v(cmp)", path)
    ramp = column(columns, "v(comp_in)", path) - column(columns, REPLICA, path)
    rise = _edges(time, output, 0.5 * vdd, "rise", path, "cmp")[0]
    fall = _edges(time, output, 0.5 * vdd, "fall", path, "cmp")
    fall = fall[fall > rise]
    if fall.size == 0:
        raise MeasurementError(f"{path}: cmp never falls after it trips")
    trip, release = float(np.interp(rise, time, ramp)), float(np.interp(fall[0], time, ramp))
    if release >= trip:
        raise MeasurementError(f"{path}: release at {release * 1e3:.4g} mV is not below the trip at {trip * 1e3:.4g} mV")
    return trip, release


def fit_comparator_delay(path, vdd, trip, release):
    """Comparator lags of the model from the delays on the fast ramp of static.sp.

    A lag tau reaches half way ln 2 tau after a step, so each delay is divided by ln 2.
    """
    time, columns = _static(path)
    output = column(columns, "v(cmp)", path)
    ramp = column(columns, "v(comp_in)", path) - column(columns, REPLICA, path)
    rises = _edges(time, output, 0.5 * vdd, "rise", path, "cmp")
    falls = _edges(time, output, 0.5 * vdd, "fall", path, "cmp")
    if rises.size < 2 or falls.size < 2:
        raise MeasurementError(f"{path}: the fast ramp did not trip and release the comparator")
    up = crossings(time, ramp, trip, "rise")
    down = crossings(time, ramp, release, "fall")
    up, down = up[up < rises[1]], down[down < falls[1]]
    if up.size == 0 or down.size == 0:
        raise MeasurementError(f"{path}: the fast ramp crosses no threshold before cmp moves")
    rise_delay, fall_delay = rises[1] - up[-1], falls[1] - down[-1]
    if not (0 < rise_delay < 5e-9 and 0 < fall_delay < 5e-9):
        raise MeasurementError(f"{path}: comparator delays of {rise_delay * 1e9:.3g} and {fall_delay * 1e9:.3g} ns")
    return rise_delay / np.log(2), fall_delay / np.log(2)


def fit_mirror(path, vdd):
    """Mirror lags of the model from cmp edges to 90% of the VGA current step in static.sp.

    A lag tau reaches 90% ln 10 tau after a step.
    """
    time, columns = _static(path)
    output = column(columns, "v(cmp)", path)
    current = np.abs(column(columns, FEED, path))
    rise = _edges(time, output, 0.5 * vdd, "rise", path, "cmp")[0]
    fall = _edges(time, output, 0.5 * vdd, "fall", path, "cmp")
    fall = fall[fall > rise][0]
    lags = []
    for edge, after in ((rise, fall), (fall, None)):
        before = np.mean(current[(time > edge - 1.5e-9) & (time < edge - 0.2e-9)])
        end = min(edge + 4e-9, after - 0.2e-9) if after is not None else edge + 4e-9
        settled = np.mean(current[(time > end - 1e-9) & (time < end)])
        if abs(settled - before) < 0.02 * abs(before):
            raise MeasurementError(f"{path}: the VGA current steps by under 2% at the cmp edge at {edge * 1e9:.4g} ns")
        level = before + 0.9 * (settled - before)
        direction = "rise" if settled > before else "fall"
        found = crossings(time[time > edge], current[time > edge], level, direction)
        if found.size == 0:
            raise MeasurementError(f"{path}: the VGA current never reaches 90% of its step")
        lags.append((found[0] - edge) / np.log(10))
    return tuple(lags)
