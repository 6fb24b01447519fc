import numpy as np
import pytest

from kalvar_meas import MeasurementError
from kalvar_meas.post.testmode import main, word_errors
from tests.test_scan import NOMINAL, bits_of, waveforms


def write_table(folder, time, clock, enable, scan):
    rows = np.column_stack([time, clock, enable, scan])
    with open(folder / "testmode.txt", "w") as handle:
        handle.write("time v(tclk) v(test_en) v(scan_out)\n")
        np.savetxt(handle, rows)


def test_nominal_word_has_no_error():
    word, errors = word_errors(*waveforms(NOMINAL), 1.2)
    assert errors == []
    assert (word.trip_tap, word.release_tap, word.passed) == (8, 6, 1)


def test_word_one_edge_late_is_counted():
    word, errors = word_errors(*waveforms(NOMINAL, start_edge=197), 1.2)
    assert "start bit clear at its count" in errors
    assert "scan_out still high after the word" in errors


def test_word_one_edge_early_is_counted():
    word, errors = word_errors(*waveforms(NOMINAL, start_edge=195), 1.2)
    assert any("before the start bit" in line for line in errors)


def test_trip_below_the_window_and_short_hysteresis():
    word, errors = word_errors(*waveforms(bits_of(1, 3, 1, 2, 1, 0)), 1.2)
    assert any("outside 4 to 11" in line for line in errors)
    assert any("under 2" in line for line in errors)
    assert "pass bit clear" in errors


def test_post_prints_the_error_count(run_folder, capsys):
    write_table(run_folder, *waveforms(bits_of(1, 8, 1, 7, 1, 0)))
    main()
    output = capsys.readouterr().out
    assert "errors = 2" in output
    assert "trip_tap = 8" in output and "release_tap = 7" in output


def test_missing_enable_fails(run_folder):
    time, clock, enable, scan = waveforms(NOMINAL)
    write_table(run_folder, time, clock, np.zeros_like(enable), scan)
    with pytest.raises(MeasurementError):
        main()


def test_truncated_run_fails(run_folder):
    time, clock, enable, scan = waveforms(NOMINAL)
    keep = time < 3.5e-6
    write_table(run_folder, time[keep], clock[keep], enable[keep], scan[keep])
    with pytest.raises(MeasurementError):
        main()
