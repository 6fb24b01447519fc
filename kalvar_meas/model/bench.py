"""Model bench: block runs at the corner, the fit, and the model's two-tone figures."""

import json
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from kalvar_meas import MeasurementError
from kalvar_meas.model import chain, decks, envelope, fit, static
from kalvar_meas.post.common import run, supply
from kalvar_meas.waves import report

TARGET_DBM = -1.0
BEST_RANGE = (-7.0, 3.0)
SWEEP = (-10.0, 8.0, 0.25)


def progress(text):
    print(f"model: {text}", flush=True)


def signoff_files():
    """The header and netlist that signoff wrote for this corner."""
    found = []
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(key)
        if not path or not os.path.isfile(path):
            raise MeasurementError(f"{key} does not name a file ({path!r})")
        found.append(path)
    return found


def parallel(*jobs):
    """Run the block runs two at a time (KALVAR_MODEL_JOBS=1 runs them in turn) and return their results."""
    with ThreadPoolExecutor(max_workers=int(os.environ.get("KALVAR_MODEL_JOBS", "2"))) as pool:
        futures = [pool.submit(*job) for job in jobs]
        return [future.result() for future in futures]


def ac_figures(log, state):
    """Small-signal gain, phase and group delay that chain.sp printed."""
    figures = {}
    for line in log.splitlines():
        for name in ("gain_db", "phase_deg", "group_delay"):
            if line.startswith(f"{name} = "):
                figures[name] = float(line.split("=")[1])
    if len(figures) != 3:
        raise MeasurementError(f"chain.sp at {state} bias printed no AC figures")
    return figures


def fit_all(folder, header, netlist, vdd):
    """Run the blocks and return the model's parameters and a few fit errors."""
    progress("test taps and the comparator ramps (no RF)")
    taps_log, static_table = parallel(
        (static.run_taps, os.path.join(folder, "taps"), header, netlist, vdd),
        (static.run_static, os.path.join(folder, "static"), header, netlist))
    progress("RF chain at default and maximum bias, 28 GHz")
    runs = parallel(*[(chain.run, os.path.join(folder, f"chain_{state}"), header, netlist, state)
                      for state in chain.STATES])

    parameters = {"vdd": vdd}
    parameters.update({f"tap{index}": value for index, value in enumerate(fit.fit_taps(taps_log))})
    trip, release = fit.fit_thresholds(static_table, vdd)
    parameters["v_rise"], parameters["v_fall"] = trip, release
    parameters["tau_rise"], parameters["tau_fall"] = fit.fit_comparator_delay(static_table, vdd, trip, release)
    parameters["tau_up"], parameters["tau_down"] = fit.fit_mirror(static_table, vdd)

    errors = {}
    for index, (state, (log, table)) in enumerate(zip(chain.STATES, runs)):
        figures = ac_figures(log, state)
        _, _, ramp_end = chain.envelope(state)
        fitted, (errors[f"chain_{state}_db"], errors[f"chain_{state}_deg"]), _, _ = fit.fit_chain(
            table, figures["gain_db"], figures["phase_deg"], figures["group_delay"], chain.SETTLE + 0.1e-9, ramp_end)
        parameters.update({fit.CHAIN_NAMES[name].format(index): value for name, value in fitted.items()})
    detector, errors["detector_mv"] = fit.fit_detector([table for _, table in runs], chain.SETTLE + 0.1e-9)
    parameters.update(detector)
    return parameters, errors


def figures(folder, parameters):
    """The model's IMD3 figures from its own runs."""
    osdi = decks.compile_model(folder)
    progress("envelope model over the output tone level, both modes")
    curves = envelope.sweep(folder, osdi, parameters, *SWEEP)
    levels = np.arange(BEST_RANGE[0], BEST_RANGE[1] + 1e-9, 0.1)
    improvement = []
    for level in levels:
        found = envelope.at_level(curves, level)
        improvement.append(found["frozen"] - found["adaptive"])
    best = int(np.argmax(improvement))
    progress(f"envelope model at {TARGET_DBM} dBm a tone")
    found = envelope.search(folder, osdi, parameters, curves, TARGET_DBM)
    return found, curves, improvement[best], levels[best]


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    header, netlist = signoff_files()
    vdd = supply("vdd")
    parameters, errors = fit_all(folder, header, netlist, vdd)
    with open(os.path.join(folder, "parameters.json"), "w") as handle:
        json.dump(parameters, handle, indent=1, sort_keys=True)

    found, curves, best, best_level = figures(folder, parameters)
    with open(os.path.join(folder, "sweep.csv"), "w") as handle:
        handle.write("mode,input_peak_v,tone_dbm,imd3_dbc\n")
        for mode, (peaks, tone, imd3) in curves.items():
            for row in zip(peaks, tone, imd3):
                handle.write(f"{mode},{row[0]:.6g},{row[1]:.4f},{row[2]:.3f}\n")

    report("gain_default_db", parameters["gain0_db"])
    report("gain_step_db", parameters["gain1_db"] - parameters["gain0_db"])
    report("phase_step_deg", parameters["phase1_deg"] - parameters["phase0_deg"])
    report("trip_mv", parameters["v_rise"] * 1e3)
    report("release_mv", parameters["v_fall"] * 1e3)
    report("comp_delay_rise_ns", parameters["tau_rise"] * np.log(2) * 1e9)
    report("comp_delay_fall_ns", parameters["tau_fall"] * np.log(2) * 1e9)
    report("mirror_rise_ns", parameters["tau_up"] * np.log(10) * 1e9)
    report("mirror_fall_ns", parameters["tau_down"] * np.log(10) * 1e9)
    report("det_attack_ns", parameters["tau_attack"] * 1e9)
    report("det_decay_mv_per_ns", parameters["decay_slew"] * 1e-6)
    for name, value in errors.items():
        report(f"fit_error_{name}", value)
    for mode in envelope.MODES:
        report(f"tone_{mode}_dbm", found[mode][0])
        report(f"imd3_{mode}_dbc", found[mode][1])
    report("imd3_improvement_db", found["frozen"][1] - found["adaptive"][1])
    report("imd3_improvement_best_db", best)
    report("imd3_best_tone_dbm", best_level)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    report("cpu_min", (usage.ru_utime + usage.ru_stime) / 60)


if __name__ == "__main__":
    run(main, "model")
