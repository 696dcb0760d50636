#!/usr/bin/env python3
# =============================================================================
# quadrature_loop.py       one mismatch seed of the quadrature bench in the loop
# =============================================================================
"""Runs the whole loop bench on a copy of the project whose ring, bias,
crossing stages and output buffers carry the delvtrand of one quadrature
seed, and prints the loop's I to Q error beside the seed's number.

Run as `CORNER=tt python3 benches/quadrature_loop.py --seed 0`.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import quadrature   # noqa: E402
import sim          # noqa: E402

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


# -----------------------------------------------------------------------------
# Mismatched copy of the project
# -----------------------------------------------------------------------------
def retarget(top, copies):
    """jacamar.sp with each mismatched instance on its own cell copy."""
    lines = quadrature.statements(top)
    found = set()
    for k, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() in copies:
            lines[k] = " ".join(words[:-1] + [copies[words[0].lower()]])
            found.add(words[0].lower())
    missing = sorted(set(copies) - found)
    if missing:
        raise ValueError(f"top level has no instance {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def mismatched_tree(root, target, index):
    """A copy of benches/, spice/, signoff/ and model/ under target in which
    the ring and bias cells are the seed's and every crossing stage and
    output buffer of the top level has its own copy of the seed's cell."""
    for folder in ("benches", "spice", "signoff", "model"):
        shutil.copytree(root / folder, target / folder, dirs_exist_ok=True,
                        ignore=shutil.ignore_patterns("__pycache__"))
    cells = quadrature.subcircuits("".join(
        (root / "spice" / f"{cell}.sp").read_text() for cell in quadrature.CELLS))
    shifts = quadrature.draw_shifts(cells, index)

    # one instance each: the cell itself carries the seed, so the loop
    # bench's ring runs for the band search see it too
    for instance, cell in (("xring", "ring"), ("xbias", "bias")):
        head, body = cells[cell]
        (target / "spice" / f"{cell}.sp").write_text(
            quadrature.mismatched_cell(head, body, cell, shifts[instance]))

    per_instance = [(i, c) for i, c in quadrature.MISMATCHED if c not in ("ring", "bias")]
    text, names = quadrature.mismatch_netlist(cells, shifts, per_instance)
    top = (root / "spice" / "jacamar.sp").read_text()
    (target / "spice" / "jacamar.sp").write_text(
        text + retarget(top, {i.lower(): n for i, n in names.items()}))
    return shifts


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------
def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seed", type=int, default=0, help="quadrature seed index")
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args()
    if not 0 <= args.seed < len(quadrature.SEEDS):
        raise ValueError(f"seed {args.seed} outside 0 to {len(quadrature.SEEDS) - 1}")
    corner = sim.corner()["name"]
    name = quadrature.SEEDS[args.seed]
    workdir = Path(args.workdir or sim.ROOT / "build" / "quadloop" / f"{corner}_{name}").resolve()
    if workdir.exists():
        shutil.rmtree(workdir)
    tree = workdir / "tree"
    mismatched_tree(sim.ROOT, tree, args.seed)

    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env["CORNER"] = corner
    proc = subprocess.run([sys.executable, str(tree / "benches" / "loop.py"), "--mode", "loop",
                           "--workdir", str(workdir / "loop")],
                          capture_output=True, text=True, env=env)
    (workdir / "loop.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise sim.SimError(f"loop run of {name} failed:\n{proc.stderr[-2000:]}")
    found = figures(proc.stdout)
    for key in ("quadrature_rise_deg", "phase_drift_deg", "static_phase_deg", "cpu_s"):
        if key not in found:
            raise sim.SimError(f"loop run of {name} printed no {key}")
    print(f"seed = {args.seed}")
    print(f"loop_quadrature_rise_deg = {found['quadrature_rise_deg']:.3f}")
    print(f"loop_phase_drift_deg = {found['phase_drift_deg']:.3f}")
    print(f"loop_static_phase_deg = {found['static_phase_deg']:.2f}")
    print(f"cpu_s = {found['cpu_s']:.1f}")
    print(f"# {name} at {corner}: compare with the rise column of the quadrature bench's seed table")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimError, ValueError) as exc:
        print(f"quadrature_loop.py: {exc}", file=sys.stderr)
        sys.exit(1)
