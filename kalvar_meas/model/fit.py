"""Fit the envelope model's parameters from block runs."""

import math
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

    The fast ramp is the last to cross each threshold, which keeps any chatter on the
    slow ramp out of the delays. A lag tau reaches half way ln 2 tau after a step, so
    each delay is divided by ln 2.
    """
    time, columns = _static(path)
    output = column(columns, "v(cmp)", path)
    ramp = column(columns, "v(comp_in)", path) - column(columns, REPLICA, path)
    delays = []
    for threshold, direction in ((trip, "rise"), (release, "fall")):
        crossed = crossings(time, ramp, threshold, direction)
        if crossed.size < 2:
            raise MeasurementError(f"{path}: the ramps cross {threshold * 1e3:.4g} mV ({direction}) "
                                   f"{crossed.size} times, not twice or more")
        edges = _edges(time, output, 0.5 * vdd, direction, path, "cmp")
        edges = edges[edges > crossed[-1]]
        if edges.size == 0:
            raise MeasurementError(f"{path}: cmp does not {direction} after the fast ramp crosses its threshold")
        delays.append(edges[0] - crossed[-1])
    if not all(0 < delay < 5e-9 for delay in delays):
        raise MeasurementError(f"{path}: comparator delays of {delays[0] * 1e9:.3g} and {delays[1] * 1e9:.3g} ns")
    return delays[0] / np.log(2), delays[1] / np.log(2)


def fit_mirror(path, vdd):
    """Mirror lags of the model from cmp edges to 90% of the VGA current step in static.sp.

    The edges are the fast ramp's, the last of each direction. A lag tau reaches 90%
    ln 10 tau after a step.
    """
    time, columns = _static(path)
    output = column(columns, "v(cmp)", path)
    current = np.abs(column(columns, FEED, path))
    rise = _edges(time, output, 0.5 * vdd, "rise", path, "cmp")[-1]
    fall = _edges(time, output, 0.5 * vdd, "fall", path, "cmp")[-1]
    if fall < rise:
        raise MeasurementError(f"{path}: cmp does not fall after its last rise")
    lags = []
    for edge, after in ((rise, fall), (fall, time[-1])):
        before = np.mean(current[(time > edge - 1.5e-9) & (time < edge - 0.2e-9)])
        end = min(edge + 4e-9, after - 0.2e-9)
        settled = np.mean(current[(time > end - 1e-9) & (time < end)])
        if not abs(settled - before) >= 0.02 * abs(before):
            raise MeasurementError(f"{path}: the VGA current steps by under 2% at the cmp edge at {edge * 1e9:.4g} ns")
        level = before + 0.9 * (settled - before)
        direction = "rise" if settled > before else "fall"
        found = crossings(time[time > edge], current[time > edge], level, direction)
        if found.size == 0:
            raise MeasurementError(f"{path}: the VGA current never reaches 90% of its step")
        lags.append((found[0] - edge) / np.log(10))
    return tuple(lags)


CARRIER = 28e9


def carrier_phasors(time, values, start, stop, frequency=CARRIER, points=64):
    """Complex peak amplitude of the carrier over each whole period from start to stop."""
    period = 1 / frequency
    count = int(np.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise MeasurementError(f"no whole carrier period between {start:.4g} and {stop:.4g} s")
    if start < time[0] or start + count * period > time[-1] * (1 + 1e-12):
        raise MeasurementError(f"the run ends at {time[-1]:.4g} s, before the window {start:.4g} to {stop:.4g} s")
    grid = start + period * (np.arange(count)[:, None] + np.arange(points)[None, :] / points)
    samples = np.interp(grid, time, values)
    phasors = 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid), axis=1)
    return start + period * (np.arange(count) + 0.5), phasors


def chain_gain(amplitude, gain_db, phase_deg, asat, knee, amam_2, amam_4, amam_6, ampm_2_deg, ampm_4_deg, ampm_bend,
               ampm_low_deg, ampm_knee):
    """Complex gain of one bias state at an input peak amplitude, as kalvar_env.va computes it."""
    gain = 10 ** (gain_db / 20)
    u = gain * np.asarray(amplitude, dtype=float) / asat
    shape = 1 + (amam_2 * u**2 + amam_4 * u**4 + amam_6 * u**6) / (1 + u**6)
    magnitude = gain * shape / (1 + u ** (2 * knee)) ** (0.5 / knee)
    phase = np.radians(phase_deg + (ampm_2_deg * u**2 + ampm_4_deg * u**4) / (1 + ampm_bend * u**4)
                       + ampm_low_deg * u**2 / (u**2 + ampm_knee**2))
    return magnitude * np.exp(1j * phase)


SHAPE = ("asat", "knee", "amam_2", "amam_4", "amam_6", "ampm_2_deg", "ampm_4_deg", "ampm_bend", "ampm_low_deg", "ampm_knee")
# the model's names of one state's parameters, numbered 0 for default and 1 for maximum bias
CHAIN_NAMES = {"gain_db": "gain{}_db", "phase_deg": "phase{}_deg", "asat": "asat{}", "knee": "knee{}",
               "amam_2": "amam{}_2", "amam_4": "amam{}_4", "amam_6": "amam{}_6",
               "ampm_2_deg": "ampm{}_2_deg", "ampm_4_deg": "ampm{}_4_deg", "ampm_bend": "ampm{}_bend",
               "ampm_low_deg": "ampm{}_low_deg", "ampm_knee": "ampm{}_knee"}


def fit_chain(path, gain_db, phase_deg, delay, start, stop):
    """AM-AM and AM-PM of one bias state from the ramp of chain.sp (its chain.txt).

    Returns the parameters, the largest errors in dB and degrees, and the measured
    input amplitudes and complex gains against small-signal.

    gain_db and phase_deg are the state's small-signal gain from the same run's AC
    analysis, and delay its group delay, by which the output is moved back onto the
    input. The ramp sets only the shape against that small-signal gain.
    """
    time, columns = read_table(path)
    source, output = column(columns, "v(src)", path), column(columns, "v(rf_out)", path)
    centres, incident = carrier_phasors(time, source / 2, start, stop)
    _, emerging = carrier_phasors(time, output, start + delay, stop)
    count = min(incident.size, emerging.size)
    incident, emerging = incident[:count], emerging[:count]
    if np.min(np.abs(incident)) <= 0:
        raise MeasurementError(f"{path}: the source is off during the ramp")
    gain = emerging / incident
    low = np.abs(incident) < 10 ** (-22 / 20) * np.abs(incident).max()
    if np.count_nonzero(low) < 5:
        raise MeasurementError(f"{path}: the ramp holds too few small-signal periods")
    reference = np.mean(gain[low])
    if abs(20 * np.log10(abs(reference)) - gain_db) > 1.0:
        raise MeasurementError(f"{path}: the ramp's small-signal gain is {20 * np.log10(abs(reference)):.4g} dB "
                               f"against {gain_db:.4g} dB from AC")
    shape = gain / reference
    amplitude = np.abs(incident)

    top = amplitude.max() * 10 ** (gain_db / 20)
    measured_db, measured_deg = 20 * np.log10(np.abs(shape)), np.degrees(np.angle(shape))

    # Fit AM-AM first, then AM-PM on its scale, from a few starts because the low-level
    # term and the bend can trade places.
    def magnitude(values):
        model = chain_gain(amplitude, gain_db, 0.0, *values, 0.0, 0.0, 0.0, 0.0, 1.0) / 10 ** (gain_db / 20)
        return 20 * np.log10(np.abs(model)) - measured_db

    result = least_squares(magnitude, [top, 1.5, 0.0, 0.0, 0.0],
                           bounds=([0.05 * top, 0.3, -2, -5, -5], [20 * top, 10, 2, 5, 5]))
    if not result.success:
        raise MeasurementError(f"{path}: the AM-AM fit did not converge ({result.message})")
    am = list(result.x)
    error_db = float(np.max(np.abs(result.fun)))

    def phase(values):
        model = chain_gain(amplitude, gain_db, 0.0, *am, *values) / 10 ** (gain_db / 20)
        return np.degrees(np.angle(model)) - measured_deg

    best = None
    for low, knee in ((0.0, 0.2), (1.0, 0.1), (1.0, 0.3), (-1.0, 0.2)):
        trial = least_squares(phase, [0.0, 0.0, 0.5, low, knee], bounds=([-90, -90, 0, -5, 0.01], [90, 90, 20, 5, 2]))
        if trial.success and (best is None or trial.cost < best.cost):
            best = trial
    if best is None:
        raise MeasurementError(f"{path}: the AM-PM fit did not converge")
    fitted = dict(zip(SHAPE, (float(value) for value in [*am, *best.x])))
    errors = (error_db, float(np.max(np.abs(best.fun))))
    return {"gain_db": float(gain_db), "phase_deg": float(phase_deg), **fitted}, errors, amplitude, shape


def detector_response(law, tau_attack, decay_slew, step, start, substeps=8):
    """Hold node of the model's detector driven by a law sampled every step.

    Above the hold node the follower charges it with the lag tau_attack. Below, the
    sink discharges it at decay_slew, joined to the attack at the crossing by a tanh.
    """
    small = step / substeps
    charge = 1 - math.exp(-small / tau_attack)
    fall, softness = small * decay_slew, decay_slew * tau_attack
    held = []
    value = float(start)
    for target in np.asarray(law, dtype=float).tolist():
        for _ in range(substeps):
            delta = target - value
            value += delta * charge if delta >= 0 else fall * math.tanh(delta / softness)
        held.append(value)
    return np.array(held)


LAW_ORDER = 5
DETECTOR_ERROR_MV = 6.0


def law_value(amplitude, coefficients, span):
    """Detector law of the model, a polynomial carried on along its slope beyond span."""
    inside = np.minimum(amplitude, span)
    value = np.polynomial.polynomial.polyval(inside, coefficients)
    slope = np.polynomial.polynomial.polyval(span, np.polynomial.polynomial.polyder(coefficients))
    return value + np.maximum(amplitude - span, 0) * slope


def fit_detector(paths, start):
    """Detector law, attack lag and decay slew from the runs of chain.sp (their chain.txt).

    The hold node is fitted as the model computes it, from the output amplitude of
    each carrier period, so the lag the ramp adds to v_det is not taken for law.
    """
    series = []
    for path in paths:
        time, columns = read_table(path)
        output = column(columns, "v(rf_out)", path)
        held = column(columns, "v(v_det)", path) - column(columns, REPLICA, path)
        centres, phasors = carrier_phasors(time, output, start, time[-1])
        period = 1 / CARRIER
        average = np.array([np.mean(held[(time >= centre - period / 2) & (time < centre + period / 2)])
                            for centre in centres])
        series.append((np.abs(phasors), average))
    amplitude = np.concatenate([item[0] for item in series])
    span = float(amplitude.max())
    first = np.polyfit(amplitude, np.concatenate([item[1] for item in series]), LAW_ORDER)[::-1]

    def residual(values):
        coefficients, tau_attack, decay_slew = values[:-2], np.exp(values[-2]), np.exp(values[-1])
        return np.concatenate([detector_response(law_value(level, coefficients, span), tau_attack, decay_slew,
                                                 1 / CARRIER, measured[0]) - measured
                               for level, measured in series]) * 1e3

    lower = [-np.inf] * len(first) + [np.log(10e-12), np.log(1e6)]
    upper = [np.inf] * len(first) + [np.log(10e-9), np.log(1e11)]
    # The hold node's two branches make the cost rough, so the fit may stop on its evaluation
    # count; it is judged by its error instead.
    result = least_squares(residual, [*first, np.log(50e-12), np.log(0.1e9)], bounds=(lower, upper), x_scale="jac",
                           max_nfev=1500)
    if result.status < 0 or np.sqrt(np.mean(result.fun**2)) > DETECTOR_ERROR_MV:
        raise MeasurementError(f"the detector fit leaves {np.sqrt(np.mean(result.fun**2)):.3g} mV rms "
                               f"(at most {DETECTOR_ERROR_MV} mV): {result.message}")
    law = {f"law{order}": float(value) for order, value in enumerate(result.x[:-2])}
    error_mv = float(np.sqrt(np.mean(result.fun**2)))
    return {**law, "law_span": span, "tau_attack": float(np.exp(result.x[-2])),
            "decay_slew": float(np.exp(result.x[-1]))}, error_mv
