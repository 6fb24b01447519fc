"""Trip and release of the comparator, in output power."""

import numpy as np

from kalvar_meas import MeasurementError
from kalvar_meas.post.common import run, supply, table
from kalvar_meas.rf import cycle_amplitude, dbm_from_peak
from kalvar_meas.timing import crossings
from kalvar_meas.waves import column, report

CARRIER = 28e9
LOOKBACK = 0.1e-9


def output_dbm_before(centres, amplitude, instant):
    """Output power just before an instant, before the bias step reaches the output."""
    return float(dbm_from_peak(np.interp(instant - LOOKBACK, centres, amplitude)))


def main():
    time, columns = table("trip.txt")
    cmp = column(columns, "v(xdut.cmp)")
    level = 0.5 * supply("vdd", 1.2)
    rises, falls = crossings(time, cmp, level, "rise"), crossings(time, cmp, level, "fall")
    if rises.size != 1:
        raise MeasurementError(f"cmp rose {rises.size} times on the ramp, not once")
    if falls.size != 1 or falls[0] < rises[0]:
        raise MeasurementError(f"cmp fell {falls.size} times, not once after the trip")

    centres, amplitude = cycle_amplitude(time, column(columns, "v(rf_out)"), CARRIER, time[0], time[-1])
    trip = output_dbm_before(centres, amplitude, rises[0])
    release = output_dbm_before(centres, amplitude, falls[0])
    report("trip_dbm", trip)
    report("release_dbm", release)
    report("hysteresis_db", trip - release)
    report("output_start_dbm", float(dbm_from_peak(np.mean(amplitude[(centres > 1e-9) & (centres < 3e-9)]))))


if __name__ == "__main__":
    run(main, "trip")
