#!/usr/bin/env python3
# =============================================================================
# inject.py                phase transfer of the realign pulse
# =============================================================================
"""Phase jump of the free ring against the phase at which the pulse lands.

Copies of ring, bias, crossing stages, reference buffer and pulse generator
start together, so they run in step until each receives one reference edge,
spread over one ring period. A copy with injection disabled gives the free
phase. Each copy's jump is read from the ring edges after its pulse.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import sim      # noqa: E402

COPIES  = 8
CELLS   = ["refbuf", "pulsegen", "ring", "bias", "tapstage"]
FIRST   = 1.0e-9         # first reference edge
AFTER   = 0.9e-9         # ring edges read after the last pulse


def copy_lines(index, band, vdd, ref_at, enabled):
    bits = [(band >> b) & 1 for b in range(6)]
    suffix = f"_{index}"
    lines = [f"vref{suffix} refs{suffix} 0 pwl(0 0 {ref_at:.5e} 0 {ref_at + 30e-12:.5e} {vdd})",
             f"rref{suffix} refs{suffix} ref{suffix} 50",
             f"xrefbuf{suffix} ref{suffix} rb{suffix} vdd 0 refbuf",
             f"xpulse{suffix} rb{suffix} {'vdd' if enabled else '0'} pwa pwb vrep{suffix} "
             f"inj{suffix} rep{suffix} repb{suffix} vdd 0 pulsegen",
             f"xtapr{suffix} rep{suffix} repb{suffix} rt{suffix} vdd 0 tapstage",
             f"xring{suffix} vtop{suffix} inj{suffix} start "
             + " ".join(f"band{b}" for b in range(6))
             + " " + " ".join(f"ph{k}{suffix}" for k in range(8)) + " 0 ring",
             f"xbias{suffix} vctrl ring_en vtop{suffix} vrep{suffix} vbp{suffix} vbn{suffix} vdd 0 bias"]
    for k in (0, 2, 4, 6):
        lines.append(f"xtap{k}{suffix} ph{k}{suffix} ph{(k + 4) % 8}{suffix} "
                     f"tap{k}{suffix} vdd 0 tapstage")
        lines.append(f"ct{k}{suffix} tap{k}{suffix} 0 3f")
    del bits
    return lines


def deck(band, vctrl, vdd, period, pw, netlist, stop, offset=0.0, span=1.0):
    lines = ["* realign pulse phase transfer", sim.header(), netlist,
             f"vsup vdd 0 {vdd}",
             f"vctl vcs 0 {vctrl:.5f}", "rctl vcs vctrl 1k",
             f"ven ens 0 {vdd}", "ren ens ring_en 1k",
             f"vst sts 0 pwl(0 {vdd} 100p {vdd} 120p 0)", "rst sts start 1k",
             f"vpwa pwas 0 {vdd * pw[0]}", "rpwa pwas pwa 1k",
             f"vpwb pwbs 0 {vdd * pw[1]}", "rpwb pwbs pwb 1k"]
    for b in range(6):
        lines += [f"vb{b} bs{b} 0 {vdd * ((band >> b) & 1)}", f"rb{b} bs{b} band{b} 1k"]
    times = [FIRST + period * (offset + span * j / COPIES) for j in range(COPIES)]
    for j, at in enumerate(times):
        lines += copy_lines(j, band, vdd, at, True)
    lines += copy_lines(COPIES, band, vdd, FIRST, False)
    vectors = []
    for j in range(COPIES + 1):
        vectors += [f"v(ph0_{j})", f"v(ph4_{j})", f"v(rep_{j})", f"v(repb_{j})",
                    f"v(inj_{j})"]
    lines.append(".options method=trap rshunt=1e12")
    lines.append(sim.control(f"tran 1p {stop:.4e} 0 1p uic", vectors))
    lines.append(".end")
    return "\n".join(lines) + "\n", times


def transfer(table, vdd, period):
    """Phase of each pulse centre against the free ring, and the jump."""
    t = table["time"]
    free = measure.diff_crossings(t, table[f"v(ph0_{COPIES})"], table[f"v(ph4_{COPIES})"])
    free = free[free > 0.5e-9]
    rows = []
    for j in range(COPIES):
        centre = measure.diff_crossings(t, table[f"v(rep_{j})"], table[f"v(repb_{j})"])
        centre = centre[centre > FIRST][0]
        rise = measure.crossings(t, table[f"v(inj_{j})"], vdd / 2, True)
        fall = measure.crossings(t, table[f"v(inj_{j})"], vdd / 2, False)
        rise = rise[rise > FIRST][0]
        fall = fall[fall > rise][0]
        edges = measure.diff_crossings(t, table[f"v(ph0_{j})"], table[f"v(ph4_{j})"])
        late = edges[edges > fall + 2 * period]
        late_free = free[free > fall + 2 * period]
        count = min(len(late), len(late_free), 4)
        if count < 2:
            raise sim.SimError(f"copy {j}: too few ring edges after the pulse")
        shift = np.mean(late_free[:count] - late[:count]) / period   # + advanced
        shift = shift - np.round(shift)
        # phase of the free ring at the pulse centre: + means the ring leads
        index = np.interp(centre, free, np.arange(len(free)))
        phase = index - np.round(index)
        rows.append((phase, shift, centre - (rise + fall) / 2, fall - rise))
    return sorted(rows)


def zero_work(rows, periodic=False):
    """Phase where the jump crosses zero going negative, and the slope there.

    The pair from the last row round to the first counts only when the rows
    span a whole period (periodic)."""
    phase = np.array([r[0] for r in rows])
    shift = np.array([r[1] for r in rows])
    best = None
    pairs = len(rows) if periodic else len(rows) - 1
    for k in range(pairs):
        a, b = k, (k + 1) % len(rows)
        pa, pb = phase[a], phase[b] + (1 if b == 0 else 0)
        if shift[a] > 0 >= shift[b]:
            cross = pa + (pb - pa) * shift[a] / (shift[a] - shift[b])
            slope = (shift[b] - shift[a]) / (pb - pa)
            if best is None or abs(cross) < abs(best[0]):
                best = (cross - np.round(cross), -slope)
    return best


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", type=int, default=10)
    parser.add_argument("--vctrl", type=float, default=0.35)
    parser.add_argument("--pw", default="10", help="pw0 pw1")
    parser.add_argument("--ring", default=None, help="ring netlist to use instead")
    parser.add_argument("--pulsegen", default=None, help="pulsegen netlist instead")
    parser.add_argument("--workdir", default="build/inject/run")
    parser.add_argument("--offset", type=float, default=0.0,
                        help="first pulse after FIRST, in ring periods")
    parser.add_argument("--span", type=float, default=1.0,
                        help="spread of the pulses, in ring periods")
    args = parser.parse_args()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or args.workdir)
    vdd = sim.supply()
    cells = list(CELLS)
    extra = ""
    for name, path in (("ring", args.ring), ("pulsegen", args.pulsegen)):
        if path:
            cells.remove(name)
            extra += f".include {Path(path).resolve()}\n"
    netlist = sim.netlist(cells) + extra
    period = 1 / 4.8e9
    stop = FIRST + period + AFTER + 0.3e-9
    pw = (int(args.pw[0]), int(args.pw[1]))
    stop += period * args.offset
    text, _ = deck(args.band, args.vctrl, vdd, period, pw, netlist, stop,
                   args.offset, args.span)
    log, cpu = sim.run(text, workdir, "inject")
    table = sim.read_table(workdir / "out.txt", stop=stop)
    rows = transfer(table, vdd, period)
    for phase, shift, offset, width in rows:
        print(f"# phase {phase * 360:+8.2f} deg  jump {shift * 360:+8.2f} deg"
              f"  centre-rep {offset * 1e12:+6.2f} ps  width {width * 1e12:6.2f} ps")
    found = zero_work(rows, periodic=args.span >= 1)
    if found is None:
        print("zero_work = none")
    else:
        print(f"zero_work_deg = {found[0] * 360:.2f}")
        print(f"beta = {found[1]:.3f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
