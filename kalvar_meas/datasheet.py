"""Datasheet tables from the run folders of one signoff run.

Usage: python3 -m kalvar_meas.datasheet SPEC_DIR
SPEC_DIR is the spec folder of a run, such as build/signoff/kalvar/spec.
"""

import os
import re
import sys

from kalvar_meas import MeasurementError
from kalvar_meas.post.common import run

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# bench, figure, heading, format
CORNER_ROWS = (
    ("sparam", "gain_db", "Gain at 28 GHz, default bias (dB)", "{:.1f}"),
    ("sparam", "gain_step_db", "Gain step to maximum bias (dB)", "{:.2f}"),
    ("sparam", "s11_default_db", "S11, default bias (dB)", "{:.1f}"),
    ("sparam", "s22_default_db", "S22, default bias (dB)", "{:.1f}"),
    ("sparam", "k_min", "Least Rollett k, 0.1 to 110 GHz", "{:.2f}"),
    ("p1db", "op1db_dbm", "Output P1dB, adaptive bias (dBm)", "{:.2f}"),
    ("p1db", "pae_pct", "PAE at P1dB (%)", "{:.1f}"),
    ("twotone", "imd3_improvement_db", "IMD3 improvement at -1 dBm tones (dB)", "{:.2f}"),
    ("trip", "trip_dbm", "Trip, output power (dBm)", "{:+.2f}"),
    ("trip", "release_dbm", "Release, output power (dBm)", "{:+.2f}"),
    ("trip", "hysteresis_db", "Hysteresis (dB)", "{:.2f}"),
    ("wake", "wake_ns", "Wake to gain within 1 dB (ns)", "{:.1f}"),
    ("ready", "ready_ns", "Loop ready after the pd edge (ns)", "{:.1f}"),
    ("power", "pq_mw", "Quiescent power (mW)", "{:.1f}"),
    ("power", "ipd_ua", "Power-down current, tclk running (uA)", "{:.2f}"),
    ("testmode", "trip_tap", "Test mode trip tap", "{:.0f}"),
    ("testmode", "release_tap", "Test mode release tap", "{:.0f}"),
    ("testmode", "errors", "Test mode word errors", "{:.0f}"),
)

VCE_DEVICES = (("vga_bottom", "VGA, bottom"), ("vga_top", "VGA, top"),
               ("pa_bottom", "PA, bottom"), ("pa_top", "PA, top"))


def figures(folder):
    """Every name = number line of a run's log and post log; a run with neither fails."""
    found = {}
    logs = [os.path.join(folder, name) for name in ("run.log", "post.log")]
    logs = [path for path in logs if os.path.isfile(path)]
    if not logs:
        raise MeasurementError(f"{folder} holds no run.log or post.log")
    for path in logs:
        with open(path, errors="replace") as handle:
            for line in handle:
                match = FIGURE.match(line)
                if match:
                    found[match.group(1)] = float(match.group(2))
    return found


def corner_table(spec):
    """One row a figure, one column a corner; a run that wasn't made is left blank."""
    lines = ["| Figure | " + " | ".join(CORNERS) + " |",
             "|---|" + "---|" * len(CORNERS)]
    for bench, name, heading, form in CORNER_ROWS:
        cells = []
        for corner in CORNERS:
            folder = os.path.join(spec, bench, corner)
            if not os.path.isdir(folder):
                cells.append("")
                continue
            value = figures(folder).get(name)
            cells.append("" if value is None else form.format(value))
        if any(cells):
            lines.append(f"| {heading} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def vce_table(spec, corner="fast_hot"):
    """Peak Vce of each signal-path HBT at P1dB and 3 dB beyond it."""
    found = figures(os.path.join(spec, "p1db", corner))
    lines = ["| HBT | Peak Vce at P1dB (V) | Peak Vce 3 dB beyond (V) |", "|---|---|---|"]
    for key, label in VCE_DEVICES:
        try:
            at, beyond = found[f"vce_peak_{key}_v"], found[f"vce_peak_overdrive_{key}_v"]
        except KeyError as error:
            raise MeasurementError(f"p1db at {corner} printed no {error.args[0]}") from None
        lines.append(f"| {label} | {at:.2f} | {beyond:.2f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 1:
        raise MeasurementError("usage: python3 -m kalvar_meas.datasheet SPEC_DIR")
    spec = argv[0]
    if not os.path.isdir(spec):
        raise MeasurementError(f"{spec} is missing")
    print(corner_table(spec))
    print()
    print(vce_table(spec))


if __name__ == "__main__":
    run(lambda: main(sys.argv[1:]), "datasheet")
