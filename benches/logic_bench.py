#!/usr/bin/env python3
# =============================================================================
# logic_bench.py           synthesis check, cocotb cases and reset test
# =============================================================================
"""Logic bench: Yosys synthesis of rtl/, the cocotb cases around the model
and the Icarus reset test, printed as bare figures."""

import argparse
import ast
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TB = ROOT / "tb"
TOP = "jacamar_ctrl"
SOURCES = ["sync", "freq_counter", "lock_detect", "sar_readout", "registers",
           "sequencer", "jacamar_ctrl"]
CASES = TB / "cases.py"
SEED = 20260
TIMEOUT = 900               # s, each tool run

# ABC prints this for every purely combinational cone that it maps. It is a
# note about ABC's own script, not about the design.
ABC_NOTE = "network is combinational"


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Parsers
# -----------------------------------------------------------------------------
def parse_yosys(log):
    """Latches and warnings of a Yosys log. Raises unless the log holds the
    statistics of the top module and the slang build summary."""
    if not re.search(rf"===\s*{TOP}\s*===", log):
        raise BenchError("yosys log has no statistics of the top module")
    summary = re.search(r"Build succeeded: (\d+) errors?, (\d+) warnings?", log)
    if not summary:
        raise BenchError("yosys log has no read_slang summary")
    if int(summary.group(1)):
        raise BenchError("read_slang reported errors")
    latches = 0
    for line in log.splitlines():
        match = re.match(r"\s*(\d+)\s+\$_?(D?LATCH\w*|dlatch\w*|adlatch\w*)\s*$", line,
                         re.IGNORECASE)
        if match:
            latches += int(match.group(1))
    latches = max(latches, len(re.findall(r"Latch inferred", log)))
    warnings = [line for line in log.splitlines()
                if re.match(r"\s*(ABC: )?warning", line, re.IGNORECASE)
                and ABC_NOTE not in line.lower()]
    checks = re.findall(r"Found and reported (\d+) problems", log)
    if not checks:
        raise BenchError("yosys log has no check result")
    problems = int(checks[-1])
    return latches, int(summary.group(2)) + len(warnings) + problems, warnings


def parse_figure(text, name):
    """The value of one bare `name = integer` line; raises when it is missing,
    repeated or not an integer."""
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{name}: found {len(values)} lines")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"{name}: not a count: {values[0]!r}")
    return int(values[0])


def case_names(path=CASES):
    """Names of the functions decorated with cocotb.test in a case file."""
    tree = ast.parse(Path(path).read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    return names


def parse_results(path, expected):
    """Failed case names from a JUnit results file. Every expected case must
    appear exactly once, and no other."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"missing results {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as exc:
        raise BenchError(f"{path}: unparsed results") from exc
    seen = {}
    for case in tree.getroot().iter("testcase"):
        name = case.get("name")
        if name is None:
            raise BenchError(f"{path}: case without a name")
        failed = any(child.tag in ("failure", "error") for child in case)
        skipped = any(child.tag == "skipped" for child in case)
        if name in seen:
            raise BenchError(f"{path}: case {name} reported twice")
        seen[name] = failed or skipped
    missing = sorted(set(expected) - set(seen))
    extra = sorted(set(seen) - set(expected))
    if missing or extra:
        raise BenchError(f"{path}: missing cases {missing}, unknown cases {extra}")
    return [name for name in expected if seen[name]]


# -----------------------------------------------------------------------------
# Tools
# -----------------------------------------------------------------------------
def require(tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"missing tools: {', '.join(missing)}")


def execute(command, workdir, log_name, env=None):
    try:
        proc = subprocess.run(command, cwd=workdir, capture_output=True, text=True,
                              timeout=TIMEOUT, env=env)
    except subprocess.TimeoutExpired as exc:
        raise BenchError(f"{command[0]}: time-out after {TIMEOUT} s") from exc
    log = proc.stdout + proc.stderr
    (Path(workdir) / log_name).write_text(log)
    if proc.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command[:3]))}: exit {proc.returncode}\n{log[-2000:]}")
    return log


def sources(rtl=RTL):
    return [Path(rtl) / f"{name}.sv" for name in SOURCES]


def synthesis(workdir):
    files = " ".join(str(path) for path in sources())
    script = f"read_slang {files} --top {TOP}; synth -top {TOP}; check; stat"
    execute(["yosys", "-l", "yosys.log", "-p", script], workdir, "yosys.out")
    return parse_yosys((Path(workdir) / "yosys.log").read_text())


def reset_test(workdir, rtl=RTL):
    (Path(workdir) / "timescale.f").write_text("+timescale+1ps/1ps\n")
    command = ["iverilog", "-g2012", "-c", "timescale.f", "-o", "reset_test.vvp",
               *map(str, sources(rtl)), str(TB / "reset_test.sv")]
    execute(command, workdir, "reset_build.log")
    log = execute(["vvp", "-n", "reset_test.vvp"], workdir, "reset_test.log")
    return parse_figure(log, "reset_unknowns")


def cocotb_cases(workdir):
    """The cocotb run goes in a child process so that a hang ends in a
    time-out rather than stopping the bench."""
    log = execute([sys.executable, str(Path(__file__).resolve()), "--simulate",
                   "--workdir", str(workdir)], workdir, "cocotb.out")
    if "cocotb run complete" not in log:
        raise BenchError("cocotb run did not complete")
    expected = case_names()
    return parse_results(Path(workdir) / "cocotb" / "results.xml", expected), expected


def simulate(workdir):
    from cocotb_tools.runner import get_runner

    for path in (str(TB), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    build = Path(workdir) / "cocotb"
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=build, always=True,
                 timescale=("1ps", "1ps"), build_args=["-g2012"],
                 log_file=build / "build.log")
    runner.test(test_module="cases", hdl_toplevel=TOP, build_dir=build, test_dir=build,
                results_xml=str((build / "results.xml").resolve()), seed=SEED,
                log_file=build / "test.log")
    print("cocotb run complete")


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR")
                        or str(ROOT / "build" / "logic_part"))
    parser.add_argument("--simulate", action="store_true", help=argparse.SUPPRESS)
    args = parser.parse_args()
    workdir = Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    if args.simulate:
        simulate(workdir)
        return 0

    start = os.times()
    try:
        require(["yosys", "iverilog", "vvp"])
        try:
            import cocotb_tools.runner  # noqa: F401
        except ImportError as exc:
            raise BenchError("cocotb is not installed") from exc

        latches, warnings, lines = synthesis(workdir)
        unknowns = reset_test(workdir)
        failed, cases = cocotb_cases(workdir)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    end = os.times()
    cpu = (end.user - start.user + end.system - start.system
           + end.children_user - start.children_user
           + end.children_system - start.children_system)

    for name in failed:
        print(f"# failed case: {name}")
    for line in lines:
        print(f"# yosys: {line.strip()}")
    print(f"failures = {len(failed)}")
    print(f"cases = {len(cases)}")
    print(f"reset_unknowns = {unknowns}")
    print(f"yosys_latches = {latches}")
    print(f"yosys_warnings = {warnings}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
