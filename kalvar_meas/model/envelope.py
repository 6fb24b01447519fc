"""Two-tone runs of the envelope model and their IMD3."""

import os

import numpy as np

from kalvar_meas import MeasurementError
from kalvar_meas.model import decks
from kalvar_meas.rf import dbm_from_peak, peak_from_dbm
from kalvar_meas.waves import column, read_table

SPACING = 100e6
# Two envelope periods let the loop settle before the one that is analysed.
WINDOW = (20e-9, 30e-9)
STEP = 10e-12
MODES = {"adaptive": 1, "frozen": 0}


def card(parameters):
    """Parameters of the model card, one name=value a line."""
    return "\n+ ".join(f"{name}={value:.9g}" for name, value in sorted(parameters.items()))


def spectrum(path):
    """Mean output tone in dBm and the worse IMD3 sideband in dBc, from one run's table."""
    time, columns = read_table(path)
    output = column(columns, "v(out_i)", path) + 1j * column(columns, "v(out_q)", path)
    if time[-1] < WINDOW[1] * (1 - 1e-9):
        raise MeasurementError(f"{path}: the run ends at {time[-1]:.4g} s, before the window")
    count = int(round((WINDOW[1] - WINDOW[0]) / STEP))
    grid = WINDOW[0] + STEP * np.arange(count)
    samples = np.interp(grid, time, output.real) + 1j * np.interp(grid, time, output.imag)
    line = {offset: np.mean(samples * np.exp(-2j * np.pi * offset * SPACING * grid)) for offset in (-1, 0, 1, 2)}
    low, high = abs(line[0]), abs(line[1])
    if min(low, high) <= 0:
        raise MeasurementError(f"{path}: a tone is missing from the output")
    worst = max(20 * np.log10(abs(line[-1]) / low), 20 * np.log10(abs(line[2]) / high))
    return float(dbm_from_peak((low + high) / 2)), float(worst)


def run(folder, osdi, parameters, cases, name="envelope", keep=False):
    """Run the model for each (mode, tone peak) case and return (tone dBm, IMD3 dBc) for each.

    Each run's table is removed once read unless keep is set.
    """
    lines = []
    for index, (mode, peak) in enumerate(cases):
        lines += [f"alterparam tone_peak = {peak:.9g}", f"alterparam adapt = {MODES[mode]}", "reset",
                  f"tran {STEP:.3g} {WINDOW[1]:.3g} 0 {STEP:.3g}",
                  f"wrdata {name}_{index:03d}.txt v(out_i) v(out_q) v(bias_hi) v(v_det)", "destroy all", ""]
    text = decks.fill("envelope.sp", {"parameters": card(parameters), "vdd": parameters.get("vdd", 1.2),
                                      "osdi": osdi, "runs": "\n".join(lines)})
    decks.run(folder, name, text, kit=False)
    results = []
    for index in range(len(cases)):
        path = os.path.join(folder, f"{name}_{index:03d}.txt")
        results.append(spectrum(path))
        if not keep:
            os.remove(path)
    return results


def small_signal_peak(parameters, dbm):
    """Input tone peak that gives this output tone level at the default small-signal gain."""
    return float(peak_from_dbm(dbm)) / 10 ** (parameters["gain0_db"] / 20)


def sweep(folder, osdi, parameters, low_dbm, high_dbm, step_db, name="sweep", modes=tuple(MODES)):
    """Each mode over a grid of input levels, named by their small-signal output level.

    Returns, for each mode, arrays of input tone peak, output tone dBm and IMD3 dBc.
    """
    levels = np.arange(low_dbm, high_dbm + step_db / 2, step_db)
    peaks = np.array([small_signal_peak(parameters, level) for level in levels])
    cases = [(mode, peak) for mode in modes for peak in peaks]
    results = run(folder, osdi, parameters, cases, name)
    curves = {}
    for position, mode in enumerate(modes):
        part = np.array(results[position * levels.size:(position + 1) * levels.size])
        curves[mode] = (peaks, part[:, 0], part[:, 1])
    return curves


def first_crossing(tone, values, dbm, mode):
    """values where the output tone first reaches dbm, linear between the sweep's points."""
    above = np.nonzero(tone >= dbm)[0]
    if above.size == 0 or above[0] == 0:
        raise MeasurementError(f"{dbm} dBm lies outside the {mode} sweep ({tone.min():.3g} to {tone.max():.3g} dBm)")
    index = above[0]
    fraction = (dbm - tone[index - 1]) / (tone[index] - tone[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def at_level(curves, dbm):
    """IMD3 of each mode at one output tone level, interpolated on the sweep."""
    return {mode: float(first_crossing(tone, imd3, dbm, mode)) for mode, (_, tone, imd3) in curves.items()}


def search(folder, osdi, parameters, curves, dbm, name="search"):
    """Output tone dBm and IMD3 dBc of each mode in curves with the tones set to dbm.

    The first run takes its input level from the sweep, and the second corrects it
    by the sweep's local slope of output against input.
    """
    guesses, slopes = {}, {}
    for mode, (peaks, tone, _) in curves.items():
        decibels = 20 * np.log10(peaks)
        guesses[mode] = 10 ** (first_crossing(tone, decibels, dbm, mode) / 20)
        slopes[mode] = max(float(first_crossing(tone[1:], np.diff(tone) / np.diff(decibels), dbm, mode)), 0.2)
    modes = list(curves)
    first = dict(zip(modes, run(folder, osdi, parameters, [(mode, guesses[mode]) for mode in modes], name + "_first")))
    second = [(mode, guesses[mode] * 10 ** ((dbm - first[mode][0]) / slopes[mode] / 20)) for mode in modes]
    return dict(zip(modes, run(folder, osdi, parameters, second, name, keep=True)))
