# =============================================================================
# test_cpu_report.py       CPU report of a sign-off folder
# =============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cpu_report  # noqa: E402


def write_run(root, parts, text):
    folder = Path(root).joinpath(*parts)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text(text)


def test_totals_by_bench_and_corner(tmp_path):
    write_run(tmp_path, ["spec", "loop", "tt"], "phase_drift_deg = 1.0\ncpu_s = 100.5\n")
    write_run(tmp_path, ["spec", "loop", "ss"], "cpu_s = 300.0\n")
    write_run(tmp_path, ["spec", "ring", "tt", "temp=125"], "cpu_s = 20\n")
    found = cpu_report.runs(tmp_path)
    assert found[("spec", "loop", "tt")] == pytest.approx(100.5)
    assert found[("spec", "ring", "tt/temp=125")] == pytest.approx(20.0)
    lines, total, missing = cpu_report.table(found)
    assert total == pytest.approx(420.5)
    assert missing == []
    assert any(line.split()[:3] == ["spec", "loop", "all"] and float(line.split()[3]) == 400.5
               for line in lines)


def test_last_figure_counts(tmp_path):
    write_run(tmp_path, ["spec", "model", "tt"], "cpu_s = 5.0\n# retry\ncpu_s = 50.0\n")
    assert cpu_report.runs(tmp_path)[("spec", "model", "tt")] == pytest.approx(50.0)


def test_fault_folder_is_its_own_group(tmp_path):
    write_run(tmp_path, ["faults", "cp_ratio", "spec", "model", "tt"], "cpu_s = 7\n")
    write_run(tmp_path, ["spec", "model", "tt"], "cpu_s = 9\n")
    found = cpu_report.runs(tmp_path)
    assert found == {("faults/cp_ratio", "model", "tt"): 7.0, ("spec", "model", "tt"): 9.0}


def test_run_without_figure_is_listed(tmp_path):
    write_run(tmp_path, ["spec", "loop", "tt"], "cpu_s = 10\n")
    write_run(tmp_path, ["spec", "loop", "ff"], "Traceback\n")
    lines, total, missing = cpu_report.table(cpu_report.runs(tmp_path))
    assert total == pytest.approx(10.0)
    assert missing == ["spec loop ff"]
    assert any("no figure" in line for line in lines)


@pytest.mark.parametrize("text", ["cpu_s = fast\n", "cpu_s = nan\n", "cpu_s = -3\n"])
def test_garbled_figure_fails(tmp_path, text):
    write_run(tmp_path, ["spec", "loop", "tt"], text)
    with pytest.raises(cpu_report.ReportError):
        cpu_report.runs(tmp_path)
    assert cpu_report.main([str(tmp_path)]) == 1


def test_missing_or_empty_folder_fails(tmp_path):
    assert cpu_report.main([str(tmp_path / "none")]) == 1
    assert cpu_report.main([str(tmp_path)]) == 1
