"""Sequencer in Verilator against the envelope model."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from kalvar_meas import MeasurementError  # noqa: E402
from kalvar_meas.model import decks  # noqa: E402
from kalvar_meas.model.fit import fit_taps, fit_thresholds  # noqa: E402
from kalvar_meas.post.common import run  # noqa: E402
from kalvar_meas.scan import decode, expected_taps, judge, read_word  # noqa: E402
from kalvar_meas.waves import column, read_table  # noqa: E402

BENCH = os.path.join(ROOT, "benches", "seq")
LIBRARY = os.path.join(ROOT, "build", "seq", "kalvar_seq_cosim.so")

# ramp about the taps, in volts and volts a second
RAMP_BELOW = 0.015
RAMP_ABOVE = 0.015
RAMP_RATE = 0.5e6
RAMP_HOLD = 10e-9


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def fill(template, values):
    return decks.fill(template, values, BENCH)


def block_values():
    stdcells = os.path.join(environment("PDK_ROOT"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                            "spice", "sg13g2_stdcell.spice")
    return {"header": environment("SIGNOFF_HEADER"), "netlist": environment("SIGNOFF_NETLIST"),
            "stdcells": stdcells, "blocks": os.path.join(BENCH, "loop_blocks.inc")}


def tap_codes(vdd):
    lines = []
    for tap in range(16):
        lines += [f"alter vsel{bit} dc = {vdd if (tap >> bit) & 1 else 0}" for bit in range(4)]
        lines += ["op", "let tap = v(v_det) - v(xblocks.xdet.rep_e)", f'echo "tap_{tap:02d} = $&tap"']
    return "\n".join(lines)


def ramp_values():
    span = RAMP_BELOW + RAMP_ABOVE
    low = f"{{v_release_abs-{RAMP_BELOW}}}"
    high = f"{{v_trip_abs+{RAMP_ABOVE}}}"
    times = [0, RAMP_HOLD]
    levels = [low, low]
    # the distance between the taps is set by the corner, so the ramp takes twice its own span
    rise = (span + 0.03) / RAMP_RATE
    times += [RAMP_HOLD + rise, RAMP_HOLD + 2 * rise]
    levels += [high, low]
    return {"ramp_pwl": decks.pwl(times, levels), "stop": f"{RAMP_HOLD + 2 * rise + 2e-9:.6g}"}


def build_library():
    print("seqcosim: building the sequencer library", flush=True)
    result = subprocess.run(["make", "-C", ROOT, "seq"], capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(LIBRARY):
        raise MeasurementError(f"make seq failed: {result.stdout[-2000:]}{result.stderr[-2000:]}")


def main():
    folder = environment("SIGNOFF_DIR") if os.environ.get("SIGNOFF_DIR") else \
        os.path.join(ROOT, "build", "seq", "seqcosim")
    os.makedirs(folder, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    values = block_values()

    # fit the taps from one operating point a select code
    print("seqcosim: forced taps of det", flush=True)
    decks.run(folder, "det_taps", fill("det_taps.sp", {**values, "codes": tap_codes(vdd)}))
    taps = fit_taps(os.path.join(folder, "det_taps.log"))

    # fit both thresholds from a slow ramp on the comparator
    print("seqcosim: thresholds of comp", flush=True)
    decks.run(folder, "comp_thresholds", fill("comp_thresholds.sp", {**values, **ramp_values()}))
    rising, falling = fit_thresholds(os.path.join(folder, "thresholds.txt"), vdd)
    for tap, level in enumerate(taps):
        print(f"tap{tap}_mv = {level * 1e3:.3f}")
    print(f"rising_threshold_mv = {rising * 1e3:.3f}")
    print(f"falling_threshold_mv = {falling * 1e3:.3f}", flush=True)

    # co-simulate the sequencer with the model's test path
    build_library()
    osdi = decks.compile_model(os.path.join(folder, "model"))
    parameters = " ".join(f"tap{tap}={level:.6g}" for tap, level in enumerate(taps))
    parameters += f" v_rise={rising:.6g} v_fall={falling:.6g}"
    print("seqcosim: sequencer through d_cosim", flush=True)
    log = decks.run(folder, "cosim", fill("seqcosim.sp", {
        "vdd": vdd, "library": LIBRARY, "osdi": osdi, "parameters": parameters}), kit=False)
    if "failed to load" in log or "Cannot open shared library" in log:
        raise MeasurementError("d_cosim did not load the sequencer library")

    # read and judge the word
    time, columns = read_table(os.path.join(folder, "cosim.txt"))
    bits, early = read_word(time, column(columns, "v(tclk)"), column(columns, "v(test_en)"),
                            column(columns, "v(scan_out)"), vdd)
    word = decode(bits)
    trip, release = expected_taps(taps, rising, falling)
    failures = judge(word, trip, release)
    if early:
        failures.append(f"scan_out high at {early} edges before the start bit")
    print(f"seqcosim: scan word {word}, expected trip tap {sorted(trip)} and release tap {sorted(release)}")
    for line in failures:
        print(f"seqcosim: {line}")
    print(f"trip_tap = {word.trip_tap}")
    print(f"release_tap = {word.release_tap}")
    print(f"pass_bit = {word.passed}")
    print(f"failures = {len(failures)}", flush=True)


if __name__ == "__main__":
    run(main, "seqcosim")
