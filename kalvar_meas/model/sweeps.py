"""Long sweeps of the envelope model from the parameters that the model bench fitted.

Usage: python3 -m kalvar_meas.model.sweeps RUN_DIR PLOT_DIR CSV_DIR [--corners-only]

RUN_DIR holds one folder a corner from signoff sim of the model_corners bench.
"""

import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from kalvar_meas import MeasurementError
from kalvar_meas.model import decks, envelope
from kalvar_meas.post.common import run

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
LEVELS = (-7.0, 3.0)
TARGET_DBM = -1.0
STEPS_DB = np.round(np.arange(0.0, 1.61, 0.05), 3)
LAG_SCALES = np.round(2.0 ** np.arange(-2, 2.01, 0.25), 4)
LAGS = ("tau_attack", "tau_rise", "tau_fall", "tau_up", "tau_down")
COMPARE_DBM = (-4.0, 1.0)
ROW_DB = 6.0
SCAN_STEPS_DB = (0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4)
SCAN_PHASES_DEG = tuple(np.round(np.arange(-1.0, 6.01, 0.5), 2))
STEP_ROWS_DB = (0.346, 0.879)
VGA_STEP_MAX_DB = 0.7


def progress(text):
    print(f"sweeps: {text}", flush=True)


def load(folder):
    """Fitted parameters and the level sweep that the model bench left in a run folder."""
    path = os.path.join(folder, "parameters.json")
    if not os.path.isfile(path):
        raise MeasurementError(f"{path} is missing: run the model_corners bench first")
    with open(path) as handle:
        parameters = json.load(handle)
    curves = {}
    with open(os.path.join(folder, "sweep.csv")) as handle:
        rows = [line.strip().split(",") for line in handle.readlines()[1:] if line.strip()]
    for mode in envelope.MODES:
        part = np.array([[float(value) for value in row[1:]] for row in rows if row[0] == mode])
        if part.size == 0:
            raise MeasurementError(f"{folder}/sweep.csv has no {mode} rows")
        curves[mode] = (part[:, 0], part[:, 1], part[:, 2])
    return parameters, curves


def imd3_at(folder, osdi, parameters, dbm, modes=tuple(envelope.MODES)):
    """IMD3 in dBc of each mode with its tones set to dbm, by a short sweep and a search."""
    curves = envelope.sweep(folder, osdi, parameters, dbm - 3, dbm + 3, 0.5, name="near", modes=modes)
    found = envelope.search(folder, osdi, parameters, curves, dbm)
    return {mode: found[mode][1] for mode in modes}


def improvement_at(folder, osdi, parameters, dbm):
    """IMD3 improvement of the model with its tones set to dbm."""
    found = imd3_at(folder, osdi, parameters, dbm)
    return found["frozen"] - found["adaptive"]


def fitted_point(parameters):
    """Gain step and phase step between the bias states of a fitted chain."""
    return parameters["gain1_db"] - parameters["gain0_db"], parameters["phase1_deg"] - parameters["phase0_deg"]


def scan(base, osdi, parameters, variants, name):
    """Improvement at TARGET_DBM for each variant of the parameters, two runs at a time."""
    def one(index):
        folder = os.path.join(base, f"{name}_{index:02d}")
        os.makedirs(folder, exist_ok=True)
        try:
            return improvement_at(folder, osdi, {**parameters, **variants[index]}, TARGET_DBM)
        except MeasurementError as error:
            print(f"sweeps: {name} point {index} ({variants[index]}) not measured: {error}", flush=True)
            return float("nan")

    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(one, range(len(variants))))


def corner_scan(base, osdi, parameters, corner):
    """Improvement at TARGET_DBM over SCAN_STEPS_DB and SCAN_PHASES_DEG, and at the fitted step and lead.

    The frozen mode never leaves the default state, so it is run once and each point
    runs the adaptive mode alone. Returns the grid (a row a phase step) and the fitted point.
    """
    folder = os.path.join(base, f"scan_{corner}_frozen")
    os.makedirs(folder, exist_ok=True)
    frozen = imd3_at(folder, osdi, parameters, TARGET_DBM, ("frozen",))["frozen"]
    points = [(step, phase) for phase in SCAN_PHASES_DEG for step in SCAN_STEPS_DB]
    points.append(fitted_point(parameters))

    def one(index):
        step, phase = points[index]
        folder = os.path.join(base, f"scan_{corner}_{index:02d}")
        os.makedirs(folder, exist_ok=True)
        variant = {**parameters, "gain1_db": parameters["gain0_db"] + step, "phase1_deg": parameters["phase0_deg"] + phase}
        try:
            return frozen - imd3_at(folder, osdi, variant, TARGET_DBM, ("adaptive",))["adaptive"]
        except MeasurementError as error:
            print(f"sweeps: {corner} point {step:g} dB, {phase:g} deg not measured: {error}", flush=True)
            return float("nan")

    with ThreadPoolExecutor(max_workers=int(os.environ.get("KALVAR_MODEL_JOBS", "2"))) as pool:
        values = list(pool.map(one, range(len(points))))
    grid = np.array(values[:-1]).reshape(len(SCAN_PHASES_DEG), len(SCAN_STEPS_DB))
    return grid, values[-1]


def best_point(steps, phases, grid):
    """Gain step, phase step and improvement of the best point of a scan grid, a row a phase step."""
    grid = np.asarray(grid, dtype=float)
    if grid.shape != (len(phases), len(steps)):
        raise MeasurementError(f"a scan grid of {grid.shape} does not match {len(phases)} phases by {len(steps)} steps")
    if not np.any(np.isfinite(grid)):
        raise MeasurementError("the scan grid holds no measured point")
    row, column = np.unravel_index(np.nanargmax(grid), grid.shape)
    return float(steps[column]), float(phases[row]), float(grid[row, column])


def band(values, improvements, floor):
    """Edges where the improvement crosses floor, linear between points, and whether it holds between them."""
    values = np.asarray(values, dtype=float)
    margin = np.nan_to_num(np.asarray(improvements, dtype=float), nan=-np.inf) - floor
    held = margin >= 0
    if not np.any(held):
        return None
    inside = np.nonzero(held)[0]
    first, last = inside[0], inside[-1]
    low, high = values[first], values[last]
    if first > 0 and np.isfinite(margin[first - 1]):
        low = values[first - 1] + (values[first] - values[first - 1]) * -margin[first - 1] / (margin[first] - margin[first - 1])
    if last < values.size - 1 and np.isfinite(margin[last + 1]):
        high = values[last] + (values[last + 1] - values[last]) * margin[last] / (margin[last] - margin[last + 1])
    return float(low), float(high), bool(np.all(held[first:last + 1]))


def plot_levels(runs, out):
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    for number, (corner, (_, curves)) in enumerate(runs.items()):
        for mode, style in (("adaptive", "-"), ("frozen", "--")):
            _, tone, imd3 = curves[mode]
            shown = (tone >= LEVELS[0] - 0.25) & (tone <= LEVELS[1] + 0.25)
            axis.plot(tone[shown], imd3[shown], style, color=f"C{number}", label=f"{corner}, {mode}")
    axis.set_xlabel("output tone level (dBm)")
    axis.set_ylabel("IMD3, worse sideband (dBc)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    axis.set_title("Envelope model, tones 100 MHz apart", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "model_levels.png"))
    plt.close(figure)


def plot_corner_bands(scans, out):
    figure, axis = plt.subplots(figsize=(5, 3.6), dpi=100)
    for number, (corner, (grid, fitted)) in enumerate(scans.items()):
        color = f"C{number}"
        if np.nanmax(grid) >= ROW_DB:
            axis.contourf(SCAN_STEPS_DB, SCAN_PHASES_DEG, np.nan_to_num(grid, nan=-99), levels=[ROW_DB, 99],
                          colors=[color], alpha=0.15)
            axis.contour(SCAN_STEPS_DB, SCAN_PHASES_DEG, np.nan_to_num(grid, nan=-99), levels=[ROW_DB],
                         colors=[color], linewidths=1.2)
        step, phase, value = best_point(SCAN_STEPS_DB, SCAN_PHASES_DEG, grid)
        axis.plot(step, phase, "*", color=color, markersize=8)
        axis.plot(*fitted[:2], "o", color=color, markersize=5,
                  label=f"{corner}: fitted {fitted[2]:.1f} dB, best {value:.1f} dB")
    for limit in STEP_ROWS_DB:
        axis.axvline(limit, color="grey", linestyle=":", linewidth=0.9)
    axis.axvline(VGA_STEP_MAX_DB, color="grey", linestyle="-.", linewidth=0.9)
    axis.set_xlabel("gain step (dB), dotted: gain_step row, dash-dot: the VGA's own row", fontsize=8)
    axis.set_ylabel("phase step, lead (deg)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=6, loc="upper left")
    axis.set_title(f"Envelope model, {ROW_DB:g} dB of IMD3 improvement at {TARGET_DBM:g} dBm tones", fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "model_corner_scan.png"))
    plt.close(figure)


def plot_scan(x, improvement, marks, xlabel, title, path):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(x, improvement, "o-", markersize=3)
    axis.axhline(ROW_DB, color="grey", linestyle=":", label=f"{ROW_DB:g} dB")
    for (value, label), color in zip(marks, ("tab:red", "tab:grey")):
        axis.axvline(value, color=color, linestyle="--", linewidth=0.8, label=label)
    axis.set_xlabel(xlabel)
    axis.set_ylabel("IMD3 improvement (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def run_corner_scan(runs, osdi, work, plots, tables):
    """Scan every corner, write its table and plot, and print each corner's best point and band."""
    scans = {}
    for corner, (parameters, _) in runs.items():
        count = len(SCAN_STEPS_DB) * len(SCAN_PHASES_DEG) + 1
        progress(f"{corner}: corner scan of {count} points at {TARGET_DBM:g} dBm tones")
        grid, fitted_value = corner_scan(work, osdi, parameters, corner)
        fitted = (*fitted_point(parameters), fitted_value)
        scans[corner] = (grid, fitted)
        step, phase, value = best_point(SCAN_STEPS_DB, SCAN_PHASES_DEG, grid)
        print(f"scan_{corner}_fitted: step {fitted[0]:.3f} dB, lead {fitted[1]:.2f} deg, improvement {fitted[2]:.2f} dB")
        print(f"scan_{corner}_best: step {step:g} dB, lead {phase:g} deg, improvement {value:.2f} dB")
        for phase, row in zip(SCAN_PHASES_DEG, grid):
            found = band(SCAN_STEPS_DB, row, ROW_DB)
            held = "none" if found is None else f"{found[0]:.2f} to {found[1]:.2f} dB" + ("" if found[2] else ", gaps")
            print(f"scan_{corner}_band at {phase:g} deg: {held}")
    plot_corner_bands(scans, plots)

    with open(os.path.join(tables, "model_corner_scan.csv"), "w") as handle:
        handle.write("corner,gain_step_db,phase_step_deg,improvement_db\n")
        for corner, (grid, fitted) in scans.items():
            for phase, row in zip(SCAN_PHASES_DEG, grid):
                for step, value in zip(SCAN_STEPS_DB, row):
                    handle.write(f"{corner},{step:.4g},{phase:.4g},{value:.4g}\n")
            handle.write(f"{corner}_fitted,{fitted[0]:.4g},{fitted[1]:.4g},{fitted[2]:.4g}\n")


def main():
    corners_only = "--corners-only" in sys.argv[1:]
    arguments = [argument for argument in sys.argv[1:] if argument != "--corners-only"]
    if len(arguments) != 3:
        raise MeasurementError("usage: python3 -m kalvar_meas.model.sweeps RUN_DIR PLOT_DIR CSV_DIR [--corners-only]")
    runs_dir, plots, tables = arguments
    os.makedirs(plots, exist_ok=True)
    os.makedirs(tables, exist_ok=True)
    work = os.path.join(tables, "sweeps")
    osdi = decks.compile_model(work)
    rows = []
    runs = {corner: load(os.path.join(runs_dir, corner)) for corner in CORNERS}

    # gain step and phase step at every corner
    run_corner_scan(runs, osdi, work, plots, tables)
    if corners_only:
        return

    # levels at every corner, from the bench's own sweeps
    for corner, (_, curves) in runs.items():
        for level in np.arange(LEVELS[0], LEVELS[1] + 1e-9, 0.5):
            found = envelope.at_level(curves, level)
            rows += [("level", corner, level, mode, found[mode]) for mode in envelope.MODES]
            rows.append(("level", corner, level, "improvement", found["frozen"] - found["adaptive"]))
        progress(f"{corner}: levels {LEVELS[0]:g} to {LEVELS[1]:g} dBm")
    plot_levels(runs, plots)

    # gain step and loop lag at tt
    parameters = runs["tt"][0]
    fitted_step = fitted_point(parameters)[0]
    progress(f"tt: gain step 0 to {STEPS_DB[-1]:g} dB")
    steps = scan(work, osdi, parameters, [{"gain1_db": parameters["gain0_db"] + step} for step in STEPS_DB], "step")
    rows += [("gain_step", "tt", step, "improvement", value) for step, value in zip(STEPS_DB, steps)]
    plot_scan(STEPS_DB, steps, [(fitted_step, f"fitted {fitted_step:.2f} dB"), (2 * fitted_step, "doubled")],
              "gain step (dB)", f"Envelope model at tt, tones at {TARGET_DBM:g} dBm",
              os.path.join(plots, "model_gain_step.png"))

    lag = parameters["tau_rise"] * np.log(2) + parameters["tau_up"] * np.log(10)
    progress(f"tt: loop lag {LAG_SCALES[0] * lag * 1e9:.2g} to {LAG_SCALES[-1] * lag * 1e9:.2g} ns")
    lags = scan(work, osdi, parameters, [{name: parameters[name] * scale for name in LAGS} for scale in LAG_SCALES],
                "lag")
    rows += [("loop_lag_ns", "tt", scale * lag * 1e9, "improvement", value) for scale, value in zip(LAG_SCALES, lags)]
    plot_scan(LAG_SCALES * lag * 1e9, lags, [(lag * 1e9, f"fitted {lag * 1e9:.2f} ns")],
              "loop lag, comparator delay and mirror to 90% (ns)", f"Envelope model at tt, tones at {TARGET_DBM:g} dBm",
              os.path.join(plots, "model_loop_lag.png"))

    # points to set against the transistor two-tone run
    for level in COMPARE_DBM:
        folder = os.path.join(work, f"compare_{level:+.0f}")
        os.makedirs(folder, exist_ok=True)
        value = improvement_at(folder, osdi, parameters, level)
        rows.append(("compare", "tt", level, "improvement", value))
        print(f"model_improvement_{level:+.0f}dbm_db = {value:.4g}", flush=True)

    with open(os.path.join(tables, "model_sweeps.csv"), "w") as handle:
        handle.write("sweep,corner,x,mode,value\n")
        for sweep, corner, x, mode, value in rows:
            handle.write(f"{sweep},{corner},{x:.4g},{mode},{value:.4g}\n")

    found = band(STEPS_DB, steps, ROW_DB)
    if found is None:
        print(f"sweeps: no gain step holds {ROW_DB:g} dB of improvement at {TARGET_DBM:g} dBm")
    else:
        print(f"sweeps: improvement of at least {ROW_DB:g} dB for gain steps {found[0]:.3f} to {found[1]:.3f} dB"
              + ("" if found[2] else ", with gaps inside"))
    print(f"sweeps: fitted gain step {fitted_step:.3f} dB, doubled {2 * fitted_step:.3f} dB")


if __name__ == "__main__":
    run(main, "sweeps")
