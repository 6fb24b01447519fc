import numpy as np
import pytest

from kalvar_meas import MeasurementError
from kalvar_meas.scan import (START_EDGE, WORD_BITS, decode, expected_taps, judge, main,
                              read_word, rules_pass)

NOMINAL = [1, 1, 1, 0, 0, 0, 1, 0, 1, 1, 0, 1, 1]


def bits_of(trip_found, trip, release_found, release, bias_ok, passed):
    taps = [int(bit) for bit in f"{trip:04b}{release:04b}"]
    return [1, trip_found] + taps[:4] + [release_found] + taps[4:] + [bias_ok, passed]


def waveforms(bits, start_edge=START_EDGE, period=20e-9, supply=1.2):
    """Clock, enable and scan_out with the word driven after its edges."""
    time = np.arange(0, 4.8e-6, 0.25e-9)
    enable_rise = 45e-9
    clock = np.where((time % period) < period / 2, 0.0, supply)
    enable = np.where(time > enable_rise, supply, 0.0)
    first = np.ceil((enable_rise - period / 2) / period) * period + period / 2
    scan = np.zeros_like(time)
    for index, bit in enumerate(bits):
        edge = first + (start_edge + index - 1) * period
        scan[(time > edge + 1e-9) & (time <= edge + period + 1e-9)] = supply * bit
    return time, clock, enable, scan


def test_nominal_word_decodes_and_passes():
    word = decode(NOMINAL)
    assert (word.trip_found, word.trip_tap, word.release_found, word.release_tap) == (1, 8, 1, 6)
    assert word.bias_ok == 1 and word.passed == 1
    assert judge(word) == []
    assert str(word) == "1 1 1000 1 0110 1 1"


def test_taps_are_not_swapped_or_reversed():
    word = decode(bits_of(1, 9, 1, 2, 1, 1))
    assert word.trip_tap == 9 and word.release_tap == 2
    swapped = decode(bits_of(1, 2, 1, 9, 1, 0))
    assert any("under 2" in line for line in judge(swapped))


def test_one_tap_of_hysteresis_fails():
    word = decode(bits_of(1, 8, 1, 7, 1, 0))
    assert rules_pass(word) == 0
    failures = judge(word)
    assert any("under 2" in line for line in failures)
    assert "pass bit clear" in failures


def test_window_edges():
    for trip, inside in ((3, False), (4, True), (11, True), (12, False)):
        word = decode(bits_of(1, trip, 1, trip - 2, 1, int(inside)))
        assert rules_pass(word) == int(inside)
        assert (judge(word) == []) == inside


def test_pass_bit_against_the_rules():
    word = decode(bits_of(1, 8, 0, 0, 1, 1))
    assert any("by the rules" in line for line in judge(word))
    word = decode(bits_of(1, 8, 1, 6, 0, 1))
    assert any("by the rules" in line for line in judge(word))


def test_expected_taps_from_thresholds():
    taps = 100e-3 + 12e-3 * (-3.75 + 0.5 * np.arange(16))
    trip, release = expected_taps(taps, 100e-3, 94e-3)
    assert trip == {8} and release == {6}
    word = decode(NOMINAL)
    assert judge(word, trip, release) == []
    assert judge(word, {9}, release) == ["trip tap 8, expected 9"]


def test_threshold_on_a_tap_allows_both():
    taps = 100e-3 + 12e-3 * (-3.75 + 0.5 * np.arange(16))
    trip, _ = expected_taps(taps, taps[8], taps[5] - 3e-3)
    assert trip == {8, 9}


def test_garbled_taps_fail():
    taps = 100e-3 + 12e-3 * (-3.75 + 0.5 * np.arange(16))
    with pytest.raises(MeasurementError):
        expected_taps(taps[::-1], 100e-3, 94e-3)
    with pytest.raises(MeasurementError):
        expected_taps(taps[:15], 100e-3, 94e-3)


def test_garbled_word_fails():
    with pytest.raises(MeasurementError):
        decode(NOMINAL[:-1])
    with pytest.raises(MeasurementError):
        decode(NOMINAL[:-1] + [2])


def test_word_read_at_its_count():
    bits = bits_of(1, 5, 1, 2, 1, 1)
    time, clock, enable, scan = waveforms(bits)
    found, early = read_word(time, clock, enable, scan, 1.2)
    assert found == bits and early == 0


def test_word_one_edge_late_is_misread():
    bits = bits_of(1, 5, 1, 2, 1, 1)
    time, clock, enable, scan = waveforms(bits, start_edge=START_EDGE + 1)
    found, early = read_word(time, clock, enable, scan, 1.2)
    assert found != bits and found[0] == 0


def test_word_one_edge_early_shows_before_the_start():
    bits = bits_of(1, 5, 1, 2, 1, 1)
    time, clock, enable, scan = waveforms(bits, start_edge=START_EDGE - 1)
    found, early = read_word(time, clock, enable, scan, 1.2)
    assert early == 1


def test_short_record_fails():
    time, clock, enable, scan = waveforms(NOMINAL)
    keep = time < 3e-6
    with pytest.raises(MeasurementError):
        read_word(time[keep], clock[keep], enable[keep], scan[keep], 1.2)
    with pytest.raises(MeasurementError):
        read_word(time, clock, np.zeros_like(time), scan, 1.2)


def test_command_line_reads_a_table(tmp_path, capsys):
    time, clock, enable, scan = waveforms(NOMINAL)
    path = tmp_path / "scan.txt"
    rows = np.column_stack([time, clock, enable, scan])
    np.savetxt(path, rows, header="time v(tclk) v(test_en) v(scan_out)", comments="")
    assert main([str(path)]) == 0
    output = capsys.readouterr().out
    assert "scan word 1 1 1000 1 0110 1 1" in output
    assert "failures = 0" in output
    assert len(NOMINAL) == WORD_BITS


def test_command_line_fails_on_a_missing_column(tmp_path):
    path = tmp_path / "scan.txt"
    np.savetxt(path, np.zeros((4, 3)), header="time v(tclk) v(test_en)", comments="")
    assert main([str(path)]) == 1
