#!/usr/bin/env python3
# =============================================================================
# divider_bench.py         divider count, top frequency and supply current
# =============================================================================
"""Transient bench of the TSPC divider at the corner in CORNER.

Three dividers (N = 8, 10, 12) run side by side from their own 100 ohm clock
sources. Each run releases rst at a set phase of the clk period (DIV_PHASE,
0.75 is mid low phase) and checks that the first div_pfd rising edge comes on
clk edge N after the release and every later one N edges on. DIV_FREQS lists
the clock frequencies in GHz. The deck is benches/divider_tran.sp.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

DECK = Path(__file__).resolve().parent / "divider_tran.sp"
CELLS = ["divider"]
RATIOS = {8: (0, 0), 10: (1, 0), 12: (0, 1)}     # sel0, sel1 as written in the deck
DELAY = 50e-12


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def params(freq, periods=2, phase=0.75):
    period = 1.0 / freq
    release = DELAY + 3 * period + phase * period
    stop = release + (periods * 12 + 2) * period
    return {"freq": freq, "phase": phase, "periods": periods, "delay": DELAY,
            "release": release, "stop": stop}


def deck(freq, periods=2, phase=0.75):
    values = params(freq, periods, phase)
    return sim.render(DECK, values, sim.netlist(CELLS)), values["stop"], values["release"]


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------
def rising(time, wave, level):
    """Times where wave rises through level, linearly interpolated."""
    above = wave >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    w0, w1 = wave[index], wave[index + 1]
    return t0 + (level - w0) * (t1 - t0) / (w1 - w0)


def check(time, clk, out, release, ratio, vdd):
    """Edge count of the first output edge and whether every period is N."""
    edges = rising(time, clk, vdd / 2)
    edges = edges[edges > release]
    outs = rising(time, out, vdd / 2)
    outs = outs[outs > release]
    if len(outs) < 2 or out.max() < 0.9 * vdd:
        return None, False
    counts = [int(np.sum(edges < t)) for t in outs]
    spacing = np.diff(counts)
    return counts[0], bool(np.all(spacing == ratio)) and counts[0] == ratio


def supply_current(time, current, start, stop):
    mask = (time >= start) & (time <= stop)
    return -np.trapezoid(current[mask], time[mask]) / (time[mask][-1] - time[mask][0])


def run_point(freq, workdir, name, phase):
    text, stop, release = deck(freq, phase=phase)
    log, cpu = sim.run(text, workdir, name)
    table = sim.read_table(Path(workdir) / "out.txt", stop=stop)
    vdd = sim.supply()
    result = {}
    for ratio in RATIOS:
        count, ok = check(table["time"], table[f"v(clk{ratio})"], table[f"v(div_pfd{ratio})"],
                          release, ratio, vdd)
        outs = rising(table["time"], table[f"v(div_pfd{ratio})"], vdd / 2)
        outs = outs[outs > release]
        current = None
        if len(outs) >= 2:
            current = supply_current(table["time"], table[f"i(vsup{ratio})"], outs[0], outs[-1])
        result[ratio] = (count, ok, current)
    return result, cpu


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args()
    entry = sim.corner()
    name = entry["name"]
    workdir = Path(os.environ.get("SIGNOFF_DIR") or args.workdir
                   or sim.ROOT / "build" / "divider" / f"{name}_{entry['temp']:g}C")
    freqs = [float(f) * 1e9 for f in os.environ.get(
        "DIV_FREQS", "3.2 4.8 5.3 6.0 7.0 8.0 9.0 10.0").split()]
    phase = float(os.environ.get("DIV_PHASE", "0.75"))
    total = 0.0
    top = {ratio: 0.0 for ratio in RATIOS}
    failed = {ratio: False for ratio in RATIOS}
    for freq in freqs:
        result, cpu = run_point(freq, workdir, f"div_{freq / 1e9:.1f}", phase)
        total += cpu
        for ratio, (count, ok, current) in result.items():
            amps = f"{current * 1e6:7.1f} uA" if current is not None else "      -"
            print(f"# {name} {freq / 1e9:5.2f} GHz N={ratio:2d} first edge {count} "
                  f"{'ok' if ok else 'FAIL'} {amps}")
            if ok and not failed[ratio]:
                top[ratio] = freq
            if not ok:
                failed[ratio] = True
    for ratio in RATIOS:
        print(f"fmax_ghz_n{ratio} = {top[ratio] / 1e9:.2f}")
    print(f"cpu_s = {total:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimError, ValueError) as exc:
        print(f"divider_bench: {exc}", file=sys.stderr)
        sys.exit(1)
