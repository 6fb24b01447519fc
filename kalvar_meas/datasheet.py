"""Datasheet tables from the run folders of one signoff run.

Usage: python3 -m kalvar_meas.datasheet SPEC_DIR [MODEL_SWEEPS_CSV]
SPEC_DIR is the spec folder of a run, such as build/signoff/kalvar/spec, and MODEL_SWEEPS_CSV the
table that make sweeps writes (build/model/model_sweeps.csv).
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
    ("sparam", "phase_step_deg", "Phase step to maximum bias (deg)", "{:+.2f}"),
    ("sparam", "s11_default_db", "S11, default bias (dB)", "{:.1f}"),
    ("sparam", "s22_default_db", "S22, default bias (dB)", "{:.1f}"),
    ("sparam", "k_min", "Least Rollett k, 0.1 to 110 GHz", "{:.2f}"),
    ("p1db", "op1db_dbm", "Output P1dB, adaptive bias (dBm)", "{:.2f}"),
    ("p1db", "pae_pct", "PAE at P1dB (%)", "{:.1f}"),
    ("twotone", "imd3_frozen_dbc", "IMD3 at -1 dBm tones, frozen bias (dBc)", "{:.1f}"),
    ("twotone", "imd3_adaptive_dbc", "IMD3 at -1 dBm tones, adaptive bias (dBc)", "{:.1f}"),
    ("twotone", "imd3_improvement_db", "IMD3 improvement at -1 dBm tones (dB)", "{:.2f}"),
    ("twotone", "loop_lag_ns", "Loop lag, 0 dBm crossing to 90% of the step (ns)", "{:.2f}"),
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


def level_sweeps(path):
    """The model's IMD3 improvement against tone level at each corner, from make sweeps' table."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path} is missing: run make sweeps first")
    curves = {}
    with open(path) as handle:
        header = handle.readline().strip()
        if header != "sweep,corner,x,mode,value":
            raise MeasurementError(f"{path}: unexpected header {header!r}")
        for line in handle:
            parts = line.strip().split(",")
            if len(parts) != 5:
                raise MeasurementError(f"{path}: unparsed line {line.strip()!r}")
            sweep, corner, x, mode, value = parts
            if sweep == "level" and mode == "improvement":
                try:
                    curves.setdefault(corner, []).append((float(x), float(value)))
                except ValueError:
                    raise MeasurementError(f"{path}: unparsed line {line.strip()!r}") from None
    return {corner: sorted(points) for corner, points in curves.items()}


def adaptive_span(points):
    """Tone levels, linear between points, over which the adaptive IMD3 lies below the frozen.

    Returns the lowest and highest such level of the widest span, or None where there is none.
    """
    levels = [level for level, _ in points]
    margin = [value for _, value in points]
    spans, start = [], None
    for index, value in enumerate(margin):
        if value > 0 and start is None:
            start = levels[index]
            if index > 0:
                start = levels[index - 1] + (levels[index] - levels[index - 1]) * -margin[index - 1] / (value - margin[index - 1])
        if value <= 0 and start is not None:
            stop = levels[index - 1] + (levels[index] - levels[index - 1]) * margin[index - 1] / (margin[index - 1] - value)
            spans.append((start, stop))
            start = None
    if start is not None:
        spans.append((start, levels[-1]))
    if not spans:
        return None
    return max(spans, key=lambda span: span[1] - span[0])


def adapt_table(path):
    """Tone levels at which adapt_en should be high, a row a corner."""
    curves = level_sweeps(path)
    lines = ["| Corner | Adaptive IMD3 below frozen, tone level (dBm) | Largest improvement (dB) |", "|---|---|---|"]
    for corner in CORNERS:
        if corner not in curves:
            raise MeasurementError(f"{path} has no level sweep at {corner}")
        span = adaptive_span(curves[corner])
        best = max(curves[corner], key=lambda point: point[1])
        where = "none" if span is None else f"{span[0]:+.1f} to {span[1]:+.1f}"
        lines.append(f"| {corner} | {where} | {best[1]:.1f} at {best[0]:+.1f} dBm |")
    return "\n".join(lines)


def main(argv):
    if len(argv) not in (1, 2):
        raise MeasurementError("usage: python3 -m kalvar_meas.datasheet SPEC_DIR [MODEL_SWEEPS_CSV]")
    spec = argv[0]
    if not os.path.isdir(spec):
        raise MeasurementError(f"{spec} is missing")
    print(corner_table(spec))
    print()
    print(vce_table(spec))
    if len(argv) == 2:
        print()
        print(adapt_table(argv[1]))


if __name__ == "__main__":
    run(lambda: main(sys.argv[1:]), "datasheet")
