import numpy as np
import pytest

from kalvar_meas import MeasurementError
from kalvar_meas.rf import cycle_amplitude, dbm_from_peak, imd3_dbc, peak_from_dbm, tone_phasors

F1, F2 = 28.0e9, 28.1e9


def two_tone(low_dbc, high_dbc, amplitude=0.2, step=0.25e-12, length=10e-9):
    time = np.arange(0, length + step, step)
    low, high = amplitude * 10 ** (low_dbc / 20), amplitude * 10 ** (high_dbc / 20)
    values = (amplitude * np.cos(2 * np.pi * F1 * time) + amplitude * np.sin(2 * np.pi * F2 * time + 0.3)
              + low * np.cos(2 * np.pi * (2 * F1 - F2) * time + 1.0)
              + high * np.cos(2 * np.pi * (2 * F2 - F1) * time - 2.0))
    return time, values


def test_dbm_known_values():
    assert dbm_from_peak(0.316228) == pytest.approx(0.0, abs=1e-3)
    assert dbm_from_peak(2 * 0.316228) == pytest.approx(6.0206, abs=1e-3)
    assert peak_from_dbm(-1.0) == pytest.approx(0.281838, rel=1e-5)


def test_dbm_of_zero_fails():
    with pytest.raises(MeasurementError):
        dbm_from_peak(0.0)


@pytest.mark.parametrize("low, high", [(-30.0, -42.0), (-42.0, -30.0)])
def test_imd3_takes_the_worse_sideband_in_either_order(low, high):
    time, values = two_tone(low, high)
    lines = tone_phasors(time, values, [F1, F2, 2 * F1 - F2, 2 * F2 - F1], 0.0, 10e-9)
    worst, lower, upper = imd3_dbc(lines, F1, F2)
    assert lower == pytest.approx(low, abs=0.05)
    assert upper == pytest.approx(high, abs=0.05)
    assert worst == pytest.approx(-30.0, abs=0.05)
    assert abs(lines[F1]) == pytest.approx(0.2, rel=1e-3)


def test_window_with_broken_periods_fails():
    time, values = two_tone(-30, -30)
    with pytest.raises(MeasurementError, match="periods"):
        tone_phasors(time, values, [F1, F2], 0.0, 9.95e-9)


def test_window_outside_the_run_fails():
    time, values = two_tone(-30, -30)
    with pytest.raises(MeasurementError, match="outside"):
        tone_phasors(time, values, [F1, F2], 1e-9, 11e-9)


def test_cycle_amplitude_follows_a_step():
    step = 0.25e-12
    time = np.arange(0, 2e-9, step)
    amplitude = np.where(time < 1e-9, 0.1, 0.3)
    _, found = cycle_amplitude(time, amplitude * np.sin(2 * np.pi * F1 * time), F1, 0.0, 2e-9)
    assert found[5] == pytest.approx(0.1, rel=1e-3)
    assert found[-5] == pytest.approx(0.3, rel=1e-3)
