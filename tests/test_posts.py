import numpy as np
import pytest

from conftest import figures
from kalvar_meas import MeasurementError
from kalvar_meas.post import compression, power, trip, twotone
from kalvar_meas.rf import peak_from_dbm


def write_table(path, time, columns):
    names = ["time"] + list(columns)
    data = np.column_stack([time] + [columns[name] for name in columns])
    np.savetxt(path, data, header=" ".join(names), comments="", fmt="%.9e")


def ramp(trip_dbm, release_dbm, rises=1, start_dbm=-5.0):
    time = np.arange(0, 83e-9, 0.5e-12)
    envelope = np.interp(time, [0, 3e-9, 53e-9, 83e-9], [start_dbm, start_dbm, 3.5, start_dbm])
    output = peak_from_dbm(envelope) * np.sin(2 * np.pi * 28e9 * time)
    state, cmp = False, np.zeros_like(time)
    for index, level in enumerate(envelope):
        if not state and level >= trip_dbm:
            state = True
        elif state and level <= release_dbm:
            state = False
        cmp[index] = 1.2 if state else 0.0
    if rises == 2:
        cmp[(time > 10e-9) & (time < 10.2e-9)] = 1.2
    return time, {"v(rf_out)": output, "v(xdut.cmp)": cmp, "v(envelope)": envelope}


def test_trip_and_release_in_output_power(run_folder, capsys):
    write_table(run_folder / "trip.txt", *ramp(0.3, -0.8))
    trip.main()
    found = figures(capsys.readouterr().out)
    assert found["trip_dbm"] == pytest.approx(0.3, abs=0.05)
    assert found["release_dbm"] == pytest.approx(-0.8, abs=0.05)
    assert found["hysteresis_db"] == pytest.approx(1.1, abs=0.1)


def test_trip_with_a_glitch_fails(run_folder):
    write_table(run_folder / "trip.txt", *ramp(0.3, -0.8, rises=2))
    with pytest.raises(MeasurementError, match="rose 2 times"):
        trip.main()


def test_trip_below_the_ramp_fails(run_folder):
    write_table(run_folder / "trip.txt", *ramp(-2.5, -3.5, start_dbm=-2.0))
    with pytest.raises(MeasurementError, match="before the ramp rises"):
        trip.main()


def test_trip_without_release_reports_the_trip_alone(run_folder, capsys):
    write_table(run_folder / "trip.txt", *ramp(-1.5, -5.5))
    trip.main()
    output = capsys.readouterr().out
    found = figures(output.replace("not measured", ""))
    assert found["trip_dbm"] == pytest.approx(-1.5, abs=0.05)
    assert "hysteresis_db" not in found and "release_dbm" not in found
    assert "not measured" in output


def test_trip_table_missing_fails(run_folder):
    with pytest.raises(MeasurementError, match="missing"):
        trip.main()


def test_power_windows(run_folder, capsys):
    time = np.arange(0, 1000e-9, 0.5e-9)
    powered = time < 300e-9
    icc = np.where(powered, -20e-3, -2e-6)
    idd = np.where(powered, -1e-3, np.where(time > 450e-9, -5e-6, -1e-6))
    pd = np.where(powered, 0.0, 1.2)
    write_table(run_folder / "power.txt", time, {"i(vcc)": icc, "i(vdd)": idd, "v(pd)": pd,
                                                 "v(tclk)": 0 * time, "v(test_en)": 0 * time})
    power.main()
    found = figures(capsys.readouterr().out)
    assert found["pq_mw"] == pytest.approx(1.5 * 20 + 1.2 * 1, rel=1e-3)
    assert found["ipd_pd_still_ua"] == pytest.approx(3.0, rel=1e-3)
    assert found["ipd_ua"] == pytest.approx(7.0, rel=1e-3)


def square_bias(time, edges):
    bias = np.zeros_like(time)
    for rise, fall in edges:
        bias[(time > rise) & (time < fall)] = 1.2
    return bias


@pytest.mark.parametrize("edges, expected", [
    ([(7e-9, 14e-9)], 0),
    ([(7e-9, 9e-9), (10e-9, 14e-9)], 1),
    ([(7e-9, 16.5e-9)], 1),
    ([], 1),
])
def test_adaptive_bias_follows_one_period(edges, expected, run_folder):
    time = np.arange(0, 16.5e-9, 1e-12)
    assert len(twotone.bias_errors(time, square_bias(time, edges), True)) == expected


@pytest.mark.parametrize("edges, expected", [([], 0), ([(7e-9, 8e-9)], 1)])
def test_frozen_bias_never_rises(edges, expected, run_folder):
    time = np.arange(0, 16.5e-9, 1e-12)
    assert len(twotone.bias_errors(time, square_bias(time, edges), False)) == expected


def test_short_run_fails(run_folder):
    time = np.arange(0, 15e-9, 1e-12)
    with pytest.raises(MeasurementError, match="ends before"):
        twotone.bias_errors(time, square_bias(time, [(7e-9, 14e-9)]), True)


def test_loop_lag_of_a_delayed_step():
    time = np.arange(0, 16.5e-9, 0.25e-12)
    carrier = 28.05e9
    envelope = 0.5636 * np.abs(np.cos(np.pi * 1e8 * time))
    output = envelope * np.sin(2 * np.pi * carrier * time)
    crossing = 10e-9 - np.arccos(0.316228 / 0.5636) / (np.pi * 1e8)
    lag = 0.5e-9
    self_bias = 4e-3 * (1 - 0.08 * envelope / 0.5636)
    step = 0.4e-3 * ((time > crossing + lag) & (time < 10e-9 + (10e-9 - crossing) + lag))
    found = twotone.loop_lag(time, output, self_bias + step, time, self_bias)
    assert found == pytest.approx(0.5, abs=0.06)


def test_loop_lag_without_a_step_fails():
    time = np.arange(0, 16.5e-9, 0.25e-12)
    envelope = 0.5636 * np.abs(np.cos(np.pi * 1e8 * time))
    output = envelope * np.sin(2 * np.pi * 28.05e9 * time)
    current = 4e-3 * (1 - 0.08 * envelope / 0.5636)
    with pytest.raises(MeasurementError, match="does not step"):
        twotone.loop_lag(time, output, current, time, current)


def compression_ramp(saturation_dbm):
    time = np.arange(0, 41e-9, 0.5e-12)
    envelope = np.interp(time, [0, 2e-9, 5e-9, 41e-9], [0, 0, 6, 24])
    source_dbm = -30 + envelope
    source_peak = 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (source_dbm / 10))
    carrier = np.sin(2 * np.pi * 28e9 * time)
    # a memoryless Rapp stage of 20 dB gain, driven by the available power
    linear_peak = 10 * source_peak / 2
    saturation_peak = peak_from_dbm(saturation_dbm)
    output_peak = linear_peak / (1 + (linear_peak / saturation_peak) ** 4) ** 0.25
    zero = np.zeros_like(time)
    return time, {"v(src)": source_peak * carrier, "v(rf_out)": output_peak * carrier,
                  "i(vcc)": zero, "i(vdd)": zero, "v(xdut.bias_hi)": zero}


def test_compression_reports_both_modes_in_order(run_folder, capsys):
    write_table(run_folder / "compression_1.txt", *compression_ramp(12.0))
    write_table(run_folder / "compression_0.txt", *compression_ramp(9.0))
    compression.main()
    found = figures(capsys.readouterr().out)
    assert found["gain_small_adaptive_db"] == pytest.approx(20.0, abs=0.1)
    # a Rapp stage with p = 2 is 1 dB compressed at 2.16 dB below its saturation level
    assert found["op1db_adaptive_dbm"] == pytest.approx(12.0 - 2.16, abs=0.1)
    assert found["op1db_frozen_dbm"] == pytest.approx(9.0 - 2.16, abs=0.1)


def test_compression_without_the_frozen_run_fails(run_folder):
    write_table(run_folder / "compression_1.txt", *compression_ramp(12.0))
    with pytest.raises(MeasurementError, match="compression_0"):
        compression.main()
