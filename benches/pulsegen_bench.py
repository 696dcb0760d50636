#!/usr/bin/env python3
# =============================================================================
# pulsegen_bench.py        refbuf and pulsegen widths, replica crossing
# =============================================================================
"""Reference buffer and injection pulse generator at the corner in CORNER.

Each copy drives the ring's own realign switch (3 fins, l = 21n) between two
nodes loaded like ring phases, and its replica edge drives a crossing stage.
Run as `CORNER=tt python3 benches/pulsegen_bench.py`.
"""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import sim      # noqa: E402

FREF    = 400e6
PERIOD  = 1 / FREF
EDGE    = 30e-12
START   = 0.2e-9
STOP    = START + PERIOD + 0.45e-9
AFTER   = START + PERIOD - 0.1e-9     # second reference edge, settled
RING_C  = 20e-15                      # ring node, main and latch drains and bank

# (pw1, pw0, vtop, inj_en)
CASES = [
    (0, 0, 0.45, 1),
    (0, 1, 0.45, 1),
    (1, 0, 0.45, 1),
    (1, 1, 0.45, 1),
    (0, 1, 0.35, 1),
    (0, 1, 0.40, 1),
    (0, 1, 0.50, 1),
    (0, 1, 0.55, 1),
    (0, 1, 0.45, 0),
]
METERED = 1


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def instance(index, pw1, pw0, vtop, enable):
    """One refbuf and pulsegen with the ring's realign switch and a crossing
    stage as loads. vrep is vtop behind the bias block's 2 kohm and 1 pF."""
    i = index
    level = {0: "0", 1: "vdd"}
    supply = "vddmeter" if i == METERED else "vdd"
    return f"""
rref{i}  refsrc ref_in{i} 50
xrefbuf{i} ref_in{i} ref_buf{i} {supply} 0 refbuf
xpulse{i}  ref_buf{i} en{i} pw0_{i} pw1_{i} vrep{i} inj{i} rep{i} repb{i} {supply} 0 pulsegen
ren{i}   {level[enable]} en{i} 1k
rpw0_{i} {level[pw0]} pw0_{i} 1k
rpw1_{i} {level[pw1]} pw1_{i} 1k
vtop{i}  vtop{i} 0 {vtop}
rrep{i}  vtop{i} vrep{i} {{2k*rscale}}
crep{i}  vrep{i} 0 {{1p*cscale}}
Nsw{i}   ph0_{i} inj{i} ph4_{i} 0 nmos_lvt l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u
rph0_{i} ph0_{i} 0 10k
rph4_{i} ph4_{i} vtop{i} 10k
cph0_{i} ph0_{i} 0 {{{RING_C:.3e}*cscale}}
cph4_{i} ph4_{i} 0 {{{RING_C:.3e}*cscale}}
xtap{i}  rep{i} repb{i} tap{i} vdd 0 tapstage
xbuf{i}  tap{i} tapo{i} vdd 0 outbuf
ctap{i}  tap{i} 0 {{1.5f*cscale}}
"""


def deck(vdd):
    lines = ["* pulsegen bench", sim.header(),
             sim.netlist(["refbuf", "pulsegen", "tapstage", "outbuf"]),
             ".options method=trap",
             f"vsup vdd 0 {vdd}",
             f"vmeter vddmeter 0 {vdd}",
             f"vref refsrc 0 pulse(0 {vdd} {START} {EDGE} {EDGE} "
             f"{PERIOD / 2 - EDGE} {PERIOD})"]
    vectors = ["v(ref_buf0)", "i(vmeter)"]
    for index, case in enumerate(CASES):
        lines.append(instance(index, *case))
        vectors += [f"v(inj{index})", f"v(rep{index})", f"v(repb{index})"]
    lines.append(sim.control(f"tran 0.5p {STOP:.5e} 0 0.5p", vectors))
    lines.append(".end")
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------
def pulse(t, inj, vdd, after):
    """Rise and fall of the first inj pulse after `after`, at vdd/2."""
    rise = measure.crossings(t, inj, vdd / 2, True)
    rise = rise[rise > after]
    if len(rise) == 0:
        raise ValueError("no injection pulse")
    fall = measure.crossings(t, inj, vdd / 2, False)
    fall = fall[fall > rise[0]]
    if len(fall) == 0:
        raise ValueError("injection pulse does not end")
    return float(rise[0]), float(fall[0])


def replica(t, rep, repb, after):
    """First rising crossing of rep over repb after `after`."""
    cross = measure.diff_crossings(t, rep, repb)
    cross = cross[cross > after]
    if len(cross) == 0:
        raise ValueError("no replica crossing")
    return float(cross[0])


def edge_time(t, v, low, high, rising, after):
    """10 to 90 % (or 90 to 10 %) time of the first edge after `after`."""
    first = measure.crossings(t, v, low if rising else high, rising)
    first = first[first > after]
    if len(first) == 0:
        raise ValueError("no edge")
    second = measure.crossings(t, v, high if rising else low, rising)
    second = second[second > first[0]]
    if len(second) == 0:
        raise ValueError("edge does not finish")
    return float(second[0] - first[0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args()
    entry = sim.corner()
    vdd = sim.supply()
    name = f"{entry['name']}_{entry['temp']:g}C"
    workdir = Path(os.environ.get("SIGNOFF_DIR") or args.workdir
                   or sim.ROOT / "build" / "pulsegen" / name)
    wall = time.time()
    _, cpu = sim.run(deck(vdd), workdir, "pulsegen")
    table = sim.read_table(workdir / "out.txt", stop=STOP)
    t = table["time"]

    print(f"# corner {entry['name']}  {entry['temp']:g} C  vdd {vdd:.3f} V")
    print(f"# {'pw':>3} {'vtop':>5} {'width ps':>9} {'rep-centre ps':>14}")
    for index, (pw1, pw0, vtop, enable) in enumerate(CASES):
        inj = table[f"v(inj{index})"]
        if not enable:
            peak = float(inj[t > AFTER].max())
            print(f"injmax_disabled_mv = {peak * 1e3:.1f}")
            continue
        rise, fall = pulse(t, inj, vdd, AFTER)
        cross = replica(t, table[f"v(rep{index})"], table[f"v(repb{index})"], AFTER)
        width = (fall - rise) * 1e12
        offset = (cross - (rise + fall) / 2) * 1e12
        print(f"# {pw1}{pw0:>2} {vtop:5.2f} {width:9.1f} {offset:14.1f}")
        if vtop == 0.45:
            print(f"width_pw{pw1}{pw0}_ps = {width:.1f}")
            print(f"rep_offset_pw{pw1}{pw0}_ps = {offset:.1f}")
        else:
            print(f"rep_offset_vtop{vtop * 1e3:.0f}_ps = {offset:.1f}")

    ref = table["v(ref_buf0)"]
    print(f"refbuf_rise_ps = {edge_time(t, ref, 0.1 * vdd, 0.9 * vdd, True, AFTER) * 1e12:.1f}")
    print(f"refbuf_fall_ps = {edge_time(t, ref, 0.1 * vdd, 0.9 * vdd, False, START) * 1e12:.1f}")
    power = measure.power_mw(t, table["i(vmeter)"], vdd, START - 0.1e-9, AFTER)
    print(f"power_pw01_uw = {power * 1e3:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"# wall {time.time() - wall:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimError, ValueError) as exc:
        print(f"pulsegen_bench: {exc}", file=sys.stderr)
        sys.exit(1)
