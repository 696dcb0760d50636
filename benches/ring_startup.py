#!/usr/bin/env python3
# =============================================================================
# ring_startup.py          ring start-up from a cold vtop over mismatch
# =============================================================================
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ring  # noqa: E402
import sim   # noqa: E402

SEEDS        = range(8)
SIGMA_VT     = 0.012        # V for one fin, scaled by 1/sqrt(nfin)
RELEASE_AT   = 3.0e-9       # s, start falls
STOP         = 8.0e-9       # s, band 32 runs at about 1.8 GHz at ss and 125 C
WINDOW       = 4.0e-9       # s, oscillation is judged after this
MIN_CYCLES   = 5
MIN_SWING    = 0.4          # V, peak to peak of ph0 - ph4
HOLD_FROM    = 2.5e-9       # s, the held ring must be still from here to release
MAX_RIPPLE   = 0.1          # V, peak to peak of ph0 - ph4 while held
STEP         = 2e-12        # s
DECK         = Path(__file__).resolve().parent / "ring_startup_tran.sp"
VECTORS      = ["held", "free", "v(hvtop)", "v(fvtop)"]

DEVICE = re.compile(r"^(N\S*\s.*?\bnfin\s*=\s*(\d+))(.*)$", re.IGNORECASE)


# -----------------------------------------------------------------------------
# Mismatch
# -----------------------------------------------------------------------------
def with_mismatch(text, seed, sigma=SIGMA_VT):
    """Copy of a netlist with delvtrand on every transistor instance.

    Each device draws from a Gaussian of sigma / sqrt(nfin), in file order,
    from numpy's default_rng(seed). A device line without nfin raises.
    """
    rng = np.random.default_rng(seed)
    lines = []
    for line in text.splitlines():
        if line[:1] in ("N", "n"):
            match = DEVICE.match(line)
            if not match:
                raise ValueError(f"transistor without nfin: {line}")
            if "delvtrand" in line.lower():
                raise ValueError(f"delvtrand already set: {line}")
            nfin = int(match.group(2))
            shift = rng.normal(0.0, sigma / np.sqrt(nfin))
            line = f"{match.group(1)} delvtrand={shift:.6f}{match.group(3)}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def source_netlist():
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return "".join((sim.ROOT / "spice" / f"{c}.sp").read_text() + "\n"
                   for c in ("ring", "bias", "tapstage"))


# -----------------------------------------------------------------------------
# Oscillation check
# -----------------------------------------------------------------------------
def oscillates(time, signal, after=WINDOW, cycles=MIN_CYCLES, swing=MIN_SWING):
    """True when signal has at least `cycles` rising zero crossings after
    `after` and a peak-to-peak swing of at least `swing` there."""
    time, signal = ring.waveform(time, signal)
    window = time >= after
    if window.sum() < 2:
        raise ValueError("no samples in the judged window")
    part = signal[window]
    rises = np.count_nonzero((part[:-1] < 0) & (part[1:] >= 0))
    return bool(rises >= cycles and np.ptp(part) >= swing)


def still(time, signal, start=HOLD_FROM, stop=RELEASE_AT, ripple=MAX_RIPPLE):
    """True when signal stays within `ripple` peak to peak between start
    and stop. A hold too weak for the ring's pull-ups lets it run on.

    The window opens late because at ss and -40 C the bias takes about 2 ns
    to start, and the held state takes one step of about 0.2 V as vtop
    comes up."""
    time, signal = ring.waveform(time, signal)
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise ValueError("no samples in the hold window")
    return bool(np.ptp(signal[window]) <= ripple)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def deck_values():
    return {"release": f"{RELEASE_AT:.4g}", "step": f"{STEP:.4g}",
            "stop": f"{STOP:.4g}"}


def startup_deck(temp, netlist_path):
    """The start-up deck of one seed, on that seed's cells."""
    control = sim.control("run", VECTORS, "startup.txt",
                          "let held = v(hp0) - v(hp4)\nlet free = v(fp0) - v(fp4)")
    return sim.render(DECK, deck_values(), f".include {netlist_path}\n", control, temp)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--temp", type=float, default=None,
                        help="temperature override in C")
    parser.add_argument("--workdir", default=None,
                        help="run folder, default build/ring/startup_<corner>_<temp>")
    args = parser.parse_args()
    temp = args.temp
    if temp is None and os.environ.get("SIGNOFF_TEMP"):
        temp = float(os.environ["SIGNOFF_TEMP"])
    entry = sim.corner()
    label = f"{entry['name']}_{int(temp if temp is not None else entry['temp'])}"
    # ngspice runs inside each seed's folder, so the netlist path is absolute
    root = Path(os.environ.get("SIGNOFF_DIR") or args.workdir
                or sim.ROOT / "build" / "ring" / f"startup_{label}").resolve()
    start_cpu = os.times()
    text = source_netlist()

    failures_held, failures_free, cpu = 0, 0, 0.0
    for seed in SEEDS:
        workdir = root / f"seed{seed}"
        workdir.mkdir(parents=True, exist_ok=True)
        netlist_path = workdir / "cells_mismatch.sp"
        netlist_path.write_text(with_mismatch(text, seed))
        _, seconds = sim.run(startup_deck(temp, netlist_path), workdir, "startup")
        cpu += seconds
        table = sim.read_table(workdir / "startup.txt", stop=STOP)
        holds = still(table["time"], table["held"])
        held = oscillates(table["time"], table["held"])
        free = oscillates(table["time"], table["free"])
        failures_held += not (holds and held)
        failures_free += not free
        print(f"# seed {seed}  hold {'holds' if holds else 'escaped'}  "
              f"held {'runs' if held else 'stuck'}  "
              f"free {'runs' if free else 'stuck'}  "
              f"vtop {table['v(hvtop)'][-1]:.3f} V")

    end_cpu = os.times()
    cpu += end_cpu.user - start_cpu.user + end_cpu.system - start_cpu.system
    print(f"ring.startup_failures = {failures_held}")
    print(f"ring.startup_failures_without_hold = {failures_free}")
    print(f"ring.startup_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
