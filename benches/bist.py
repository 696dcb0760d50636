#!/usr/bin/env python3
# =============================================================================
# bist.py                  built-in self-test as production test reads it
# =============================================================================
"""Self-test with no fast probe: the frequency count from the COUNT register
and the quadrature reading from the monitor chain's readout codes.

COUNT comes from the control logic in Icarus around the loop model (the
logic bench's plant, typical parameters). The quadrature reading comes from
one transient of the monitor chain on transistors at the corner in CORNER,
read only through the comparator's out at the readout's sample times.
Run as `CORNER=tt python3 benches/bist.py [--workdir DIR]`.
"""

import argparse
import json
import os
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
TB = ROOT / "tb"
sys.path.insert(0, str(BENCHES))
import logic_bench  # noqa: E402
import monitor_bench as mb  # noqa: E402
import sim  # noqa: E402

WORK = ROOT / "build" / "bist"
RESULT = "bist_count.json"
SEED = 5300
LOCK_LIMIT = 800            # reference cycles
WINDOW = 64                 # reference cycles of one count
COUNT_TOLERANCE = 1
QUADRATURE_LIMIT = 4.0      # deg, the specification's quadrature error
INPUT_SKEW = 0.0            # deg, clocks fed to the buffers


class BistError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Frequency count, cocotb side
# -----------------------------------------------------------------------------
try:
    import cocotb
except ImportError:         # the parent process needs no cocotb
    cocotb = None

if cocotb is not None:
    @cocotb.test(timeout_time=40, timeout_unit="us")
    async def count_after_lock(dut):
        from harness import COUNT, LOCKED, STATUS, Bench, Plant

        bench = await Bench.start(dut, Plant(SEED))
        locked = await bench.until(lambda b: b.mode() == LOCKED and b.locks[-1] == 1,
                                   LOCK_LIMIT)
        # one more whole window, so COUNT holds a window taken in lock
        await bench.cycles(WINDOW + 8)
        count = await bench.read(COUNT)
        status = await bench.read(STATUS)
        Path(RESULT).write_text(json.dumps({"locked": bool(locked), "count": count,
                                            "status": status, "cycles": bench.cycle}))


def simulate(workdir):
    from cocotb_tools.runner import get_runner

    for path in (str(TB), str(ROOT), str(BENCHES)):
        if path not in sys.path:
            sys.path.insert(0, path)
    build = Path(workdir) / "cocotb"
    runner = get_runner("icarus")
    runner.build(sources=logic_bench.sources(), hdl_toplevel=logic_bench.TOP,
                 build_dir=build, always=True, timescale=("1ps", "1ps"),
                 build_args=["-g2012"], log_file=build / "build.log")
    runner.test(test_module="bist", hdl_toplevel=logic_bench.TOP, build_dir=build,
                test_dir=build, results_xml=str((build / "results.xml").resolve()),
                seed=SEED, log_file=build / "test.log")
    print("cocotb run complete")


def read_count(path):
    """COUNT, lock flag and STATUS from the cocotb run's result file."""
    path = Path(path)
    if not path.exists():
        raise BistError(f"missing count result {path}")
    try:
        values = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise BistError(f"{path}: unparsed result") from exc
    for key in ("locked", "count", "status"):
        if key not in values:
            raise BistError(f"{path}: no {key}")
    if not isinstance(values["count"], int) or isinstance(values["count"], bool):
        raise BistError(f"{path}: COUNT is not a known integer: {values['count']!r}")
    return values


def frequency_count(workdir):
    workdir = Path(workdir).resolve()
    result = workdir / "cocotb" / RESULT
    if result.exists():
        result.unlink()
    log = logic_bench.execute([sys.executable, str(Path(__file__).resolve()), "--simulate",
                               "--workdir", str(workdir)], workdir, "cocotb.out")
    if "cocotb run complete" not in log:
        raise BistError("cocotb run did not complete")
    return read_count(result)


# -----------------------------------------------------------------------------
# Quadrature reading through the chain
# -----------------------------------------------------------------------------
def quadrature(workdir, vdd):
    """MON code and reading of the chain without mismatch at INPUT_SKEW. The
    split model only predicts the decisions that the replay starts from."""
    from concurrent.futures import ThreadPoolExecutor

    resistance = 50e3 * float(sim.corner().get("params", {}).get("rscale", 1.0))
    mb.seed_cells(workdir, None)
    with ThreadPoolExecutor(max_workers=mb.WORKERS) as pool:
        taps, leak = mb.string_case(workdir, None, 0, vdd)
        trips = mb.comparator_trips(workdir, [None], vdd, pool)
        _, xor_mean = mb.xor_case(workdir, None, INPUT_SKEW, vdd)
    trip = {swap: [trips[(None, swap, c)] for c in mb.COMMON] for swap in (0, 1)}
    levels = [c * vdd for c in mb.COMMON]
    average = mb.settled_average(xor_mean, leak, resistance)
    model = (taps, levels, trip)
    result, trials, decisions, runs, _, _ = mb.whole_run(workdir, INPUT_SKEW, average, model, vdd)
    first = sum(1 << (5 - k) for k in range(6) if decisions[k])
    return result, (first, result - first), mb.reading_deg(result), runs


def judge(count, reading):
    """Rows of the self-test table as (name, value, limit, passed)."""
    rows = [("frequency count (COUNT)", f"{count['count']}",
             f"{WINDOW} +- {COUNT_TOLERANCE}",
             abs(count["count"] - WINDOW) <= COUNT_TOLERANCE),
            ("lock flag", "1" if count["locked"] else "0", "1", bool(count["locked"])),
            ("quadrature (MON)", f"{reading:+.2f} deg", f"within {QUADRATURE_LIMIT:g} deg",
             abs(reading) <= QUADRATURE_LIMIT)]
    return rows


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--simulate", action="store_true", help=argparse.SUPPRESS)
    args = parser.parse_args()
    corner = sim.corner()["name"]
    work = Path(os.environ.get("SIGNOFF_DIR") or args.workdir or WORK / corner).resolve()
    work.mkdir(parents=True, exist_ok=True)
    if args.simulate:
        simulate(work)
        return 0

    before = os.times()
    logic_bench.require(["iverilog", "vvp", "ngspice"])
    if not os.environ.get("SIGNOFF_NETLIST"):
        sim.snapshot(work)
    vdd = sim.supply()
    count = frequency_count(work)
    result, codes, reading, runs = quadrature(work, vdd)
    rows = judge(count, reading)
    after = os.times()
    cpu = (after.user - before.user + after.system - before.system
           + after.children_user - before.children_user
           + after.children_system - before.children_system)

    print(f"# self-test at {corner}, vdd {vdd} V: COUNT from the logic around the model "
          f"(typical parameters), MON from the monitor chain (schematic, no mismatch) "
          f"with clocks at {INPUT_SKEW:+g} deg")
    print(f"# {'test':<26} {'value':>11}  {'limit':<15} result")
    for name, value, limit, passed in rows:
        print(f"# {name:<26} {value:>11}  {limit:<15} {'pass' if passed else 'FAIL'}")
    print(f"# MON {result}, codes {codes[0]} and {codes[1]} with swap low and high, "
          f"{runs} chain run(s)")
    failures = sum(1 for row in rows if not row[3])
    print(f"bist_count = {count['count']}")
    print(f"bist_quadrature_deg = {reading:.3f}")
    print(f"bist_failures = {failures}")
    print(f"cpu_s = {cpu:.1f}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimError, mb.BenchError, BistError, logic_bench.BenchError, ValueError) as exc:
        print(f"bist: {exc}", file=sys.stderr)
        sys.exit(1)
