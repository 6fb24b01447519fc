"""Long sweeps of the envelope model from the parameters that the model bench fitted.

Usage: python3 -m kalvar_meas.model.sweeps RUN_DIR PLOT_DIR CSV_DIR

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


def improvement_at(folder, osdi, parameters, dbm):
    """IMD3 improvement of the model with its tones set to dbm, by a short sweep and a search."""
    curves = envelope.sweep(folder, osdi, parameters, dbm - 3, dbm + 3, 0.5, name="near")
    found = envelope.search(folder, osdi, parameters, curves, dbm)
    return found["frozen"][1] - found["adaptive"][1]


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


def main():
    if len(sys.argv) != 4:
        raise MeasurementError("usage: python3 -m kalvar_meas.model.sweeps RUN_DIR PLOT_DIR CSV_DIR")
    runs_dir, plots, tables = sys.argv[1:]
    os.makedirs(plots, exist_ok=True)
    os.makedirs(tables, exist_ok=True)
    work = os.path.join(tables, "sweeps")
    osdi = decks.compile_model(work)
    rows = []

    # levels at every corner, from the bench's own sweeps
    runs = {corner: load(os.path.join(runs_dir, corner)) for corner in CORNERS}
    for corner, (_, curves) in runs.items():
        for level in np.arange(LEVELS[0], LEVELS[1] + 1e-9, 0.5):
            found = envelope.at_level(curves, level)
            rows += [("level", corner, level, mode, found[mode]) for mode in envelope.MODES]
            rows.append(("level", corner, level, "improvement", found["frozen"] - found["adaptive"]))
        progress(f"{corner}: levels {LEVELS[0]:g} to {LEVELS[1]:g} dBm")
    plot_levels(runs, plots)

    # gain step and loop lag at tt
    parameters = runs["tt"][0]
    fitted_step = parameters["gain1_db"] - parameters["gain0_db"]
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
