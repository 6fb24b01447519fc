import pytest

from kalvar_meas import MeasurementError
from kalvar_meas.model import decks, static


def test_a_template_value_left_out_fails():
    with pytest.raises(MeasurementError):
        decks.fill("static.sp", {"header": "h", "netlist": "n"})


def test_the_select_codes_walk_all_sixteen_taps():
    text = static.taps_values("h", "n", 1.2)["codes"]
    assert text.count("\nop\n") + text.startswith("op\n") == 16
    assert "alter vsel3 dc = 1.2" in text
    assert 'echo "tap_15 = $&tap"' in text


def test_a_failing_deck_raises(tmp_path):
    with pytest.raises(MeasurementError):
        decks.run(str(tmp_path), "broken", "broken deck\nr1 a 0 1k\nxmissing a b nothere\n.tran 1n 10n\n.end\n", kit=False)


def test_a_deck_that_runs_returns_its_log(tmp_path):
    log = decks.run(str(tmp_path), "divider", "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\n"
                    "print v(b)\n.endc\n.end\n", kit=False)
    assert "v(b) = 5.000000e-01" in log
