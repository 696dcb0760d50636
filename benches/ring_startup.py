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
BAND         = 32           # band held while the bias starts
ENABLE_AT    = 0.2e-9       # s
RELEASE_AT   = 3.0e-9       # s, start falls
STOP         = 8.0e-9       # s, band 32 runs at about 1.8 GHz at ss and 125 C
WINDOW       = 4.0e-9       # s, oscillation is judged after this
MIN_CYCLES   = 5
MIN_SWING    = 0.4          # V, peak to peak of ph0 - ph4
HOLD_FROM    = 2.5e-9       # s, the held ring must be still from here to release
MAX_RIPPLE   = 0.1          # V, peak to peak of ph0 - ph4 while held
STEP         = 2e-12        # s
EDGE         = 20e-12       # s, control edges
TAP_LOAD     = 2.5e-15      # F, outbuf input, divider or its dummy, wire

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
def copy_lines(tag, start_source, vdd):
    bits = " ".join(f"{tag}b{b}" for b in range(6))
    ties = "\n".join(f"Rb{b}{tag} {'vdd' if (BAND >> b) & 1 else 'vss'} {tag}b{b} 1k"
                     for b in range(6))
    taps = "\n".join(f"Xtap{k}{tag} {tag}p{k} {tag}p{(k + 4) % 8} {tag}t{k} vdd vss "
                     f"tapstage\nCt{k}{tag} {tag}t{k} 0 {{{TAP_LOAD * 1e15:g}f*cscale}}"
                     for k in (0, 2, 4, 6))
    return f"""
* {tag}
Rst{tag} {start_source} {tag}st 1k
Cst{tag} {tag}st 0 1f
{ties}
Xbias{tag} vc ring_en {tag}vtop {tag}vrep {tag}vbp {tag}vbn vdd vss bias
Cvbp{tag} {tag}vbp 0 {{2f*cscale}}
Cvbn{tag} {tag}vbn 0 {{2f*cscale}}
Xring{tag} {tag}vtop injoff {tag}st {bits}
+ {tag}p0 {tag}p1 {tag}p2 {tag}p3 {tag}p4 {tag}p5 {tag}p6 {tag}p7 vss ring
{taps}
"""


def startup_deck(temp, netlist_path, vdd):
    rise = f"{ENABLE_AT:.4g} 0 {ENABLE_AT + EDGE:.4g} {vdd}"
    fall = f"0 {vdd} {RELEASE_AT:.4g} {vdd} {RELEASE_AT + EDGE:.4g} 0"
    return f"""* jacamar ring start-up bench
{sim.header(temp=temp)}
.include {netlist_path}
.options method=trap

vsup vdd 0 {{vdd}}
vgnd vss 0 0

* controls through a source resistance
ven  ensrc 0 pwl(0 0 {rise})
Ren  ensrc ring_en 1k
Cen  ring_en 0 1f
vst  stsrc 0 pwl({fall})
vvc  vcsrc 0 {{0.5*vdd}}
Rvc  vcsrc vc 1k
Cvc  vc 0 1f
Rinj vss injoff 1k
{copy_lines('h', 'stsrc', vdd)}
{copy_lines('f', 'vss', vdd)}
.control
set wr_singlescale
set wr_vecnames
tran {STEP:.4g} {STOP:.4g} 0 {STEP:.4g}
let held = v(hp0) - v(hp4)
let free = v(fp0) - v(fp4)
wrdata startup.txt held free v(hvtop) v(fvtop)
echo jacamar_done
.endc
.end
"""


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
    vdd = sim.supply()
    text = source_netlist()

    failures_held, failures_free, cpu = 0, 0, 0.0
    for seed in SEEDS:
        workdir = root / f"seed{seed}"
        workdir.mkdir(parents=True, exist_ok=True)
        netlist_path = workdir / "cells_mismatch.sp"
        netlist_path.write_text(with_mismatch(text, seed))
        _, seconds = sim.run(startup_deck(temp, netlist_path, vdd), workdir, "startup")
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
