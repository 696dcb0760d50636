# =============================================================================
# test_datasheet.py      datasheet and README tables from a sign-off run
# =============================================================================
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import datasheet  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"
ROWS = [
    {"name": "band_high", "about": "Highest frequency reached by the bands",
     "figure": "ring.fmax_ghz", "min": 4.8, "unit": "GHz"},
    {"name": "spur", "about": "Reference spur at 400 MHz offset, N = 12",
     "figure": "loop.spur_dbc", "max": -35, "unit": "dBc"},
    {"name": "cp_mismatch", "about": "Up against down current of the pump",
     "figure": "chargepump.mismatch_pct", "min": -5, "max": 5, "unit": "%"},
]


def run_folder(tmp_path):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    for name in ("table.md", "values.csv"):
        shutil.copy(CASE / name, folder / "spec" / name)
    shutil.copy(CASE / "report.json", folder / "report.json")
    return folder


def lines_of(folder):
    table = datasheet.read_table(folder / "spec" / "table.md")
    values = datasheet.wireload.read_values(folder / "spec" / "values.csv")
    return {line[0]: line for line in datasheet.characteristics(ROWS, table, values)}


# -----------------------------------------------------------------------------
# Worst figure of a corner
# -----------------------------------------------------------------------------
def test_worst_of_two_temperatures_in_both_orders():
    row = ROWS[0]
    for places in ({"ss temp=-40": 6.5, "ss temp=125": 5.2},
                   {"ss temp=125": 5.2, "ss temp=-40": 6.5}):
        assert datasheet.worst_by_corner(places, row) == {"ss": (5.2, "ss temp=125")}
    upper = ROWS[1]
    for places in ({"tt temp=-40": -40.0, "tt temp=125": -36.0},
                   {"tt temp=125": -36.0, "tt temp=-40": -40.0}):
        assert datasheet.worst_by_corner(places, upper)["tt"][0] == -36.0


def test_window_takes_the_nearer_side():
    places = {"ff temp=-40": -4.5, "ff temp=125": 4.0}
    assert datasheet.worst_by_corner(places, ROWS[2])["ff"][0] == -4.5
    places = {"ff temp=-40": 4.8, "ff temp=125": -4.0}
    assert datasheet.worst_by_corner(places, ROWS[2])["ff"][0] == 4.8


def test_unknown_corner_raises():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst_by_corner({"sf": 5.0}, ROWS[0])


# -----------------------------------------------------------------------------
# Characteristics
# -----------------------------------------------------------------------------
def test_characteristics_of_a_known_run(tmp_path):
    lines = lines_of(run_folder(tmp_path))
    name, about, limit, unit, source, tt, ss, ff, status = lines["band_high"]
    assert (limit, unit, source) == (">= 4.8", "GHz", "schematic")
    assert (tt, ss, ff) == ("7", "5.2", "-")
    assert status == "met"
    assert lines["spur"][5:] == ["-34", "-40.5", "-36", "pending"]
    assert lines["cp_mismatch"][7] == "-4.5"


def test_jitter_rows_carry_what_their_figures_leave_out(tmp_path):
    folder = run_folder(tmp_path)
    table = folder / "spec" / "table.md"
    table.write_text(table.read_text()
                     + "| Integrated jitter | at most 4 | 1.2 | ps | ss | 0.7 | 1.2 | met |\n"
                     + "| Integrated jitter (stretch) | at most 3 | 1.2 | ps | ss | 0.7 | 1.2 "
                       "| met |\n")
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text() + "jitter,ss,1.2,ps,model\n"
                      + "jitter_stretch,ss,1.2,ps,model\n")
    rows = ROWS + [
        {"name": "jitter", "about": "Integrated jitter", "figure": "model.jitter_ps",
         "max": 4, "unit": "ps"},
        {"name": "jitter_stretch", "about": "Integrated jitter (stretch)",
         "figure": "model.jitter_ps", "max": 3, "unit": "ps", "stretch": True}]
    lines = {line[0]: line for line in datasheet.characteristics(
        rows, datasheet.read_table(table), datasheet.wireload.read_values(values))}
    assert lines["jitter"][8] == f"met; {datasheet.BIAS_NOISE}"
    assert lines["jitter_stretch"][8] == f"stretch, met; {datasheet.BIAS_NOISE}"
    assert "bias block's noise on vtop" in datasheet.BIAS_NOISE
    assert lines["band_high"][8] == "met"


def test_source_names_the_model_and_the_flow():
    assert datasheet.source_of({"name": "jitter", "figure": "model.jitter_ps"}) == "model"
    assert datasheet.source_of({"name": "route", "figure": "flow.route_violations"}) \
        == "OpenROAD flow"
    assert datasheet.source_of({"name": "agreement", "figure": "loop.step_error_pct"}) \
        == "model and schematic"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source_of({"name": "x", "figure": "nobench.x"})


def test_row_missing_from_the_run_raises(tmp_path):
    folder = run_folder(tmp_path)
    text = (folder / "spec" / "table.md").read_text().splitlines()
    (folder / "spec" / "table.md").write_text("\n".join(text[:-1]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="cp_mismatch"):
        lines_of(folder)


def test_missing_and_garbled_table_raise(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_table(tmp_path / "table.md")
    garbled = tmp_path / "garbled.md"
    text = (CASE / "table.md").read_text().replace("| 5.2 | GHz |", "| 5.2 GHz |")
    garbled.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="ragged"):
        datasheet.read_table(garbled)
    garbled.write_text(text.replace("| Worst |", "| Value |"))
    with pytest.raises(datasheet.DatasheetError, match="header"):
        datasheet.read_table(garbled)


# -----------------------------------------------------------------------------
# Report, pending list and text
# -----------------------------------------------------------------------------
def test_faults_and_their_absence():
    report = datasheet.read_report(CASE / "report.json")
    assert datasheet.fault_lines(report) == [
        ("ring_latch", "pass", "spec:band_high fails"),
        ("flow_density", "fail", "spec:route still passes")]
    del report["checks"]["faults"]
    assert datasheet.fault_lines(report) is None


def test_garbled_report_raises(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"verdict": "OPEN", "checks": ')
    with pytest.raises(datasheet.DatasheetError, match="JSON"):
        datasheet.read_report(path)
    path.write_text('{"checks": {}}')
    with pytest.raises(datasheet.DatasheetError, match="verdict"):
        datasheet.read_report(path)


def test_pending_rows_and_a_bare_key(tmp_path):
    entries = datasheet.read_pending(CASE / "pending")
    assert entries == [("jacamar:spec:spur", "-34.0 dBc at tt against -35 (test case)"),
                       ("datasheet", "not written (test case)")]
    bare = tmp_path / "pending"
    bare.write_text("jacamar:spec:spur\n")
    with pytest.raises(datasheet.DatasheetError, match="no reason"):
        datasheet.read_pending(bare)


def test_fill_drops_the_template_banner_and_refuses_unknown_parts():
    template = (CASE / "source.rst").read_text()
    text = datasheet.fill(template, {"banner": "B", "provenance": "P", "characteristics": "C"})
    assert text.startswith("B\n") and "source.rst" not in text
    with pytest.raises(datasheet.DatasheetError, match="characteristics"):
        datasheet.fill(template, {"banner": "B", "provenance": "P"})


def test_readme_block_is_replaced_between_its_markers():
    text = (CASE / "README.md").read_text()
    out = datasheet.replace_block(text, datasheet.README_BEGIN + "\nnew\n" + datasheet.README_END)
    assert "old table" not in out and "new" in out and out.endswith("after\n")
    with pytest.raises(datasheet.DatasheetError, match="markers"):
        datasheet.replace_block("# no markers\n", "x")


def test_grid_keeps_every_cell():
    text = datasheet.grid(["A", "B"], [["1", ""], ["long cell", "2"]])
    assert "| long cell | 2 |" in text and "| 1         | - |" in text
