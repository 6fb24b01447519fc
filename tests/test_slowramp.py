import numpy as np
import pytest

from conftest import figures
from kalvar_meas import MeasurementError
from kalvar_meas.post import slowramp


def write_table(path, time, columns):
    names = ["time"] + list(columns)
    np.savetxt(path, np.column_stack([time] + [columns[name] for name in columns]),
               header=" ".join(names), comments="", fmt="%.9e")


def ramp(chatter=False, top=0.130):
    """v_det from 80 mV up to top and back at 1 mV/ns, an ideal comparator with 6 mV of hysteresis."""
    time = np.arange(0, 2 * (top - 0.080) * 1e-6 + 10e-9, 50e-12)
    v_det = np.interp(time, [0, 5e-9, 5e-9 + (top - 0.080) * 1e-6, 5e-9 + 2 * (top - 0.080) * 1e-6, time[-1]],
                      [0.080, 0.080, top, 0.080, 0.080])
    v_trip = np.full_like(time, 0.100)
    v_rel = np.full_like(time, 0.094)
    state, cmp = False, np.zeros_like(time)
    for index, value in enumerate(v_det):
        state = value >= 0.100 if not state else value > 0.094
        cmp[index] = 1.2 if state else 0.0
    if chatter:
        falling = np.nonzero(np.diff(cmp) < 0)[0][0]
        cmp[falling + 10:falling + 20] = 1.2
    return time, {"v(xdut.cmp)": cmp, "v(xdut.v_det)": v_det, "v(xdut.v_trip)": v_trip, "v(xdut.v_rel)": v_rel}


def test_one_edge_each_way(run_folder, capsys):
    write_table(run_folder / "slowramp.txt", *ramp())
    slowramp.main()
    found = figures(capsys.readouterr().out)
    assert found["rise_edges"] == 1
    assert found["fall_edges"] == 1
    assert found["trip_overdrive_mv"] == pytest.approx(0.0, abs=0.1)
    assert found["release_overdrive_mv"] == pytest.approx(0.0, abs=0.1)


def test_release_chatter_counts_every_edge(run_folder, capsys):
    write_table(run_folder / "slowramp.txt", *ramp(chatter=True))
    slowramp.main()
    found = figures(capsys.readouterr().out)
    assert found["rise_edges"] == 2
    assert found["fall_edges"] == 2


def test_ramp_below_the_trip_fails(run_folder):
    write_table(run_folder / "slowramp.txt", *ramp(top=0.098))
    with pytest.raises(MeasurementError, match="never rises above the trip"):
        slowramp.main()


def test_missing_tap_column_fails(run_folder):
    time, columns = ramp()
    del columns["v(xdut.v_rel)"]
    write_table(run_folder / "slowramp.txt", time, columns)
    with pytest.raises(MeasurementError, match="no column"):
        slowramp.main()


def test_garbled_table_fails(run_folder):
    (run_folder / "slowramp.txt").write_text("time v(xdut.cmp)\n0 0\n1e-9 garbled\n")
    with pytest.raises(MeasurementError, match="unparsed"):
        slowramp.main()
