#!/usr/bin/env python3
# Sequencer place and route

import json
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "kalvar_seq"
THREADS = 2
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
CORNERS = ("slow", "fast")
DERATES = ("set_timing_derate -early 0.95", "set_timing_derate -late 1.05")


class FlowError(Exception):
    pass


def work_folder():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if signoff_dir:
        return Path(signoff_dir) / "seqflow"
    return ROOT / "build" / "seqflow"


def run_stages(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({flow_home}) holds no ORFS Makefile")

    # start from an empty folder, so that no old report can be read
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]
    for stage in STAGES:
        log = work / f"{stage}.log"
        started = time.monotonic()
        print(f"== {stage} (log in {log})", flush=True)
        with log.open("w") as out:
            result = subprocess.run(command + [stage], stdout=out, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            print("".join(log.read_text(errors="replace").splitlines(True)[-30:]), flush=True)
            raise FlowError(f"stage {stage} failed with exit code {result.returncode}")
        print(f"   {stage} took {time.monotonic() - started:.0f} s", flush=True)


def read_metric(path, key, count=False):
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}")
    value = metrics.get(key) if isinstance(metrics, dict) else None

    # Refuse a missing, infinite or sentinel value, since OpenSTA reports 1e30 for a
    # design with no timed path and the router writes -1 for a step it skipped.
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path.name} has no number for {key} (found {value!r})")
    if not math.isfinite(value) or abs(value) >= 1e20 or (count and value < 0):
        raise FlowError(f"{path.name} gives {key} = {value}, which is no result")
    return value


def check_setup(logs, results):
    report_log = (logs / "6_report.log").read_text(errors="replace")
    for corner in CORNERS:
        if f"read_liberty -corner {corner} " not in report_log:
            raise FlowError(f"the final report did not load the {corner} corner")
    final_sdc = (results / "6_final.sdc").read_text(errors="replace")
    for derate in DERATES:
        if derate not in final_sdc:
            raise FlowError(f"the final constraints lack '{derate}'")


def main():
    work = work_folder()
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    try:
        run_stages(work)
        check_setup(logs, results)

        # read the final timing at both corners and the router's counts
        final = logs / "6_report.json"
        route = logs / "5_2_route.json"
        figures = {
            "setup_slack_ns": read_metric(final, "finish__timing__setup__ws"),
            "hold_slack_ns": read_metric(final, "finish__timing__hold__ws"),
            "violations": read_metric(route, "detailedroute__route__drc_errors", count=True)
                          + read_metric(route, "detailedroute__antenna__violating__nets", count=True),
            "cells": read_metric(final, "finish__design__instance__count__stdcell", count=True),
        }
    except (FlowError, OSError) as error:
        print(f"seqflow failed: {error}", flush=True)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:g}")
    print(f"routed layout in {results / '6_final.gds'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
