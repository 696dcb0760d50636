#!/usr/bin/env python3
# =============================================================================
# pulsegen_bench.py        refbuf and pulsegen widths, replica crossing
# =============================================================================
"""Reference buffer and injection pulse generator at the corner in CORNER.

Nine copies run side by side in benches/pulsegen_tran.sp, one for each
pulse width code, vtop and inj_en in CASES.
Run as `CORNER=tt python3 benches/pulsegen_bench.py`.
"""

import argparse
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import sim      # noqa: E402

DECK    = Path(__file__).resolve().parent / "pulsegen_tran.sp"
CELLS   = ["refbuf", "pulsegen", "tapstage"]

FREF    = 400e6
PERIOD  = 1 / FREF
START   = 0.2e-9
STOP    = START + PERIOD + 0.45e-9
AFTER   = START + PERIOD - 0.1e-9     # second reference edge, settled

# (pw1, pw0, vtop, inj_en), one copy each in the deck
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


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def params():
    values = {"fref": FREF, "start": START, "stop": STOP}
    for index, (pw1, pw0, vtop, enable) in enumerate(CASES):
        values.update({f"c{index}_pw1": pw1, f"c{index}_pw0": pw0,
                       f"c{index}_vtop": vtop, f"c{index}_en": enable})
    return values


def deck():
    return sim.render(DECK, params(), sim.netlist(CELLS))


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
    _, cpu = sim.run(deck(), workdir, "pulsegen")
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
