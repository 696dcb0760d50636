#!/usr/bin/env python3
# =============================================================================
# crossings.py             block benches at the corner crossings
# =============================================================================
"""Runs the block benches where process, temperature, supply and passives
cross, and judges their figures against the specification rows.

Run as `python3 benches/crossings.py` from the project root. Each bench and
crossing gets its own folder under build/crossings/, at most two run at once,
and the judged table goes to build/crossings/table.rst. `--judge` reads the
folders of an earlier run again without simulating.
"""

import argparse
import hashlib
import math
import os
import re
import resource
import signal
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH_DIR = ROOT / "benches"
WORKDIR = ROOT / "build" / "crossings"
SPEC_FILES = [ROOT / "signoff" / "jacamar.toml", ROOT / "signoff" / "jacamar.limits.toml"]
JOBS = 2


class CrossingError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Crossings and benches
# -----------------------------------------------------------------------------
# name: (corner, label, environment)
CROSSINGS = {
    "ss_m40":     ("ss", "ss, -40 C, 0.665 V, RC 1.2",
                   {"SIGNOFF_TEMP": "-40"}),
    "ff_125_lowv": ("ff", "ff, 125 C, 0.665 V, RC 0.8",
                    {"SIGNOFF_TEMP": "125", "SIGNOFF_VDD": "0.665"}),
    "ss_rc08":    ("ss", "ss, 125 C, 0.665 V, RC 0.8",
                   {"JACAMAR_RSCALE": "0.8", "JACAMAR_CSCALE": "0.8"}),
    "ff_rc12":    ("ff", "ff, -40 C, 0.735 V, RC 1.2",
                   {"JACAMAR_RSCALE": "1.2", "JACAMAR_CSCALE": "1.2"}),
}
PASSIVE = ["ss_rc08", "ff_rc12"]

# the specification corners, run only with --corners as a reference
CORNERS = {
    "tt": ("tt", "tt, 25 C, 0.70 V, RC 1.0", {}),
    "ss": ("ss", "ss, 125 C, 0.665 V, RC 1.2", {}),
    "ff": ("ff", "ff, -40 C, 0.735 V, RC 0.8", {}),
}

# name: (block, script, figure prefix, cells in netlist order, crossings, minutes)
# The prefix is the sign-off bench whose rows the figures feed. The start-up
# bench prints its figures with their own prefix and feeds no row.
BENCHES = {
    "ring":       ("ring and crossing stage", "ring.py", "ring",
                   ["filter", "bias", "ring", "tapstage"], PASSIVE, 60),
    "startup":    ("ring start-up", "ring_startup.py", None,
                   ["ring", "bias", "tapstage"], PASSIVE, 45),
    "chargepump": ("charge pump", "chargepump_bench.py", "chargepump",
                   ["bias", "chargepump", "filter"], PASSIVE, 45),
    "pfd":        ("PFD", "pfd_bench.py", "pfd",
                   ["tapstage", "divbuf", "divider", "pfd"], list(CROSSINGS), 30),
    "divider":    ("divider", "divider_bench.py", "divider",
                   ["divider"], list(CROSSINGS), 40),
    "pulsegen":   ("reference buffer and pulse generator", "pulsegen_bench.py", "pulsegen",
                   ["refbuf", "pulsegen", "tapstage"], list(CROSSINGS), 30),
    "outbuf":     ("output buffer", "outbuf_bench.py", "outbuf",
                   ["outbuf"], list(CROSSINGS), 10),
    "monitor":    ("quadrature monitor", "monitor_bench.py", "monitor",
                   ["outbuf", "monitor", "dac", "comparator"], list(CROSSINGS), 60),
}
REFERENCE_BENCHES = ["pfd", "divider", "pulsegen", "outbuf"]

# Every inherited setting that would move a run is cleared first.
CLEARED = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP",
           "SIGNOFF_VDD", "SIGNOFF_DIR", "JACAMAR_RSCALE", "JACAMAR_CSCALE",
           "CORNER", "WIRE", "DIV_FREQS", "DIV_PHASE")


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
ASSIGNMENT = re.compile(r"^([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$")


def parse_figures(text):
    """Figures printed as bare `name = number` lines. Comment lines (#) and
    free text are skipped. An assignment whose value is not a finite number,
    or a name printed twice, raises CrossingError."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        match = ASSIGNMENT.match(stripped)
        if not match:
            continue
        name, value = match.groups()
        try:
            figure = float(value)
        except ValueError:
            raise CrossingError(f"line {number}: unparsed figure {stripped!r}") from None
        if not math.isfinite(figure):
            raise CrossingError(f"line {number}: figure {name} is {value}")
        if name in figures:
            raise CrossingError(f"line {number}: figure {name} printed twice")
        figures[name] = figure
    return figures


def figure_key(prefix, name):
    return name if "." in name or prefix is None else f"{prefix}.{name}"


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------
def load_rows(paths=SPEC_FILES):
    """Every [[spec]] row of the given TOML files, in file order."""
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        for row in table.get("spec", []):
            if "figure" not in row or "name" not in row:
                raise CrossingError(f"{path}: spec row without name or figure")
            if "min" not in row and "max" not in row:
                raise CrossingError(f"{path}: row {row['name']} has no limit")
            rows.append(row)
    return rows


def rows_for(rows, key, corner):
    return [r for r in rows if r["figure"] == key
            and ("corners" not in r or corner in r["corners"])]


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}" if low != high else f"= {low:g}"
    return f">= {low:g}" if low is not None else f"<= {high:g}"


def met(value, row):
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    return True


def judge(bench, crossing, outcome, rows):
    """Table rows of one run: block, crossing, row, figure, value, limit,
    status. A run that failed gives one FAIL row, and a figure that a row
    needs and the run did not print gives a FAIL row of its own."""
    block, _, prefix, _, _, _ = BENCHES[bench]
    corner, label, _ = (CROSSINGS | CORNERS)[crossing]
    if outcome.get("error"):
        return [(block, label, "-", "-", "-", "-", f"FAIL: {outcome['error']}")]
    figures = outcome["figures"]
    if prefix is None or not any(r["figure"].startswith(prefix + ".") for r in rows):
        return [(block, label, "-", f"{len(figures)} figures", "-", "-", "ran, no row")]
    table = []
    printed = {figure_key(prefix, n): v for n, v in figures.items()}
    fed = [r for r in rows if r["figure"].startswith(prefix + ".")
           and ("corners" not in r or corner in r["corners"])]
    for row in fed:
        name = row["figure"]
        tag = row["name"] + (" (stretch)" if row.get("stretch") else "")
        if name not in printed:
            table.append((block, label, tag, name, "-", limit_text(row),
                          "FAIL: figure missing"))
            continue
        value = printed[name]
        table.append((block, label, tag, name, f"{value:.4g}", limit_text(row),
                      "met" if met(value, row) else "missed"))
    return table


def outcome_of(stdout, returncode, stderr=""):
    """Figures of a finished run, or the error that stops it being judged."""
    if returncode != 0:
        lines = [l.strip() for l in stderr.splitlines() if l.strip()]
        reason = lines[-1] if lines else "no message"
        return {"error": f"exit {returncode}: {reason[:160]}"}
    try:
        figures = parse_figures(stdout)
    except CrossingError as exc:
        return {"error": str(exc)}
    if not figures:
        return {"error": "no figures printed"}
    return {"figures": figures}


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------
def rst_table(headers, rows):
    """A simple rst table. Empty cells become '-' so that no row reads as a
    continuation line."""
    cells = [[str(c) if str(c) else "-" for c in row] for row in rows]
    widths = [max(len(h), *(len(r[i]) for r in cells)) if cells else len(h)
              for i, h in enumerate(headers)]
    rule = "  ".join("=" * w for w in widths)

    def line(values):
        return "  ".join(v.ljust(w) for v, w in zip(values, widths)).rstrip()

    out = [rule, line(headers), rule]
    out += [line(r) for r in cells]
    out.append(rule)
    return "\n".join(out) + "\n"


def figures_table(bench, runs):
    """Every figure of one bench against its crossings, one column each."""
    _, _, prefix, _, _, _ = BENCHES[bench]
    names = []
    for outcome in runs.values():
        for name in outcome.get("figures", {}):
            if name not in names:
                names.append(name)
    headers = ["figure"] + list(runs)
    rows = []
    for name in names:
        row = [figure_key(prefix, name)]
        for outcome in runs.values():
            value = outcome.get("figures", {}).get(name)
            row.append("FAIL" if "error" in outcome else
                       "missing" if value is None else f"{value:.4g}")
        rows.append(row)
    return rst_table(headers, rows)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def snapshot(workdir):
    """One netlist a bench from spice/, cells in the bench's own order, so that
    every run reads the same cells while the sources are edited."""
    target = workdir / "netlists"
    target.mkdir(parents=True, exist_ok=True)
    digests = {}
    for bench, (_, _, _, cells, _, _) in BENCHES.items():
        texts = []
        for cell in cells:
            text = (ROOT / "spice" / f"{cell}.sp").read_text()
            digests[cell] = hashlib.sha256(text.encode()).hexdigest()[:12]
            texts.append(text + "\n")
        (target / f"{bench}.sp").write_text("".join(texts))
    (target / "sha256.txt").write_text(
        "".join(f"{cell} {digest}\n" for cell, digest in sorted(digests.items())))
    return digests


def recorded_digests(workdir):
    path = workdir / "netlists" / "sha256.txt"
    if not path.exists():
        return {}
    return dict(line.split() for line in path.read_text().splitlines() if line.strip())


def environment(bench, crossing, folder, netlists):
    corner, _, extra = (CROSSINGS | CORNERS)[crossing]
    env = {k: v for k, v in os.environ.items() if k not in CLEARED}
    env.update(extra)
    env["CORNER"] = corner
    env["SIGNOFF_DIR"] = str(folder)
    env["SIGNOFF_NETLIST"] = str(netlists / f"{bench}.sp")
    return env


def run_one(bench, crossing, workdir, netlists, log):
    """Run one bench at one crossing in its own folder. Writes stdout.txt,
    stderr.txt and status.txt (the exit code or 'timeout')."""
    _, script, _, _, _, minutes = BENCHES[bench]
    folder = (workdir / f"{bench}_{crossing}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("stdout.txt", "stderr.txt", "status.txt"):
        (folder / name).unlink(missing_ok=True)
    env = environment(bench, crossing, folder, netlists)
    start = time.time()
    log(f"start {bench} {crossing}")

    # own session, so that a time-out ends the bench and its ngspice alike
    proc = subprocess.Popen([sys.executable, str(BENCH_DIR / script)], cwd=ROOT, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                            start_new_session=True)
    try:
        stdout, stderr = proc.communicate(timeout=minutes * 60)
        status = str(proc.returncode)
    except subprocess.TimeoutExpired:
        os.killpg(proc.pid, signal.SIGKILL)
        stdout, stderr = proc.communicate()
        status = "timeout"
    (folder / "stdout.txt").write_text(stdout)
    (folder / "stderr.txt").write_text(stderr)
    (folder / "status.txt").write_text(status + "\n")
    log(f"end   {bench} {crossing}: {status} after {time.time() - start:.0f} s")
    return read_run(folder, minutes)


def read_run(folder, minutes=None):
    """Outcome of a run folder written by run_one."""
    status_file = folder / "status.txt"
    if not status_file.exists():
        return {"error": "not run"}
    status = status_file.read_text().strip()
    stdout = (folder / "stdout.txt").read_text() if (folder / "stdout.txt").exists() else ""
    stderr = (folder / "stderr.txt").read_text() if (folder / "stderr.txt").exists() else ""
    if status == "timeout":
        return {"error": f"time-out after {minutes} min" if minutes else "time-out"}
    try:
        code = int(status)
    except ValueError:
        return {"error": f"unreadable status {status!r}"}
    return outcome_of(stdout, code, stderr)


def plan(selected, with_corners):
    jobs = []
    for bench in selected:
        for crossing in BENCHES[bench][4]:
            jobs.append((bench, crossing))
    if with_corners:
        jobs += [(b, c) for b in REFERENCE_BENCHES if b in selected for c in CORNERS]
    return jobs


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def write_tables(workdir, jobs, outcomes, rows, digests):
    judged = []
    for bench, crossing in jobs:
        if crossing in CROSSINGS:
            judged += judge(bench, crossing, outcomes[(bench, crossing)], rows)
    headers = ["block", "crossing", "row", "figure", "value", "limit", "status"]
    text = rst_table(headers, judged)
    (workdir / "table.rst").write_text(text)

    parts = []
    for bench in BENCHES:
        runs = {c: outcomes[(b, c)] for b, c in jobs if b == bench}
        if runs:
            title = f"{bench} ({BENCHES[bench][0]})"
            parts.append(f"{title}\n{'-' * len(title)}\n\n{figures_table(bench, runs)}")
    cells = ", ".join(f"{cell} {digest}" for cell, digest in sorted(digests.items()))
    cells = cells or "not recorded"
    (workdir / "figures.rst").write_text(f"Netlists (sha256): {cells}\n\n" + "\n".join(parts))
    return judged


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workdir", default=str(WORKDIR))
    parser.add_argument("--benches", default=",".join(BENCHES),
                        help="comma-separated subset of " + ",".join(BENCHES))
    parser.add_argument("--corners", action="store_true",
                        help="also run the block benches at tt, ss and ff for reference")
    parser.add_argument("--judge", action="store_true",
                        help="judge the folders of an earlier run without simulating")
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args()
    if not 1 <= args.jobs <= JOBS:
        raise CrossingError(f"--jobs must be 1 to {JOBS}")
    selected = [b.strip() for b in args.benches.split(",") if b.strip()]
    unknown = [b for b in selected if b not in BENCHES]
    if unknown:
        raise CrossingError(f"unknown benches {unknown}")

    workdir = Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    rows = load_rows()
    jobs = plan(selected, args.corners)
    lock = threading.Lock()

    def log(message):
        with lock:
            print(f"# {time.strftime('%H:%M:%S')} {message}", flush=True)

    # run or reread
    if args.judge:
        digests = recorded_digests(workdir)
        outcomes = {(b, c): read_run(workdir / f"{b}_{c}", BENCHES[b][5]) for b, c in jobs}
    else:
        digests = snapshot(workdir)
        netlists = workdir / "netlists"
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {job: pool.submit(run_one, *job, workdir, netlists, log) for job in jobs}
        outcomes = {job: future.result() for job, future in futures.items()}

    judged = write_tables(workdir, jobs, outcomes, rows, digests)
    for row in judged:
        print("# " + "  ".join(str(c) for c in row))
    failed = [job for job, o in outcomes.items() if "error" in o]
    missed = [r for r in judged if r[-1] == "missed"]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"runs = {len(jobs)}")
    print(f"runs_failed = {len(failed)}")
    print(f"rows_missed = {len(missed)}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 1 if failed or any(r[-1].startswith("FAIL") for r in judged) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossingError, OSError, tomllib.TOMLDecodeError) as exc:
        print(f"crossings: {exc}", file=sys.stderr)
        sys.exit(1)
