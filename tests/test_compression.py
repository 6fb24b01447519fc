import numpy as np
import pytest

from kalvar_meas import MeasurementError
from kalvar_meas.compression import output_p1db


def rapp(input_dbm, gain_db=15.0, saturation_dbm=10.0, smoothness=2.0):
    pin = 1e-3 * 10 ** (input_dbm / 10)
    gain = 10 ** (gain_db / 10)
    psat = 1e-3 * 10 ** (saturation_dbm / 10)
    vin = np.sqrt(pin * gain)
    vout = vin / (1 + (vin**2 / psat) ** smoothness) ** (1 / (2 * smoothness))
    return 10 * np.log10(vout**2 / 1e-3)


def test_rapp_known_compression():
    input_dbm = np.linspace(-30, 5, 3501)
    # for p = 2 the gain is 1 dB down where (Pin*G/Psat)^2 = 10^0.2 - 1
    linear_output_dbm = 10.0 + 10 * np.log10(np.sqrt(10**0.2 - 1))
    expected_output = linear_output_dbm - 1.0
    found, _ = output_p1db(input_dbm, rapp(input_dbm), 15.0)
    assert found == pytest.approx(expected_output, abs=0.02)


def test_gain_expansion_before_compression_is_not_missed():
    input_dbm = np.linspace(-20, 5, 2501)
    gain = 15 - np.where(input_dbm > -5, 1.5 * (input_dbm + 5), 0.0) + np.where(input_dbm > 0, 2.0, 0.0)
    found, at_input = output_p1db(input_dbm, input_dbm + gain, 15.0)
    assert at_input == pytest.approx(-5 + 1 / 1.5, abs=0.02)
    assert found == pytest.approx(at_input + 14.0, abs=0.02)


def test_falling_input_fails():
    with pytest.raises(MeasurementError, match="rise"):
        output_p1db([0, -1, -2], [15, 14, 13], 15.0)


def test_no_compression_fails():
    with pytest.raises(MeasurementError, match="never"):
        output_p1db([-10, -5, 0], [5, 10, 15], 15.0)
