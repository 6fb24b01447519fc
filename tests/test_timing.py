import numpy as np
import pytest

from kalvar_meas import MeasurementError
from kalvar_meas.timing import crossings, settle_time


def test_rise_and_fall_are_not_swapped():
    time = np.linspace(0, 4, 4001)
    values = np.where((time > 1) & (time < 3), 1.0, 0.0)
    rise = crossings(time, values, 0.5, "rise")
    fall = crossings(time, values, 0.5, "fall")
    assert rise.size == 1 and fall.size == 1
    assert rise[0] == pytest.approx(1.0, abs=2e-3)
    assert fall[0] == pytest.approx(3.0, abs=2e-3)


def test_unknown_direction_fails():
    with pytest.raises(MeasurementError):
        crossings([0, 1], [0, 1], 0.5, "up")


def test_settle_of_exponential():
    time = np.linspace(0, 100e-9, 100001)
    gain = 12.0 - 6.0 * np.exp(-time / 10e-9)
    found = settle_time(time, gain, 12.0, 1.0, 0.0)
    assert found == pytest.approx(10e-9 * np.log(6.0), rel=1e-3)


def test_unsettled_run_gives_none():
    time = np.linspace(0, 10e-9, 101)
    assert settle_time(time, 12.0 - 6.0 * np.exp(-time / 10e-9), 12.0, 1.0, 0.0) is None
