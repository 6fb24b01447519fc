import os

import pytest

from conftest import CASES
from kalvar_meas import MeasurementError
from kalvar_meas.netlist import devices, node, voltages


def test_listing_separates_mos_hbt_and_resistors():
    found = devices(os.path.join(CASES, "expanded_listing.txt"))
    assert set(found["mos"]) == {"n.xdut.xcmp.xm1.nsg13_lv_nmos", "n.xdut.xcmp.xm2.nsg13_lv_pmos"}
    assert found["mos"]["n.xdut.xcmp.xm2.nsg13_lv_pmos"] == ["xdut.cmp", "xdut.v_det", "vdd", "vdd"]
    assert found["hbt"]["q.xdut.xpa.xq1.qnpn13g2"] == ["xdut.pa_col", "xdut.xpa.top", "xdut.xpa.mid"]


def test_raw_voltages_and_a_terminal_above_vdd():
    values = voltages(os.path.join(CASES, "operating_raw.txt"))
    assert node(values, "0") == 0.0
    assert node(values, "XDUT.CMP") == pytest.approx(1.25)
    highest = max(node(values, n) for n in ["xdut.cmp", "xdut.v_det", "vdd", "0"])
    assert highest - node(values, "vdd") == pytest.approx(0.05)
    assert "i(vdd)" not in values and "vdd" in values


def test_hbt_vce_sign():
    values = voltages(os.path.join(CASES, "operating_raw.txt"))
    vce = node(values, "xdut.pa_col") - node(values, "xdut.xpa.mid")
    assert vce == pytest.approx(0.95)


def test_truncated_raw_fails():
    with pytest.raises(MeasurementError, match="values"):
        voltages(os.path.join(CASES, "truncated_raw.txt"))


def test_unknown_node_fails():
    values = voltages(os.path.join(CASES, "operating_raw.txt"))
    with pytest.raises(MeasurementError, match="no voltage"):
        node(values, "xdut.nowhere")
