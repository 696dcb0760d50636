# =============================================================================
# test_wireload.py       margins between the wire = 1 and wire = 2 reports
# =============================================================================
import shutil
from pathlib import Path

import pytest

import wireload

CASES = Path(__file__).resolve().parent / "cases"
ROWS = [
    {"name": "band_high", "figure": "ring.fmax_ghz", "min": 4.8, "unit": "GHz"},
    {"name": "spur", "figure": "loop.spur_dbc", "max": -35, "unit": "dBc"},
    {"name": "cp_mismatch", "figure": "chargepump.mismatch_pct", "min": -5, "max": 5, "unit": "%"},
    {"name": "jitter", "figure": "model.jitter_ps", "max": 4, "unit": "ps"},
    {"name": "quadrature", "figure": "quadrature.error_deg", "max": 4, "unit": "deg"},
    {"name": "lock_time", "figure": "model.lock_time_us", "max": 2, "unit": "us"},
]


def placed(tmp_path, name, values=None):
    """A report.json in its own folder, with values.csv beside it if given."""
    folder = tmp_path / name.replace(".json", "")
    folder.mkdir()
    shutil.copy(CASES / name, folder / "report.json")
    if values:
        (folder / "spec").mkdir()
        shutil.copy(CASES / values, folder / "spec" / "values.csv")
    return folder / "report.json"


def lines_by_place(lines):
    return {(l["row"], l["where"]): l for l in lines}


# -----------------------------------------------------------------------------
# Margins
# -----------------------------------------------------------------------------
def test_margin_min_max_and_window():
    assert wireload.margin(5.632, {"min": 4.8}) == pytest.approx(0.832)
    assert wireload.margin(-33.43, {"max": -35}) == pytest.approx(-1.57)
    # the nearer side of a window, from either side
    assert wireload.margin(0.384, {"min": -5, "max": 5}) == pytest.approx(4.616)
    assert wireload.margin(-4.5, {"min": -5, "max": 5}) == pytest.approx(0.5)
    assert wireload.margin(6.0, {"min": -5, "max": 5}) == pytest.approx(-1.0)


# -----------------------------------------------------------------------------
# Per-corner values beside the reports
# -----------------------------------------------------------------------------
def test_known_margins_per_corner(tmp_path):
    single = wireload.read_report(placed(tmp_path, "wireload_single.json", "wireload_single_values.csv"))
    double = wireload.read_report(placed(tmp_path, "wireload_double.json", "wireload_double_values.csv"))
    lines = lines_by_place(wireload.compare(single, double, ROWS))

    # a min row losing margin
    hot = lines[("band_high", "ss temp=125")]
    assert hot["values"] == [5.632, 5.2]
    assert hot["margins"][0] == pytest.approx(0.832)
    assert hot["margins"][1] == pytest.approx(0.4)
    assert hot["move"] == pytest.approx(-0.432)
    assert lines[("band_high", "ss temp=-40")]["move"] == pytest.approx(-0.284)

    # a max row gaining margin
    spur = lines[("spur", "ss")]
    assert spur["margins"] == [pytest.approx(-7.16), pytest.approx(-5.5)]
    assert spur["move"] == pytest.approx(1.66)


def test_missing_rows_and_corners_are_kept(tmp_path):
    single = wireload.read_report(placed(tmp_path, "wireload_single.json", "wireload_single_values.csv"))
    double = wireload.read_report(placed(tmp_path, "wireload_double.json", "wireload_double_values.csv"))
    lines = lines_by_place(wireload.compare(single, double, ROWS))
    # a corner missing in the second report, a row missing in each
    assert lines[("spur", "ff")]["values"] == [-40.04, None]
    assert lines[("cp_mismatch", "ss")]["values"] == [0.384, None]
    assert lines[("jitter", "ss")]["values"] == [None, 1.25]
    assert lines[("jitter", "ss")]["move"] is None
    # a row with no figure in either report, and one absent from both
    assert lines[("quadrature", "-")]["values"] == [None, None]
    assert lines[("lock_time", "-")]["values"] == [None, None]
    table = wireload.table_rows(list(lines.values()))
    missing = [r for r in table if r[0] == "cp_mismatch"][0]
    assert missing[3:] == ("0.384", "missing", "+4.616", "-", "-")


# -----------------------------------------------------------------------------
# Worst figure of the report alone
# -----------------------------------------------------------------------------
def test_worst_figure_without_values(tmp_path):
    single = wireload.read_report(placed(tmp_path, "wireload_single.json"))
    double = wireload.read_report(placed(tmp_path, "wireload_double.json"))
    assert single["band_high"] == {"ss temp=125": 5.632}
    assert single["quadrature"] == {}
    lines = lines_by_place(wireload.compare(single, double, ROWS))
    assert lines[("band_high", "ss temp=125")]["move"] == pytest.approx(-0.432)
    assert lines[("cp_mismatch", "ss")]["values"] == [0.384, None]


# -----------------------------------------------------------------------------
# Garbled input
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["wireload_garbled.json", "wireload_nospec.json"])
def test_garbled_report_fails(tmp_path, name):
    with pytest.raises(wireload.ReportError):
        wireload.read_report(placed(tmp_path, name))


def test_garbled_values_fail(tmp_path):
    with pytest.raises(wireload.ReportError):
        wireload.read_report(placed(tmp_path, "wireload_double.json", "wireload_garbled_values.csv"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(OSError):
        wireload.read_report(tmp_path / "absent" / "report.json")


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def test_main_writes_rst_and_text(tmp_path, capsys):
    single = placed(tmp_path, "wireload_single.json", "wireload_single_values.csv")
    double = placed(tmp_path, "wireload_double.json", "wireload_double_values.csv")
    out = tmp_path / "margins.rst"
    assert wireload.main([str(single), str(double), "--rst", str(out)]) == 0
    rst = out.read_text()
    assert rst.splitlines()[0].startswith("====")
    assert "band_high" in rst and "missing" in rst
    text = capsys.readouterr().out
    assert "rows_missing = " in text
    hot = [l for l in text.splitlines() if l.startswith("band_high") and "temp=125" in l][0]
    assert hot.split()[-5:] == ["5.632", "5.2", "+0.832", "+0.4", "-0.432"]
