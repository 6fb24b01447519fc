import os

import numpy as np
import pytest

from conftest import CASES
from kalvar_meas import MeasurementError
from kalvar_meas.model import chain, envelope, fit, sweeps

CARRIER = 28e9
STEP = 0.5e-12
VDD = 1.2


def write_table(path, time, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *columns]) + "\n")
        for row in np.column_stack([time, *columns.values()]):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return str(path)


# Taps from the operating points

def test_taps_are_read_in_code_order():
    taps = fit.fit_taps(os.path.join(CASES, "model_taps.log"))
    assert len(taps) == 16
    assert taps[0] == pytest.approx(0.05683)
    assert taps[8] == pytest.approx(0.10662)
    assert taps[15] == pytest.approx(0.17747)


@pytest.mark.parametrize("case", ["model_taps_truncated.log", "model_taps_garbled.log", "model_missing.log"])
def test_taps_from_a_broken_run_fail(case):
    with pytest.raises(MeasurementError):
        fit.fit_taps(os.path.join(CASES, case))


def test_taps_out_of_order_fail(tmp_path):
    with open(os.path.join(CASES, "model_taps.log")) as handle:
        text = handle.read().replace("tap_07 = 9.885e-02", "tap_07 = 1.2e-01")
    path = tmp_path / "taps.log"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        fit.fit_taps(str(path))


# Comparator and mirror from the static run

def static_run(tmp_path, trip=0.100, release=0.086, delay_rise=0.45e-9, delay_fall=0.40e-9, tau_mirror=0.1e-9):
    """A comparator with ideal thresholds and fixed delays on the static run's ramps."""
    replica = 0.31
    times = [0, 3e-9, 58e-9, 113e-9, 117e-9, 117e-9 + 0.055 / 60e6, 123e-9 + 0.055 / 60e6, 123e-9 + 0.11 / 60e6]
    levels = [-0.04, -0.04, 0.015, -0.04, -0.04, 0.015, 0.015, -0.04]
    time = np.arange(0, times[-1] + 3e-9, 5e-12)
    ramp = np.interp(time, times, np.array(levels) + 0.1) + replica
    state, edges = False, []
    for index, value in enumerate(ramp - replica):
        if not state and value >= trip:
            state = True
            edges.append((time[index] + delay_rise, True))
        elif state and value < release:
            state = False
            edges.append((time[index] + delay_fall, False))
    high = np.zeros_like(time, dtype=bool)
    for instant, level in edges:
        high[time >= instant] = level
    output = np.where(high, VDD, 0.0)

    # VGA current stepping 0.3 mA with a lag after each cmp edge
    current = np.full_like(time, 4e-3)
    level_now = 0.0
    for instant, level in edges:
        after = time >= instant
        target = 0.3e-3 if level else 0.0
        current[after] = 4e-3 + target + (level_now - target) * np.exp(-(time[after] - instant) / tau_mirror)
        level_now = target
    columns = {"v(xblocks.xdet.rep_e)": np.full_like(time, replica), "v(comp_in)": ramp, "v(cmp)": output,
               "v(bias_hi)": output, "i(l.xblocks.xmmid.xl_feed.l1)": -current}
    return write_table(tmp_path / "static.txt", time, columns)


def test_thresholds_come_back(tmp_path):
    path = static_run(tmp_path)
    trip, release = fit.fit_thresholds(path, VDD)
    # the slow ramp adds 1 mV/ns times the delay
    assert trip == pytest.approx(0.100 + 0.45e-3, abs=0.05e-3)
    assert release == pytest.approx(0.086 - 0.40e-3, abs=0.05e-3)


def test_comparator_lags_come_back(tmp_path):
    path = static_run(tmp_path)
    lag_rise, lag_fall = fit.fit_comparator_delay(path, VDD, 0.100, 0.086)
    assert lag_rise * np.log(2) == pytest.approx(0.45e-9, abs=10e-12)
    assert lag_fall * np.log(2) == pytest.approx(0.40e-9, abs=10e-12)


def test_mirror_lag_comes_back(tmp_path):
    path = static_run(tmp_path, tau_mirror=0.12e-9)
    lag_up, lag_down = fit.fit_mirror(path, VDD)
    assert lag_up == pytest.approx(0.12e-9, rel=0.05)
    assert lag_down == pytest.approx(0.12e-9, rel=0.05)


def test_a_comparator_that_never_releases_fails(tmp_path):
    path = static_run(tmp_path, release=-1.0)
    with pytest.raises(MeasurementError):
        fit.fit_thresholds(path, VDD)


def test_a_truncated_static_run_fails(tmp_path):
    path = static_run(tmp_path)
    with open(path) as handle:
        lines = handle.readlines()
    with open(path, "w") as handle:
        handle.writelines(lines[: len(lines) // 3])
    with pytest.raises(MeasurementError):
        fit.fit_thresholds(path, VDD)


# Chain and detector from the 28 GHz ramps

CHAIN = {"gain_db": 27.0, "phase_deg": 90.0, "asat": 1.1, "knee": 2.8, "amam_2": -0.14, "amam_4": -0.1,
         "amam_6": -0.07, "ampm_2_deg": -5.2, "ampm_4_deg": -1.4, "ampm_bend": 0.14, "ampm_low_deg": 1.0,
         "ampm_knee": 0.18}
LAW = [-0.01, 0.2, 0.9, -2.0, 2.5, -1.2]


def chain_run(tmp_path, stop=None):
    """The default-bias run of chain.sp, from known chain and detector parameters."""
    times, levels, _ = chain.envelope("default")
    stop = stop or times[-1]
    time = np.arange(0, stop + STEP / 2, STEP)
    decibels = np.interp(time, times, levels)
    incident = np.sqrt(2 * 50 * 1e-3 * 10 ** ((-16 - CHAIN["gain_db"] + decibels) / 10))
    gain = fit.chain_gain(incident, **CHAIN)
    source = 2 * incident * np.sin(2 * np.pi * CARRIER * time)
    output = np.abs(gain) * incident * np.sin(2 * np.pi * CARRIER * time + np.angle(gain))

    # detector held per carrier period
    periods = int(np.floor(time[-1] * CARRIER))
    centres = (np.arange(periods) + 0.5) / CARRIER
    amplitude = np.interp(centres, time, np.abs(gain) * incident)
    held = fit.detector_response(fit.law_value(amplitude, LAW, 0.9), 0.1e-9, 0.13e9, 1 / CARRIER, 0.0)
    index = np.minimum((time * CARRIER).astype(int), periods - 1)
    columns = {"v(src)": source, "v(rf_out)": output, "v(v_det)": held[index] + 0.3,
               "v(xblocks.xdet.rep_e)": np.full_like(time, 0.3)}
    return write_table(tmp_path / "chain.txt", time, columns)


def test_chain_shape_comes_back(tmp_path):
    path = chain_run(tmp_path)
    fitted, (error_db, error_deg), _, _ = fit.fit_chain(path, CHAIN["gain_db"], CHAIN["phase_deg"], 0.0, 0.6e-9, 6.5e-9)
    assert error_db < 0.02
    assert error_deg < 0.1
    amplitude = np.sqrt(0.1) * 10 ** (np.arange(-40, -14, 1.0) / 20)
    expected = fit.chain_gain(amplitude, **CHAIN)
    found = fit.chain_gain(amplitude, **fitted)
    assert np.max(np.abs(20 * np.log10(np.abs(found / expected)))) < 0.02
    assert np.max(np.abs(np.degrees(np.angle(found / expected)))) < 0.2


def test_chain_against_a_wrong_small_signal_gain_fails(tmp_path):
    path = chain_run(tmp_path)
    with pytest.raises(MeasurementError):
        fit.fit_chain(path, CHAIN["gain_db"] + 6, CHAIN["phase_deg"], 0.0, 0.6e-9, 6.5e-9)


def test_a_chain_run_that_stops_early_fails(tmp_path):
    path = chain_run(tmp_path, stop=3e-9)
    with pytest.raises(MeasurementError):
        fit.fit_chain(path, CHAIN["gain_db"], CHAIN["phase_deg"], 0.0, 0.6e-9, 6.5e-9)


def test_detector_comes_back(tmp_path):
    path = chain_run(tmp_path)
    found, error_mv = fit.fit_detector([path], 0.6e-9)
    assert error_mv < 1.0
    assert found["tau_attack"] == pytest.approx(0.1e-9, rel=0.1)
    assert found["decay_slew"] == pytest.approx(0.13e9, rel=0.05)
    amplitude = np.array([0.2, 0.28, 0.36, 0.5])
    law = [found[f"law{order}"] for order in range(6)]
    assert fit.law_value(amplitude, law, found["law_span"]) == pytest.approx(fit.law_value(amplitude, LAW, 0.9), abs=2e-3)


def test_a_garbled_chain_run_fails(tmp_path):
    path = chain_run(tmp_path)
    with open(path) as handle:
        lines = handle.readlines()
    lines[500] = lines[500].replace("e", "x", 1)
    with open(path, "w") as handle:
        handle.writelines(lines)
    with pytest.raises(MeasurementError):
        fit.fit_detector([path], 0.6e-9)


# Two-tone spectrum of the envelope

@pytest.mark.parametrize("low, high", [(-30.0, -42.0), (-42.0, -30.0)])
def test_envelope_imd3_takes_the_worse_sideband(tmp_path, low, high):
    time = np.arange(0, 30e-9 + 5e-12, 5e-12)
    peak = 0.2
    output = peak * (np.exp(1j * 0.4) + np.exp(2j * np.pi * 100e6 * time)
                     + 10 ** (low / 20) * np.exp(-2j * np.pi * 100e6 * time + 1j)
                     + 10 ** (high / 20) * np.exp(4j * np.pi * 100e6 * time) * 1j)
    path = write_table(tmp_path / "envelope.txt", time, {"v(out_i)": output.real, "v(out_q)": output.imag})
    tone, worst = envelope.spectrum(path)
    assert tone == pytest.approx(10 * np.log10(peak**2 / 100 / 1e-3), abs=1e-3)
    assert worst == pytest.approx(-30.0, abs=0.01)


def test_envelope_run_shorter_than_the_window_fails(tmp_path):
    time = np.arange(0, 12e-9, 5e-12)
    path = write_table(tmp_path / "envelope.txt", time, {"v(out_i)": np.ones_like(time), "v(out_q)": 0 * time})
    with pytest.raises(MeasurementError):
        envelope.spectrum(path)


def test_level_is_read_at_the_first_crossing():
    peaks = np.array([1.0, 2.0, 3.0, 4.0])
    curves = {"adaptive": (peaks, np.array([-3.0, -1.5, -1.8, 0.0]), np.array([-40.0, -44.0, -30.0, -20.0])),
              "frozen": (peaks, np.array([-3.0, -2.0, -1.0, 0.0]), np.array([-42.0, -38.0, -36.0, -30.0]))}
    found = envelope.at_level(curves, -2.0)
    assert found["adaptive"] == pytest.approx(-40.0 - 4.0 * 2 / 3)
    assert found["frozen"] == pytest.approx(-38.0)
    with pytest.raises(MeasurementError):
        envelope.at_level(curves, 0.5)


def test_step_band_edges_are_interpolated():
    steps = np.array([0.2, 0.3, 0.4, 0.5, 0.6])
    low, high, whole = sweeps.band(steps, [4.0, 7.0, 9.0, 8.0, 5.0], 6.0)
    assert low == pytest.approx(0.2 + 0.1 * 2 / 3)
    assert high == pytest.approx(0.5 + 0.1 * 2 / 3)
    assert whole
    assert sweeps.band(steps, [1.0, 2.0, np.nan, 2.0, 1.0], 6.0) is None
    assert not sweeps.band(steps, [7.0, 2.0, 7.0, 2.0, 1.0], 6.0)[2]


def test_scan_best_point_is_found():
    steps = (0.2, 0.4, 0.6)
    phases = (0.0, 1.0)
    grid = [[3.0, 5.0, 4.0], [2.0, np.nan, 9.5]]
    assert sweeps.best_point(steps, phases, grid) == (0.6, 1.0, 9.5)


@pytest.mark.parametrize("first, second", [(7.0, 8.0), (8.0, 7.0)])
def test_scan_best_point_takes_the_larger_in_either_order(first, second):
    steps = (0.4, 0.8)
    phases = (1.0, 2.0)
    found = sweeps.best_point(steps, phases, [[first, 1.0], [2.0, second]])
    assert found[2] == 8.0
    assert found[:2] == ((0.4, 1.0) if first > second else (0.8, 2.0))


def test_scan_grid_that_does_not_fit_its_axes_fails():
    with pytest.raises(MeasurementError):
        sweeps.best_point((0.2, 0.4, 0.6), (0.0, 1.0), [[1.0, 2.0], [3.0, 4.0]])
    with pytest.raises(MeasurementError):
        sweeps.best_point((0.2, 0.4), (0.0,), [[np.nan, np.nan]])
