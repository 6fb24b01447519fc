"""Comparator edges on a slow ramp of v_det up through the trip and down through the release."""

import numpy as np

from kalvar_meas import MeasurementError
from kalvar_meas.post.common import run, supply, table
from kalvar_meas.timing import crossings
from kalvar_meas.waves import column, report


def edges(time, cmp, v_det, v_trip, v_rel, vdd):
    """Rising and falling instants of cmp over a ramp that must span both thresholds."""
    level = 0.5 * vdd
    top = int(np.argmax(v_det))
    if top == 0 or top == len(time) - 1:
        raise MeasurementError("v_det has no peak inside the run, so it was not ramped up and down")
    if np.min(v_det[:top] - v_rel[:top]) >= 0 or np.min(v_det[top:] - v_rel[top:]) >= 0:
        raise MeasurementError("v_det does not start and end below the release tap")
    if np.max(v_det - v_trip) <= 0:
        raise MeasurementError("v_det never rises above the trip tap")
    if cmp[0] > level:
        raise MeasurementError("cmp is high before the ramp")
    return crossings(time, cmp, level, "rise"), crossings(time, cmp, level, "fall")


def main():
    time, columns = table("slowramp.txt")
    v_det = column(columns, "v(xdut.v_det)")
    v_trip = column(columns, "v(xdut.v_trip)")
    v_rel = column(columns, "v(xdut.v_rel)")
    rises, falls = edges(time, column(columns, "v(xdut.cmp)"), v_det, v_trip, v_rel, supply("vdd"))
    report("rise_edges", rises.size)
    report("fall_edges", falls.size)

    # overdrive at the first edge each way, from the taps at that instant
    if rises.size:
        report("trip_overdrive_mv", 1e3 * float(np.interp(rises[0], time, v_det - v_trip)))
    if falls.size:
        report("release_overdrive_mv", 1e3 * float(np.interp(falls[0], time, v_rel - v_det)))


if __name__ == "__main__":
    run(main, "slowramp")
