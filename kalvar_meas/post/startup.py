"""Start-up: supply ramp to bias currents within 5% of final."""

import numpy as np

from kalvar_meas import MeasurementError
from kalvar_meas.post.common import run, table
from kalvar_meas.timing import settle_time
from kalvar_meas.waves import column, report

CASES = {
    "fast": ("startup_fast.txt", 100e-9),
    "release": ("startup_release.txt", 200e-9),
    "slow": ("startup_slow.txt", 1e-3),
}


def settle_after(name, start):
    """Time from start until both supply currents stay within 5% of their final values."""
    time, columns = table(name)
    latest = start
    for supply in ("i(vcc)", "i(vdd)"):
        current = -column(columns, supply)
        final = np.mean(current[time >= time[-1] - 100e-9])
        if final <= 0:
            raise MeasurementError(f"{name}: {supply} ends at {final:.3g} A, so the bias never started")
        settled = settle_time(time, current, final, 0.05 * final, start)
        if settled is None:
            raise MeasurementError(f"{name}: {supply} still moving at the end of the run")
        latest = max(latest, settled)
    return (latest - start) * 1e9


def main():
    found = {case: settle_after(name, start) for case, (name, start) in CASES.items()}
    report("settle_fast_ramp_ns", found["fast"])
    report("settle_slow_ramp_ns", found["slow"])
    report("settle_pd_release_ns", found["release"])
    report("settle_ns", max(found["fast"], found["slow"]))


if __name__ == "__main__":
    run(main, "startup")
