"""Carrier and two-tone arithmetic on transient waveforms."""

import numpy as np

from . import MeasurementError

LOAD_OHM = 50.0


def dbm_from_peak(volts_peak, load_ohm=LOAD_OHM):
    """Power of a sine of this peak voltage into the load, in dBm."""
    volts_peak = np.asarray(volts_peak, dtype=float)
    if np.any(volts_peak <= 0):
        raise MeasurementError("a tone amplitude is zero or negative, so it has no power in dBm")
    return 10.0 * np.log10(volts_peak**2 / (2.0 * load_ohm) / 1e-3)


def peak_from_dbm(dbm, load_ohm=LOAD_OHM):
    """Peak voltage of a sine that carries this power into the load."""
    return np.sqrt(2.0 * load_ohm * 1e-3 * 10.0 ** (np.asarray(dbm, dtype=float) / 10.0))


def uniform(time, values, start, stop, step):
    """Resample a transient waveform onto a uniform grid on [start, stop)."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasurementError("time vector is too short or not monotonic")
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasurementError(
            f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    count = int(round((stop - start) / step))
    grid = start + step * np.arange(count)
    return grid, np.interp(grid, time, values)


def tone_phasors(time, values, frequencies, start, stop, step=0.5e-12):
    """Complex peak amplitude of each frequency over the window [start, stop).

    The window must hold a whole number of periods of every frequency, so that the
    tones fall on exact bins and leak nothing into one another.
    """
    length = stop - start
    for frequency in frequencies:
        cycles = frequency * length
        if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
            raise MeasurementError(f"window of {length:.4g} s holds {cycles:.6g} periods of {frequency:.6g} Hz")
    grid, samples = uniform(time, values, start, stop, step)
    return {frequency: 2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid)) for frequency in frequencies}


def cycle_amplitude(time, values, frequency, start, stop, cycles=1, step=0.5e-12):
    """Peak amplitude of the carrier over consecutive windows of whole carrier periods.

    Returns the window centres and the amplitudes. A window of one period follows
    an envelope of a few hundred MHz well enough for gain, trip and wake instants.
    """
    period = cycles / frequency
    count = int(np.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise MeasurementError("the window is shorter than one carrier period")
    per_window = int(round(period / step))
    grid, samples = uniform(time, values, start, start + count * period, period / per_window)
    samples = samples[: count * per_window].reshape(count, per_window)
    grid = grid[: count * per_window].reshape(count, per_window)
    phasor = 2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid), axis=1)
    centres = start + period * (np.arange(count) + 0.5)
    return centres, np.abs(phasor)


def imd3_dbc(phasors, low_tone, high_tone):
    """Third-order intermodulation of a two-tone spectrum, worse sideband, in dBc.

    Each sideband is taken against its nearer tone: 2*f1 - f2 against f1 and
    2*f2 - f1 against f2.
    """
    spacing = high_tone - low_tone
    if spacing <= 0:
        raise MeasurementError("the high tone must lie above the low tone")
    needed = (low_tone, high_tone, low_tone - spacing, high_tone + spacing)
    missing = [f for f in needed if f not in phasors]
    if missing:
        raise MeasurementError(f"no spectrum line at {missing}")
    lower = 20.0 * np.log10(abs(phasors[low_tone - spacing]) / abs(phasors[low_tone]))
    upper = 20.0 * np.log10(abs(phasors[high_tone + spacing]) / abs(phasors[high_tone]))
    return max(lower, upper), lower, upper
