import os
import sys

import pytest

from conftest import CASES

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
from reduce_extracted import reduce, value  # noqa: E402

SOURCE = os.path.join(CASES, "extracted_fingers.spice")


def lines():
    with open(SOURCE) as handle:
        return handle.readlines()


def mos(reduced):
    return [line.split() for line in reduced if line.split() and line.split()[0].startswith("X")]


def grounded(reduced):
    found = {}
    for line in reduced:
        fields = line.split()
        if fields and fields[0].startswith("Cground"):
            found[fields[1]] = value(fields[3])
    return found


def test_parallel_fingers_merge_with_their_areas():
    reduced, fingers, count = reduce(lines(), 0.5e-15)
    assert (fingers, count) == (4, 3)
    merged = [fields for fields in mos(reduced) if "l=0.25u" in fields]
    assert len(merged) == 1
    params = dict(item.split("=", 1) for item in merged[0][6:])
    assert value(params["w"]) == pytest.approx(20e-6)
    assert params["ng"] == "2"
    # the second finger runs the other way, so its drain area adds to the source side
    assert value(params["ad"]) == pytest.approx(3.8e-12)
    assert value(params["as"]) == pytest.approx(3.1e-12)


def test_other_length_or_type_stays_apart():
    reduced, _, _ = reduce(lines(), 0.5e-15)
    names = {fields[5] + " " + [p for p in fields if p.startswith("l=")][0] for fields in mos(reduced)}
    assert names == {"sg13_lv_nmos l=0.25u", "sg13_lv_pmos l=0.13u", "sg13_lv_nmos l=1u"}


def test_small_couplings_move_to_ground_and_keep_the_total():
    reduced, _, _ = reduce(lines(), 0.5e-15)
    ground = grounded(reduced)
    assert ground["in"] == pytest.approx(2.3e-15)
    assert ground["out"] == pytest.approx(1.3e-15)
    kept = [line for line in reduced if line.startswith("C2 ")]
    assert kept, "a coupling above the threshold must stay"


def test_threshold_zero_keeps_every_coupling():
    reduced, _, _ = reduce(lines(), 0.0)
    assert any(line.startswith("C0 ") for line in reduced)
    assert grounded(reduced)["in"] == pytest.approx(2e-15)


def test_garbled_value_fails():
    broken = [line.replace("w=10u", "w=ten") for line in lines()]
    with pytest.raises(ValueError):
        reduce(broken, 0.5e-15)


def test_netlist_without_mos_fails():
    plain = [line for line in lines() if not line.startswith("X")]
    with pytest.raises(ValueError, match="MOS"):
        reduce(plain, 0.5e-15)
