"""Datasheet plots from the typical-corner runs of make tt, and IMD3 against level at every corner.

Usage: python3 -m kalvar_meas.plots BUILD_DIR OUT_DIR
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from kalvar_meas import MeasurementError
from kalvar_meas.datasheet import CORNERS, figures
from kalvar_meas.model.sweeps import load
from kalvar_meas.post.common import run
from kalvar_meas.rf import cycle_amplitude, dbm_from_peak
from kalvar_meas.waves import column, read_table

CARRIER = 28e9


def run_folder(build, bench):
    folder = os.path.join(build, f"kalvar.sim.{bench}", "spec", bench, "tt")
    if not os.path.isdir(folder):
        raise MeasurementError(f"{folder} is missing: run make tt and make compression first")
    return folder


def sparameters(build, out):
    """S21, S11 and S22 against frequency in both bias states."""
    folder = run_folder(build, "sparam")
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for state, style in (("default", "-"), ("maximum", "--")):
        frequency, columns = read_table(os.path.join(folder, f"sp_{state}.txt"))
        for name, label in (("s_2_1", "S21"), ("s_1_1", "S11"), ("s_2_2", "S22")):
            axis.plot(frequency / 1e9, 20 * np.log10(np.abs(column(columns, name))), style,
                      label=f"{label}, {state} bias")
    axis.set_xscale("log")
    axis.set_xlim(1, 110)
    axis.set_ylim(-40, 45)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    axis.set_title("S-parameters, typical corner, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "sparameters.png"))
    plt.close(figure)


def compression(build, out):
    """Output power and gain against available input power, adaptive and frozen bias."""
    folder = run_folder(build, "compression")
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    gain_axis = axis.twinx()
    for index, label in ((1, "adaptive"), (0, "frozen")):
        time, columns = read_table(os.path.join(folder, f"compression_{index}.txt"))
        centres, source = cycle_amplitude(time, column(columns, "v(src)"), CARRIER, 2.2e-9, time[-1])
        _, output = cycle_amplitude(time, column(columns, "v(rf_out)"), CARRIER, 2.2e-9, time[-1])
        input_dbm, output_dbm = dbm_from_peak(source / 2), dbm_from_peak(output)
        axis.plot(input_dbm, output_dbm, label=f"output, {label}")
        gain_axis.plot(input_dbm, output_dbm - input_dbm, ":", label=f"gain, {label}")
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("output power (dBm)")
    gain_axis.set_ylabel("gain (dB)")
    axis.grid(True, alpha=0.3)
    lines = axis.get_legend_handles_labels()[0] + gain_axis.get_legend_handles_labels()[0]
    axis.legend(lines, [line.get_label() for line in lines], fontsize=7, loc="lower right")
    axis.set_title("28 GHz compression, typical corner, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "compression.png"))
    plt.close(figure)


def spectrum(build, out):
    """Output spectrum of the two-tone window, adaptive and frozen bias."""
    folder = run_folder(build, "twotone")
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for index, label in ((0, "frozen"), (1, "adaptive")):
        time, columns = read_table(os.path.join(folder, f"twotone_{index}.txt"))
        step = 0.5e-12
        grid = np.arange(5e-9, 15e-9, step)
        samples = np.interp(grid, time, column(columns, "v(rf_out)"))
        lines = 2 * np.abs(np.fft.rfft(samples)) / samples.size
        frequency = np.fft.rfftfreq(samples.size, step)
        band = (frequency > 27.45e9) & (frequency < 28.65e9)
        power = 10 * np.log10(np.maximum(lines[band], 1e-9) ** 2 / (2 * 50) / 1e-3)
        axis.stem(frequency[band] / 1e9, power, linefmt="C0-" if index else "C1-", markerfmt="C0o" if index else "C1s",
                  basefmt=" ", bottom=-90, label=label)
    axis.set_ylim(-90, 5)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("output power (dBm)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("Two tones of -1 dBm at rf_out, typical corner, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "twotone.png"))
    plt.close(figure)


def transistor_points(folders, mode):
    """Mean tone level and IMD3 of one mode from each two-tone run folder."""
    tones, imd3 = [], []
    for folder in folders:
        found = figures(folder)
        try:
            tones.append(0.5 * (found[f"tone_low_{mode}_dbm"] + found[f"tone_high_{mode}_dbm"]))
            imd3.append(found[f"imd3_{mode}_dbc"])
        except KeyError as error:
            raise MeasurementError(f"{folder} printed no {error.args[0]}") from None
    return tones, imd3


def imd3_levels(build, out):
    """IMD3 against output tone level at every corner, the model's curves and the transistor points."""
    levels = os.path.join(build, "kalvar.sim.twotone_level", "spec", "twotone_level")
    if not os.path.isdir(levels):
        raise MeasurementError(f"{levels} is missing: run make imd3-levels first")

    figure, axes = plt.subplots(2, 2, figsize=(7, 5.2), dpi=100, sharex=True, sharey=True)
    for axis, corner in zip(axes.flat, CORNERS):
        _, curves = load(os.path.join(build, "kalvar.sim.model_corners", "spec", "model_corners", corner))
        points = [os.path.join(build, "kalvar.sim.twotone", "spec", "twotone", corner)]
        if not os.path.isdir(points[0]):
            raise MeasurementError(f"{points[0]} is missing: run the twotone bench at {corner} first")
        if corner == "tt":
            points += [os.path.join(levels, name) for name in sorted(os.listdir(levels))]
        for mode, colour in (("adaptive", "C0"), ("frozen", "C1")):
            _, tone, imd3 = curves[mode]
            axis.plot(tone, imd3, colour, label=f"model, {mode}")
            tones, imd3 = transistor_points(points, mode)
            axis.plot(tones, imd3, colour + ("o" if mode == "adaptive" else "s"), label=f"transistors, {mode}")
        axis.set_title(corner, fontsize=9)
        axis.grid(True, alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("output tone level (dBm)")
    for axis in axes[:, 0]:
        axis.set_ylabel("IMD3, worse sideband (dBc)")
    axes[0, 0].legend(fontsize=6)
    figure.suptitle("IMD3 against tone level, tones 100 MHz apart, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "imd3_levels.png"))
    plt.close(figure)


def main():
    if len(sys.argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        sys.exit(2)
    build, out = sys.argv[1:]
    os.makedirs(out, exist_ok=True)
    for plot in (sparameters, compression, spectrum, imd3_levels):
        print(f"plots: {plot.__name__}", flush=True)
        plot(build, out)


if __name__ == "__main__":
    run(main, "plots")
