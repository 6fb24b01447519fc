"""Runs of the blocks with no RF: test taps, comparator and mirror."""

import os

import numpy as np

from kalvar_meas.model import decks

TAPS = 16

# comparator ramps, in volts from the trip tap, seconds and volts a second
RAMP_START = 3e-9
RAMP_BELOW = 0.04
RAMP_ABOVE = 0.015
SLOW = 1e6
FAST = 60e6


def common(header, netlist):
    return {"header": header, "netlist": netlist, "blocks": os.path.join(decks.TEMPLATES, "blocks.inc")}


def taps_values(header, netlist, vdd):
    """Template values of taps.sp: one operating point a select code, printed as tap_NN."""
    lines = []
    for tap in range(TAPS):
        lines.append(f"* select code {tap}")
        lines += [f"alter vsel{bit} dc = {vdd if (tap >> bit) & 1 else 0}" for bit in range(4)]
        lines += ["op", "let tap = v(v_det) - v(xblocks.xdet.rep_e)", f'echo "tap_{tap:02d} = $&tap"', ""]
    return {**common(header, netlist), "codes": "\n".join(lines)}


def static_values(header, netlist, step=50e-12):
    """Template values of static.sp: slow then fast comparator ramps about the trip tap."""
    span = RAMP_BELOW + RAMP_ABOVE
    offsets = [-RAMP_BELOW, -RAMP_BELOW, RAMP_ABOVE, -RAMP_BELOW, -RAMP_BELOW, RAMP_ABOVE, RAMP_ABOVE, -RAMP_BELOW]
    steps = [0, RAMP_START, span / SLOW, span / SLOW, 4e-9, span / FAST, 6e-9, span / FAST]
    times = list(np.cumsum(steps))
    return {**common(header, netlist),
            "ramp_pwl": decks.pwl(times, [f"{{v_trip_abs{offset:+.3f}}}" for offset in offsets]),
            "stop": f"{times[-1] + 3e-9:.6g}",
            "step": f"{step:.3g}"}


def run_taps(folder, header, netlist, vdd):
    """Run taps.sp in folder and return its log's path."""
    decks.run(folder, "taps", decks.fill("taps.sp", taps_values(header, netlist, vdd)))
    return os.path.join(folder, "taps.log")


def run_static(folder, header, netlist):
    """Run static.sp in folder and return its table's path."""
    decks.run(folder, "static", decks.fill("static.sp", static_values(header, netlist)))
    return os.path.join(folder, "static.txt")
