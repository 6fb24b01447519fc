"""Ladder taps stepped at the sequencer's pace on the transistors."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import numpy as np  # noqa: E402

from kalvar_meas import MeasurementError  # noqa: E402
from kalvar_meas.model import decks  # noqa: E402
from kalvar_meas.post.common import run  # noqa: E402
from kalvar_meas.waves import column, read_table  # noqa: E402
from seqcosim import block_values, environment, fill  # noqa: E402

# six tclk at 50 MHz a tap, judged on the samples three and four clocks in
SLOT = 120e-9
SAMPLES = (60e-9, 80e-9)
FIRST = 100e-9
EDGE = 100e-12
TAPS = list(range(3, 11)) + list(range(10, 2, -1))


def select_pwl(bit, vdd):
    times, levels = [0.0], [0.0]
    previous = 0.0
    for index, tap in enumerate(TAPS):
        level = vdd * ((tap >> bit) & 1)
        start = FIRST + index * SLOT
        times += [start, start + EDGE]
        levels += [previous, level]
        previous = level
    return decks.pwl(times, levels)


def main():
    folder = environment("SIGNOFF_DIR") if os.environ.get("SIGNOFF_DIR") else \
        os.path.join(ROOT, "build", "seq", "tap_steps")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    values = {**block_values(), "stop": f"{FIRST + len(TAPS) * SLOT:.6g}"}
    values.update({f"sel{bit}": select_pwl(bit, vdd) for bit in range(4)})

    # step the taps up and down
    print(f"tap_steps: taps {TAPS[0]} to {TAPS[len(TAPS) // 2 - 1]} and back, "
          f"{SLOT * 1e9:.0f} ns each", flush=True)
    decks.run(folder, "tap_steps", fill("tap_steps.sp", values))
    time, columns = read_table(os.path.join(folder, "steps.txt"))
    replica = column(columns, "v(xblocks.xdet.rep_e)")
    over = (column(columns, "v(v_det)") - replica) * 1e3
    trip = (column(columns, "v(xblocks.v_trip)") - replica) * 1e3
    output = column(columns, "v(cmp)") > 0.5 * vdd

    # judge each tap as the sequencer does
    trip_tap = release_tap = None
    seen_high = False
    for index, tap in enumerate(TAPS):
        start = FIRST + index * SLOT
        window = (time > start) & (time < start + SLOT)
        samples = [bool(np.interp(start + offset, time, output)) for offset in SAMPLES]
        settled = float(np.interp(start + SLOT - 1e-9, time, over))
        print(f"tap {tap:2d}: v_det {settled:6.1f} mV, peak {over[window].max():6.1f} mV, "
              f"least {over[window].min():6.1f} mV, trip tap {trip[window].max():6.1f} mV at most, "
              f"cmp {int(samples[0])}{int(samples[1])}")
        high = samples[1]
        going_down = index >= len(TAPS) // 2
        if not going_down and high and trip_tap is None:
            trip_tap = tap
        if going_down and not high and seen_high and release_tap is None:
            release_tap = tap
        if going_down and high:
            seen_high = True
    if trip_tap is None or release_tap is None:
        raise MeasurementError(f"no trip ({trip_tap}) or release ({release_tap}) in the steps")
    print(f"trip_tap = {trip_tap}")
    print(f"release_tap = {release_tap}")


if __name__ == "__main__":
    run(main, "tapsteps")
