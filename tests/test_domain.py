import os
import shutil

import pytest

from conftest import CASES, figures
from kalvar_meas import MeasurementError
from kalvar_meas.post import domain

NODES = ["vdd", "xdut.cmp", "xdut.v_det", "xdut.pa_col", "xdut.xpa.top", "xdut.xpa.mid"]


def write_raw(path, levels):
    lines = ["Title: kalvar domain case", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(NODES)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(NODES)]
    lines.append("Values:")
    lines.append(f" 0\t{levels[NODES[0]]:.6e}")
    lines += [f"\t{levels[name]:.6e}" for name in NODES[1:]]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def listed(run_folder):
    shutil.copy(os.path.join(CASES, "expanded_listing.txt"), run_folder / "expanded.txt")
    return run_folder


def levels(cmp=1.0, pa_col=1.5, top=1.45, mid=0.55):
    return {"vdd": 1.2, "xdut.cmp": cmp, "xdut.v_det": 0.6, "xdut.pa_col": pa_col,
            "xdut.xpa.top": top, "xdut.xpa.mid": mid}


@pytest.mark.parametrize("order", ["operating first", "power-down first"])
def test_worst_of_both_states(listed, capsys, order):
    high = levels(cmp=1.25, pa_col=1.5, top=1.45, mid=0.3)
    low = levels(cmp=1.1, pa_col=1.5, top=0.2, mid=0.0)
    first, second = (high, low) if order == "operating first" else (low, high)
    write_raw(listed / "operating.raw", first)
    write_raw(listed / "powerdown.raw", second)
    domain.main()
    found = figures(capsys.readouterr().out)
    assert found["mos_above_vdd_mv"] == pytest.approx(50, abs=0.01)
    assert found["hbt_vce_max_v"] == pytest.approx(1.5, abs=1e-4)
    assert found["hbt_vcb_max_v"] == pytest.approx(1.3, abs=1e-4)


def test_terminals_at_or_below_vdd_give_zero(listed, capsys):
    write_raw(listed / "operating.raw", levels(cmp=0.9))
    write_raw(listed / "powerdown.raw", levels(cmp=0.0))
    domain.main()
    found = figures(capsys.readouterr().out)
    assert found["mos_above_vdd_mv"] == 0
    assert found["mos_above_vdd_operating_mv"] == 0


def test_forward_collector_base_is_not_reverse(listed, capsys):
    saturated = levels(pa_col=0.4, top=0.9, mid=0.3)
    write_raw(listed / "operating.raw", saturated)
    write_raw(listed / "powerdown.raw", saturated)
    domain.main()
    found = figures(capsys.readouterr().out)
    assert found["hbt_vbc_max_operating_v"] == pytest.approx(0.5, abs=1e-4)
    assert found["hbt_vcb_max_v"] == pytest.approx(-0.5, abs=1e-4)


def test_missing_powerdown_state_fails(listed):
    write_raw(listed / "operating.raw", levels())
    with pytest.raises(MeasurementError, match="powerdown.raw"):
        domain.main()
