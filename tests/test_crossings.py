# =============================================================================
# test_crossings.py      figure parsing and row judging of the crossing runs
# =============================================================================
import tomllib
from pathlib import Path

import pytest

import crossings

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def by_row(table):
    return {line[2]: line for line in table}


# -----------------------------------------------------------------------------
# Parsing
# -----------------------------------------------------------------------------
def test_parse_known_answer():
    figures = crossings.parse_figures(case("crossings_chargepump.txt"))
    assert figures["reset_charge_ps"] == pytest.approx(7.047)
    assert figures["mismatch_pct"] == pytest.approx(-6.25)
    assert figures["startup_ns"] == pytest.approx(24.5)
    # table lines, free text and the start-up sentence are not figures
    assert len(figures) == 11


def test_parse_prefixed_and_comments():
    figures = crossings.parse_figures(case("crossings_startup.txt"))
    assert figures == {"ring.startup_failures": 1.0,
                       "ring.startup_failures_without_hold": 0.0,
                       "ring.startup_cpu_s": 140.2}
    assert crossings.figure_key(None, "ring.startup_failures") == "ring.startup_failures"
    assert crossings.figure_key("ring", "fmin_ghz") == "ring.fmin_ghz"


@pytest.mark.parametrize("name", ["crossings_chargepump_garbled.txt",
                                  "crossings_chargepump_nan.txt"])
def test_parse_garbled_fails(name):
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures(case(name))


def test_parse_twice_and_units_fail():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures("fmin_ghz = 3.1\nfmin_ghz = 3.2\n")
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures("rise_ps = 21.7 ps\n")


# -----------------------------------------------------------------------------
# Rows of the sign-off files
# -----------------------------------------------------------------------------
def test_rows_from_signoff_files():
    rows = {r["name"]: r for r in crossings.load_rows()}
    assert (rows["cp_mismatch"]["min"], rows["cp_mismatch"]["max"]) == (-5, 5)
    assert rows["band_low"]["figure"] == "ring.fmin_ghz"
    assert rows["band_high"]["min"] == 4.8


def test_rows_garbled_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = 'x'\n")
    with pytest.raises(tomllib.TOMLDecodeError):
        crossings.load_rows([path])
    path.write_text("[[spec]]\nname = 'x'\nfigure = 'ring.fmin_ghz'\n")
    with pytest.raises(crossings.CrossingError):
        crossings.load_rows([path])


# -----------------------------------------------------------------------------
# Judging
# -----------------------------------------------------------------------------
ROWS = [
    {"name": "low_max", "figure": "ring.fmin_ghz", "max": 3.2},
    {"name": "high_min", "figure": "ring.fmax_ghz", "min": 4.8},
    {"name": "window", "figure": "ring.overlap_pct", "min": 10, "max": 90},
    {"name": "typical", "figure": "ring.band_4g8", "max": 0, "corners": ["tt"]},
]


def test_judge_over_and_under_limits():
    outcome = crossings.outcome_of(case("crossings_ring.txt"), 0)
    table = by_row(crossings.judge("ring", "ss_rc08", outcome, ROWS))
    # 3.41 over a max, 4.62 under a min, 9.5 under the window's min
    assert table["low_max"][4:] == ("3.41", "<= 3.2", "missed")
    assert table["high_min"][4:] == ("4.62", ">= 4.8", "missed")
    assert table["window"][4:] == ("9.5", "10 to 90", "missed")
    # a row of another corner does not apply at ss
    assert "typical" not in table
    assert table["low_max"][1] == "ss, 125 C, 0.665 V, RC 0.8"


def test_judge_inside_limits():
    text = "fmin_ghz = 3.1\nfmax_ghz = 5.0\noverlap_pct = 91\n"
    table = by_row(crossings.judge("ring", "ff_rc12", crossings.outcome_of(text, 0), ROWS))
    assert table["low_max"][-1] == "met"
    assert table["high_min"][-1] == "met"
    # over the window's max
    assert table["window"][-1] == "missed"


def test_met_both_orders():
    row = {"min": -5, "max": 5}
    assert crossings.met(-4.9, row) and crossings.met(4.9, row)
    assert not crossings.met(-5.1, row) and not crossings.met(5.1, row)


def test_judge_signoff_rows_chargepump():
    outcome = crossings.outcome_of(case("crossings_chargepump.txt"), 0)
    table = by_row(crossings.judge("chargepump", "ss_rc08", outcome, crossings.load_rows()))
    assert table["cp_mismatch"][4:] == ("-6.25", "-5 to 5", "missed")
    assert table["cp_reset_charge"][4:] == ("7.047", "-1 to 1", "missed")
    assert table["cp_startup"][4:] == ("24.5", "<= 20", "missed")


def test_judge_missing_figure_fails():
    outcome = crossings.outcome_of(case("crossings_chargepump_missing.txt"), 0)
    table = by_row(crossings.judge("chargepump", "ff_rc12", outcome, crossings.load_rows()))
    assert table["cp_reset_charge"][-1] == "FAIL: figure missing"
    assert table["cp_mismatch"][-1] == "missed"


def test_judge_garbled_and_failed_runs():
    outcome = crossings.outcome_of(case("crossings_chargepump_garbled.txt"), 0)
    table = crossings.judge("chargepump", "ss_m40", outcome, crossings.load_rows())
    assert len(table) == 1 and table[0][-1].startswith("FAIL: line 16")
    outcome = crossings.outcome_of("fmin_ghz = 3.1\n", 1, "Traceback\nSimError: timestep too small\n")
    table = crossings.judge("ring", "ss_rc08", outcome, ROWS)
    assert table[0][-1] == "FAIL: exit 1: SimError: timestep too small"
    assert crossings.outcome_of("", 0) == {"error": "no figures printed"}


def test_judge_bench_without_rows():
    outcome = crossings.outcome_of(case("crossings_startup.txt"), 0)
    table = crossings.judge("startup", "ss_rc08", outcome, crossings.load_rows())
    assert table == [("ring start-up", "ss, 125 C, 0.665 V, RC 0.8", "-", "3 figures",
                      "-", "-", "ran, no row")]


# -----------------------------------------------------------------------------
# Run folders and tables
# -----------------------------------------------------------------------------
def test_read_run_states(tmp_path):
    assert crossings.read_run(tmp_path / "absent") == {"error": "not run"}
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "status.txt").write_text("timeout\n")
    assert crossings.read_run(folder, 45) == {"error": "time-out after 45 min"}
    (folder / "status.txt").write_text("0\n")
    (folder / "stdout.txt").write_text(case("crossings_ring.txt"))
    assert crossings.read_run(folder)["figures"]["fmax_ghz"] == pytest.approx(4.62)


def test_rst_table_columns():
    text = crossings.rst_table(["a", "bb"], [("x", ""), ("longer", "1")])
    lines = text.splitlines()
    assert lines[0] == "======  =="
    assert lines[3] == "x       -"
    assert lines[0] == lines[2] == lines[-1]


def test_crossings_cover_the_ranges():
    assert crossings.CROSSINGS["ss_m40"][2] == {"SIGNOFF_TEMP": "-40"}
    assert crossings.CROSSINGS["ff_125_lowv"][2] == {"SIGNOFF_TEMP": "125", "SIGNOFF_VDD": "0.665"}
    assert crossings.CROSSINGS["ss_rc08"][2]["JACAMAR_RSCALE"] == "0.8"
    assert crossings.CROSSINGS["ff_rc12"][2]["JACAMAR_CSCALE"] == "1.2"
    for bench in ("ring", "startup", "chargepump"):
        assert crossings.BENCHES[bench][4] == ["ss_rc08", "ff_rc12"]


def test_environment_clears_inherited_settings(monkeypatch, tmp_path):
    monkeypatch.setenv("WIRE", "2")
    monkeypatch.setenv("SIGNOFF_HEADER", "/elsewhere/header.sp")
    monkeypatch.setenv("JACAMAR_RSCALE", "1.5")
    env = crossings.environment("ring", "ff_rc12", tmp_path / "run", tmp_path)
    assert "WIRE" not in env and "SIGNOFF_HEADER" not in env
    assert env["CORNER"] == "ff"
    assert (env["JACAMAR_RSCALE"], env["JACAMAR_CSCALE"]) == ("1.2", "1.2")
    assert env["SIGNOFF_NETLIST"] == str(tmp_path / "ring.sp")
    assert "SIGNOFF_TEMP" not in env


def test_snapshot_digests_recorded(tmp_path):
    digests = crossings.snapshot(tmp_path)
    assert crossings.recorded_digests(tmp_path) == digests
    assert set(digests) >= {"ring", "chargepump", "pfd", "divider", "pulsegen", "outbuf"}
    assert crossings.recorded_digests(tmp_path / "absent") == {}
