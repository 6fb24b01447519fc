import pytest

from kalvar_meas import MeasurementError
from kalvar_meas.datasheet import adapt_table, adaptive_span, corner_table, figures, vce_table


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


def write_sweeps(path, rows, header="sweep,corner,x,mode,value"):
    path.write_text(header + "\n" + "".join(f"level,{corner},{x},improvement,{value}\n" for corner, x, value in rows))


def test_adaptive_span_between_crossings():
    points = [(-4.0, -2.0), (-3.0, 2.0), (-1.0, 6.0), (0.0, 2.0), (1.0, -2.0)]
    assert adaptive_span(points) == pytest.approx((-3.5, 0.5))


def test_adaptive_span_keeps_the_widest_in_either_order():
    narrow_first = [(-4.0, 1.0), (-3.5, -1.0), (-3.0, 1.0), (-1.0, 1.0), (0.0, -1.0)]
    wide_first = [(-4.0, 1.0), (-2.0, 1.0), (-1.5, -1.0), (-1.0, 1.0), (-0.5, -1.0)]
    assert adaptive_span(narrow_first) == pytest.approx((-3.25, -0.5))
    assert adaptive_span(wide_first) == pytest.approx((-4.0, -1.75))


def test_adaptive_span_none_where_adaptive_never_helps():
    assert adaptive_span([(-4.0, -1.0), (0.0, -0.5)]) is None


def test_adapt_table_needs_every_corner(tmp_path):
    rows = [(corner, x, 3.0 - abs(x)) for corner in ("tt", "slow_cold", "slow_hot") for x in (-4, -2, 0, 2)]
    write_sweeps(tmp_path / "sweeps.csv", rows)
    with pytest.raises(MeasurementError, match="fast_hot"):
        adapt_table(str(tmp_path / "sweeps.csv"))
    write_sweeps(tmp_path / "sweeps.csv", rows + [("fast_hot", x, 3.0 - abs(x)) for x in (-4, -2, 0, 2)])
    assert "| tt | -3.0 to +2.0 | 3.0 at +0.0 dBm |" in adapt_table(str(tmp_path / "sweeps.csv"))


def test_adapt_table_refuses_a_garbled_table(tmp_path):
    write_sweeps(tmp_path / "sweeps.csv", [("tt", -1, 2.0)], header="corner,x")
    with pytest.raises(MeasurementError, match="header"):
        adapt_table(str(tmp_path / "sweeps.csv"))
    (tmp_path / "sweeps.csv").write_text("sweep,corner,x,mode,value\nlevel,tt,minus one,improvement,2\n")
    with pytest.raises(MeasurementError, match="unparsed"):
        adapt_table(str(tmp_path / "sweeps.csv"))
