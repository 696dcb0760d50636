# =============================================================================
# test_logic_bench.py      parsers and reset test of the logic bench
# =============================================================================
import shutil
import subprocess
from pathlib import Path

import pytest

import logic_bench
from logic_bench import BenchError

CASES = Path(__file__).resolve().parent / "cases"


# -----------------------------------------------------------------------------
# Yosys log
# -----------------------------------------------------------------------------
def test_clean_log_has_no_latch_or_warning():
    log = (CASES / "logic_yosys_clean.log").read_text()
    assert logic_bench.parse_yosys(log)[:2] == (0, 0)


def test_latches_warnings_and_check_problems_are_counted():
    latches, warnings, lines = logic_bench.parse_yosys(
        (CASES / "logic_yosys_latch.log").read_text())
    assert latches == 2
    # one slang warning, two Yosys warnings, one check problem
    assert warnings == 4
    assert not any("combinational" in line for line in lines)


def test_other_abc_warnings_count():
    log = (CASES / "logic_yosys_clean.log").read_text()
    log += "ABC: Warning: The library has no buffer.\n"
    assert logic_bench.parse_yosys(log)[1] == 1


@pytest.mark.parametrize("cut", ["=== jacamar_ctrl ===", "Build succeeded",
                                 "Found and reported"])
def test_yosys_log_without_a_section_fails(cut):
    log = (CASES / "logic_yosys_clean.log").read_text()
    log = "\n".join(line for line in log.splitlines() if cut not in line)
    with pytest.raises(BenchError):
        logic_bench.parse_yosys(log)


def test_slang_errors_fail():
    log = (CASES / "logic_yosys_clean.log").read_text()
    with pytest.raises(BenchError):
        logic_bench.parse_yosys(log.replace("0 errors", "2 errors"))


# -----------------------------------------------------------------------------
# cocotb results
# -----------------------------------------------------------------------------
EXPECTED = ["lock_n12", "no_band_slow", "registers"]


def test_failures_and_errors_are_listed_in_order():
    failed = logic_bench.parse_results(CASES / "logic_results.xml", EXPECTED)
    assert failed == ["no_band_slow", "registers"]


def test_missing_or_unknown_case_fails():
    with pytest.raises(BenchError):
        logic_bench.parse_results(CASES / "logic_results.xml", EXPECTED + ["lock_n8"])
    with pytest.raises(BenchError):
        logic_bench.parse_results(CASES / "logic_results.xml", EXPECTED[:2])


def test_truncated_or_missing_results_fail(tmp_path):
    with pytest.raises(BenchError):
        logic_bench.parse_results(CASES / "logic_results_truncated.xml", EXPECTED)
    with pytest.raises(BenchError):
        logic_bench.parse_results(tmp_path / "results.xml", EXPECTED)


def test_case_reported_twice_fails(tmp_path):
    text = (CASES / "logic_results.xml").read_text()
    doubled = text.replace('name="registers"', 'name="lock_n12"')
    path = tmp_path / "results.xml"
    path.write_text(doubled)
    with pytest.raises(BenchError):
        logic_bench.parse_results(path, EXPECTED)


def test_case_names_of_the_bench():
    names = logic_bench.case_names()
    for name in ["lock_n8", "lock_n10", "lock_n12", "no_band_slow", "div_clk_absent",
                 "counter_ratios", "neighbour_takes_c_plus_1", "track_plus_3pct",
                 "track_minus_3pct", "start_phase_sweep", "slip_1pct",
                 "hold_10us_aligned", "sar_readout", "registers"]:
        assert name in names
    assert len(names) == len(set(names))


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_case_names_hold_every_measured_plant(corner):
    names = logic_bench.case_names()
    for case in ["lock_n12", "track_plus_3pct", "track_minus_3pct", "start_phase_sweep",
                 "track_retry"]:
        assert case in names
        assert f"{case}_{corner}" in names


def test_case_names_skip_plain_functions(tmp_path):
    path = tmp_path / "cases.py"
    path.write_text("import cocotb\n\n@cocotb.test(timeout_time=1)\nasync def one(dut):\n"
                    "    pass\n\n@cocotb.test\nasync def two(dut):\n    pass\n\n"
                    "async def helper(dut):\n    pass\n")
    assert logic_bench.case_names(path) == ["one", "two"]


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def test_figure_known_value():
    assert logic_bench.parse_figure("noise\nreset_unknowns = 3\n", "reset_unknowns") == 3


@pytest.mark.parametrize("text", ["", "reset_unknowns = x\n",
                                  "reset_unknowns = 1\nreset_unknowns = 0\n",
                                  "reset_unknowns = -1\n"])
def test_figure_missing_garbled_or_repeated_fails(text):
    with pytest.raises(BenchError):
        logic_bench.parse_figure(text, "reset_unknowns")


# -----------------------------------------------------------------------------
# Reset test in Icarus
# -----------------------------------------------------------------------------
def test_reset_test_passes_on_the_design(tmp_path):
    assert logic_bench.reset_test(tmp_path) == 0


def test_reset_test_finds_an_unreset_output(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(logic_bench.RTL, rtl)
    path = rtl / "sequencer.sv"
    text = path.read_text()
    assert "            ring_en <= 1'b0;\n" in text
    path.write_text(text.replace("            ring_en <= 1'b0;\n", "", 1))
    assert logic_bench.reset_test(tmp_path, rtl) > 0


# -----------------------------------------------------------------------------
# Planted fault
# -----------------------------------------------------------------------------
PATCH = Path(__file__).resolve().parent / "faults" / "search_sign.patch"


def test_search_sign_patch_says_what_it_is():
    assert "deliberate test bug" in PATCH.read_text().splitlines()[0].lower()


def test_search_sign_patch_applies_exactly(tmp_path):
    shutil.copytree(logic_bench.RTL, tmp_path / "rtl")
    proc = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(PATCH)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert "offset" not in proc.stdout and "fuzz" not in proc.stdout


def test_missing_tool_fails():
    with pytest.raises(BenchError):
        logic_bench.require(["yosys", "no-such-tool-jacamar"])
