import pytest

from kalvar_meas import MeasurementError
from kalvar_meas.datasheet import corner_table, figures, vce_table


def write_run(spec, bench, corner, text, name="run.log"):
    folder = spec / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_figures_from_both_logs(tmp_path):
    write_run(tmp_path, "p1db", "tt", "noise line\nop1db_dbm = 7.218\n")
    write_run(tmp_path, "p1db", "tt", "pae_pct = 12.4\nscan word 1 1 0111\n", "post.log")
    assert figures(tmp_path / "p1db" / "tt") == {"op1db_dbm": 7.218, "pae_pct": 12.4}


def test_run_without_logs_fails(tmp_path):
    (tmp_path / "sparam" / "tt").mkdir(parents=True)
    with pytest.raises(MeasurementError):
        figures(tmp_path / "sparam" / "tt")


def test_corners_keep_their_columns(tmp_path):
    write_run(tmp_path, "sparam", "slow_hot", "gain_db = 21.6\n")
    write_run(tmp_path, "sparam", "fast_hot", "gain_db = 30.5\n")
    row = [line for line in corner_table(str(tmp_path)).splitlines() if line.startswith("| Gain at")]
    assert row == ["| Gain at 28 GHz, default bias (dB) |  |  | 21.6 | 30.5 |"]


def test_vce_needs_both_drive_levels(tmp_path):
    lines = "".join(f"vce_peak_{name}_v = 0.8\n" for name in ("vga_bottom", "vga_top", "pa_bottom", "pa_top"))
    write_run(tmp_path, "p1db", "fast_hot", lines, "post.log")
    with pytest.raises(MeasurementError):
        vce_table(str(tmp_path))
    more = lines + "".join(f"vce_peak_overdrive_{name}_v = 1.{index}\n"
                           for index, name in enumerate(("vga_bottom", "vga_top", "pa_bottom", "pa_top")))
    write_run(tmp_path, "p1db", "fast_hot", more, "post.log")
    assert "| PA, top | 0.80 | 1.30 |" in vce_table(str(tmp_path))
