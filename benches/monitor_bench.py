#!/usr/bin/env python3
# =============================================================================
# monitor_bench.py         quadrature monitor transfer, ripple and leakage
# =============================================================================
"""Monitor bench: XOR average against skew, ripple, and idle leakage.

With no average current in the capacitor, the settled avg equals the mean of
xor_out over a period. The short run starts avg at the ideal value and reads
that mean and the ripple. `--settle` runs 4 RC instead and reads avg itself.
Run as `CORNER=tt python3 benches/monitor_bench.py [--settle] [--workdir DIR]`.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

WORK = sim.ROOT / "build" / "monitor"
FOUT = 4.8e9
PERIOD = 1 / FOUT
EDGE = 15e-12
SKEWS = (-20.0, 0.0, 20.0)
SHORT = 8e-9
SETTLE = 60e-9          # 4 RC
WINDOW = 20             # output periods averaged at the end


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def clock(name, node, delay, vdd):
    """A 15 ps edge source behind 100 ohm, with the rest of the 25 fF load."""
    width = PERIOD / 2 - EDGE
    return (f"V{name} {node}_src 0 PULSE(0 {vdd} {delay:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{width:.6e} {PERIOD:.6e})\n"
            f"R{name} {node}_src {node} 100\n"
            f"C{name} {node} 0 20f\n")


def transfer_deck(vdd, stop, start_value):
    deck = "monitor transfer\n" + sim.header() + sim.netlist(["monitor"])
    deck += "vsup vdd 0 {vdd}\nven en_src 0 {vdd}\nren en_src en 1k\n"
    start = 100e-12
    for k, skew in enumerate(SKEWS):
        q_delay = start + (90 + skew) / 360 * PERIOD
        deck += clock(f"i{k}", f"ci{k}", start, vdd)
        deck += clock(f"q{k}", f"cq{k}", q_delay, vdd)
        deck += clock(f"ib{k}", f"cib{k}", start + PERIOD / 2, vdd)
        deck += clock(f"qb{k}", f"cqb{k}", q_delay + PERIOD / 2, vdd)
        deck += f"Xmon{k} ci{k} cq{k} cib{k} cqb{k} en avg{k} vdd 0 monitor\n"
        deck += f".ic v(avg{k})={start_value(skew):.6f}\n"
    vectors = []
    for k in range(len(SKEWS)):
        vectors += [f"v(ci{k})", f"v(cq{k})", f"v(avg{k})", f"v(xmon{k}.xor_out)"]
    deck += ".options method=trap\n.save " + " ".join(vectors) + "\n"
    deck += sim.control(f"tran 0.5p {stop:.6e} 0 1p", vectors, "transfer.txt")
    deck += ".end\n"
    return deck


def leakage_deck(vdd):
    deck = "monitor idle\n" + sim.header() + sim.netlist(["monitor"])
    deck += "vmon vddm 0 {vdd}\nven en_src 0 0\nren en_src en 1k\n"
    deck += clock("i", "ci", 100e-12, vdd)
    deck += clock("q", "cq", 100e-12 + PERIOD / 4, vdd)
    deck += clock("ib", "cib", 100e-12 + PERIOD / 2, vdd)
    deck += clock("qb", "cqb", 100e-12 + 3 * PERIOD / 4, vdd)
    deck += "Xmon ci cq cib cqb en avg vddm 0 monitor\n"
    deck += ".ic v(avg)=0\n.options method=trap\n.save i(vmon) v(avg)\n"
    deck += sim.control("tran 0.5p 2n 0 1p", ["i(vmon)", "v(avg)"], "idle.txt")
    deck += ".end\n"
    return deck


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------
def crossings(time, wave, level, rising=True):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    result = []
    for i in index:
        if bool(above[i + 1]) != rising:
            continue
        frac = (level - wave[i]) / (wave[i + 1] - wave[i])
        result.append(time[i] + frac * (time[i + 1] - time[i]))
    return np.array(result)


def window_mean(time, wave, start, stop):
    mask = (time >= start) & (time <= stop)
    return np.trapezoid(wave[mask], time[mask]) / (time[mask][-1] - time[mask][0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--settle", action="store_true")
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR") or args.workdir or WORK)
    vdd = sim.supply()
    settle = args.settle
    if settle:
        stop, start_value = SETTLE, lambda skew: vdd / 2
    else:
        stop, start_value = SHORT, lambda skew: vdd * (90 + skew) / 180
    _, cpu_transfer = sim.run(transfer_deck(vdd, stop, start_value), work, "transfer")
    table = sim.read_table(work / "transfer.txt", stop=stop)
    time = table["time"]
    start = stop - WINDOW * PERIOD

    print(f"# corner {sim.corner()['name']}, vdd {vdd} V")
    print(f"# run {'4 RC from vdd/2' if settle else 'short, avg preset to ideal'}")
    print(f"# {'skew set':>9} {'direct':>8} {'avg':>9} {'ideal':>9} {'reading':>8} "
          f"{'error':>7} {'xor mean':>9} {'ripple':>8}")
    worst = 0.0
    settled = {}
    for k, skew in enumerate(SKEWS):
        rise_i = crossings(time, table[f"v(ci{k})"], vdd / 2)
        rise_q = crossings(time, table[f"v(cq{k})"], vdd / 2)
        rise_i = rise_i[rise_i > start]
        rise_q = rise_q[rise_q > start]
        count = min(len(rise_i), len(rise_q))
        if count < WINDOW - 2:
            raise sim.SimError(f"skew {skew}: too few clock edges")
        direct = np.mean((rise_q[:count] - rise_i[:count]) / PERIOD * 360 - 90)
        average = window_mean(time, table[f"v(avg{k})"], start, stop)
        xor_mean = window_mean(time, table[f"v(xmon{k}.xor_out)"], start, stop)
        mask = time >= start
        # ripple about the straight-line drift of the window
        fit = np.polyfit(time[mask], table[f"v(avg{k})"][mask], 1)
        ripple = np.ptp(table[f"v(avg{k})"][mask] - np.polyval(fit, time[mask]))
        ideal = vdd * (90 + direct) / 180
        reading = average / vdd * 180 - 90
        xor_reading = xor_mean / vdd * 180 - 90
        settled[skew] = xor_reading - direct if not settle else reading - direct
        worst = max(worst, abs(settled[skew]))
        print(f"# {skew:9.1f} {direct:8.3f} {average * 1e3:8.2f}m {ideal * 1e3:8.2f}m "
              f"{reading:8.3f} {reading - direct:7.3f} {xor_reading - direct:9.3f} "
              f"{ripple * 1e3:7.3f}m")
        label = f"{'m' if skew < 0 else 'p'}{abs(skew):g}"
        print(f"error_{label}_deg = {settled[skew]:.3f}")
        print(f"ripple_{label}_deg = {ripple / vdd * 180:.4f}")
    # the settled average, before the comparator and the string
    print(f"worst_error_deg = {worst:.3f}")
    if settle:
        print(f"cpu_s = {cpu_transfer:.1f}")
        return 0

    _, cpu_idle = sim.run(leakage_deck(vdd), work, "idle")
    idle = sim.read_table(work / "idle.txt", stop=2e-9)
    t = idle["time"]
    current = -window_mean(t, idle["i(vmon)"], 1e-9, 2e-9)
    print(f"idle_current_na = {current * 1e9:.2f}")
    print(f"cpu_s = {cpu_transfer + cpu_idle:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimError, ValueError) as exc:
        print(f"monitor_bench: {exc}", file=sys.stderr)
        sys.exit(1)
