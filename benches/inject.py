#!/usr/bin/env python3
# =============================================================================
# inject.py                phase transfer of the realign pulse
# =============================================================================
"""Phase jump of the free ring against the phase at which the pulse lands.

The band and control voltage are chosen as the loop bench chooses them, so
the ring runs free at N x fref. Copies of ring, bias, crossing stages,
reference buffer and pulse generator start together and run in step until
each receives one reference edge, placed so that the replica crossings fall
at phases spread around the expected zero. A copy with injection disabled
gives the free phase. Each copy's jump is read from the ring edges after its
pulse. Run as `CORNER=ss python3 benches/inject.py --n 12 --pw 01`.
"""

import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop     # noqa: E402
import measure  # noqa: E402
import sim      # noqa: E402

FREF    = 400e6
COPIES  = 8
CELLS   = ["refbuf", "pulsegen", "ring", "bias", "tapstage"]
FIRST   = 1.2e-9         # earliest reference edge
SETTLE  = 2              # ring periods after the pulse before edges are read
READ    = 4              # ring edges read after that
EDGE    = 30e-12         # reference edge
SPAN    = 0.4            # spread of the replica crossings, ring cycles
VREP_DROP = loop.VREP_DROP


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
# the free copy alone, and the copies of the transfer runs
PROBE_DECK    = "inject_probe.sp"
TRANSFER_DECK = "inject_transfer.sp"
REFERENCE     = re.compile(r"^ref\d+$")


def vectors(copies):
    """Ring, replica and pulse of every copy, with the free copy's vtop and
    tap0. The free copy is the last."""
    names = []
    for j in range(copies + 1):
        names += [f"v(ph0_{j})", f"v(ph4_{j})", f"v(rep_{j})", f"v(repb_{j})",
                  f"v(inj_{j})", f"v(rt_{j})"]
    return names + [f"v(vtop_{copies})", f"v(tap0_{copies})"]


def deck(name, band, vctrl, pw, stop, ref_times, vtop=None, free_ref=None, step=1e-12):
    """One of the copy decks, with reference edges at ref_times, then the
    free copy.

    The probe deck holds the free copy alone, which takes its reference edge
    at free_ref, so its replica crossing gives the delay from the reference.
    Every other deck has one pulsed copy for each of its ref parameters.
    With vtop given, every vtop and vrep starts there, because vrep settles
    through 2 ns.
    """
    pw1, pw0 = pw
    pulsed = [n for n in sim.deck_params(sim.deck_text(name)) if REFERENCE.match(n)]
    if len(pulsed) != len(ref_times):
        raise sim.SimError(f"{name} holds {len(pulsed)} pulsed copies, {len(ref_times)} asked")
    params = {"vctrl": f"{vctrl:.5f}", "pw0": pw0, "pw1": pw1, **loop.band_params(band)}
    params.update({f"ref{j}": f"{at:.6e}" for j, at in enumerate(ref_times)})
    if name == PROBE_DECK:
        params["ref_free"] = 0 if free_ref is None else f"{free_ref:.6e}"
        params["vtop_set"] = 0 if vtop is None else 1
    elif free_ref is not None or vtop is None:
        raise sim.SimError(f"{name}: the free copy takes no reference edge and vtop is needed")
    if vtop is not None:
        params.update({"vtop0": f"{vtop:.4f}", "vrep0": f"{vtop - VREP_DROP:.4f}"})
    params.update({"edge": f"{EDGE:g}", "step": f"{step:.3e}", "stop": f"{stop:.4e}"})
    return sim.render(name, params, sim.netlist(CELLS),
                      sim.control("run", vectors(len(ref_times))))


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------
def ring_edges(table, index, after=0.5e-9):
    t = table["time"]
    edges = measure.diff_crossings(t, table[f"v(ph0_{index})"], table[f"v(ph4_{index})"])
    return edges[edges > after]


def placement(free_edges, rep_delay, phases, earliest):
    """Reference edge times that put each replica crossing at a phase of the
    free ring (positive: the ring's edge comes that fraction of a cycle
    before the crossing)."""
    edges = np.asarray(free_edges)
    if len(edges) < 3:
        raise ValueError("too few free ring edges to place the pulses")
    period = float(np.mean(np.diff(edges[-3:])))
    anchor = edges[edges > earliest + rep_delay + 0.5 * period]
    base = float(anchor[0]) if len(anchor) else float(
        edges[-1] + period * np.ceil((earliest + rep_delay + 0.5 * period - edges[-1]) / period))
    return [base + p * period - rep_delay for p in phases], period


def transfer(table, vdd, period, ref_times, settle=SETTLE):
    """Per copy: phase of the free ring at the replica crossing, the jump,
    the replica crossing minus the pulse centre, and the pulse width.

    Phase and jump are in ring cycles, positive when the ring leads or was
    advanced. The jump is read on READ ring edges from settle ring periods
    after the pulse. Rows are sorted by phase."""
    t = table["time"]
    free = ring_edges(table, len(ref_times))
    rows = []
    for j, at in enumerate(ref_times):
        cross = measure.diff_crossings(t, table[f"v(rep_{j})"], table[f"v(repb_{j})"])
        cross = cross[cross > at]
        rise = measure.crossings(t, table[f"v(inj_{j})"], vdd / 2, True)
        rise = rise[rise > at]
        if len(cross) == 0 or len(rise) == 0:
            raise sim.SimError(f"copy {j}: no replica crossing or pulse after its edge")
        fall = measure.crossings(t, table[f"v(inj_{j})"], vdd / 2, False)
        fall = fall[fall > rise[0]]
        if len(fall) == 0:
            raise sim.SimError(f"copy {j}: pulse does not end")
        cross, rise, fall = cross[0], rise[0], fall[0]
        edges = ring_edges(table, j)
        late = edges[edges > fall + settle * period]
        late_free = free[free > fall + settle * period]
        if min(len(late), len(late_free)) < READ:
            raise sim.SimError(f"copy {j}: fewer than {READ} ring edges after the pulse")
        shift = np.mean(late_free[:READ] - late[:READ]) / period
        shift = shift - np.round(shift)
        index = np.interp(cross, free, np.arange(len(free)))
        phase = index - np.round(index)
        rows.append((phase, shift, cross - (rise + fall) / 2, fall - rise))
    return sorted(rows)


def stage_delays(table, vdd, ref_times):
    """Crossing-stage delay on the replica (rep over repb to rt, mean of the
    copies) and on the free ring (ph0 over ph4 to tap0, median)."""
    t = table["time"]
    free = len(ref_times)
    replica = []
    for j, at in enumerate(ref_times):
        cross = measure.diff_crossings(t, table[f"v(rep_{j})"], table[f"v(repb_{j})"])
        cross = cross[cross > at]
        out = measure.crossings(t, table[f"v(rt_{j})"], vdd / 2, True)
        if len(cross) == 0:
            raise sim.SimError(f"copy {j}: no replica crossing")
        out = out[out > cross[0]]
        if len(out) == 0:
            raise sim.SimError(f"copy {j}: replica crossing stage did not switch")
        replica.append(out[0] - cross[0])
    edges = ring_edges(table, free)
    taps = measure.crossings(t, table[f"v(tap0_{free})"], vdd / 2, True)
    ring = [taps[taps > e][0] - e for e in edges[:-1] if np.any(taps > e)]
    if len(ring) < 3:
        raise sim.SimError("free ring: too few crossing-stage edges")
    return float(np.mean(replica)), float(np.median(ring))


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


# -----------------------------------------------------------------------------
# Operating point
# -----------------------------------------------------------------------------
def operating_point(bench, args):
    """Band and control voltage as the loop bench finds them."""
    if args.band is not None and args.vctrl is not None:
        return args.band, args.vctrl, bench.frequency(args.band, args.vctrl)
    preset = bench.preset_voltage()
    band = bench.search(preset) if args.band is None else args.band
    vctrl, freq, _ = bench.locked_vctrl(band, preset)
    return band, vctrl, freq


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--n", type=int, default=int(os.environ.get("JACAMAR_N", "12")),
                        choices=[8, 10, 12])
    parser.add_argument("--pw", default="00",
                        help="width codes, pw1 then pw0, comma separated (00,01)")
    parser.add_argument("--band", type=int, default=None, help="skip the band search")
    parser.add_argument("--vctrl", type=float, default=None, help="with --band, skip the secant")
    parser.add_argument("--centre", type=float, default=0.0,
                        help="middle of the replica crossings, ring cycles of lead")
    parser.add_argument("--span", type=float, default=SPAN,
                        help="spread of the replica crossings, ring cycles")
    parser.add_argument("--ring", default=None, help="ring netlist to use instead")
    parser.add_argument("--pulsegen", default=None, help="pulsegen netlist to use instead")
    # 2 ps gave the same beta within 0.002, zero-work phase within 0.1 deg
    # and replica error within 0.03 ps as 1 ps (tt, N = 12, pw = 00)
    parser.add_argument("--step", type=float, default=2e-12,
                        help="largest time step of the transfer runs")
    parser.add_argument("--workdir", default="build/inject/run")
    args = parser.parse_args()
    codes = [code.strip() for code in args.pw.split(",")]
    if any(len(c) != 2 or set(c) - {"0", "1"} for c in codes):
        parser.error(f"bad width code in {args.pw!r}")

    workdir = Path(os.environ.get("SIGNOFF_DIR") or args.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    cells = sim.snapshot(workdir)
    for name, path in (("ring", args.ring), ("pulsegen", args.pulsegen)):
        if path:
            (cells / f"{name}.sp").write_text(Path(path).read_text())
            print(f"# {name} from {path}")
    vdd = sim.supply()
    wall = time.time()
    bench = loop.Bench(workdir, args.n)
    band, vctrl, freq = operating_point(bench, args)
    cpu = bench.cpu
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"free_ghz = {freq / 1e9:.4f}")
    target = 1 / (args.n * FREF)

    # probe: the free copy alone, first to settle vtop, then with vtop and
    # vrep started there for the edges and the replica delay
    _, used = sim.run(deck(PROBE_DECK, band, vctrl, (0, 0), 2.5e-9, []),
                      workdir / "probe_vtop", "probe_vtop")
    cpu += used
    table = sim.read_table(workdir / "probe_vtop" / "out.txt", stop=2.5e-9)
    vtop = float(np.mean(table["v(vtop_0)"][table["time"] > 2.0e-9]))
    print(f"vtop_v = {vtop:.4f}")

    for code in codes:
        pw = (int(code[0]), int(code[1]))
        tag = f"pw{code}"
        probe_stop = FIRST + 0.4e-9 + 3 * target
        _, used = sim.run(deck(PROBE_DECK, band, vctrl, pw, probe_stop, [], vtop, FIRST),
                          workdir / f"probe_{tag}", "probe")
        cpu += used
        table = sim.read_table(workdir / f"probe_{tag}" / "out.txt", stop=probe_stop)
        free = ring_edges(table, 0)
        cross = measure.diff_crossings(table["time"], table["v(rep_0)"], table["v(repb_0)"])
        cross = cross[cross > FIRST]
        if len(cross) == 0:
            raise sim.SimError("probe: no replica crossing")
        delay = float(cross[0] - FIRST)

        phases = args.centre + args.span * (np.arange(COPIES) / (COPIES - 1) - 0.5)
        times, period = placement(free, delay, phases, FIRST)
        stop = max(times) + delay + (SETTLE + READ + 2) * period + 0.2e-9
        _, used = sim.run(deck(TRANSFER_DECK, band, vctrl, pw, stop, times, vtop,
                               step=args.step), workdir / tag, "inject")
        cpu += used
        table = sim.read_table(workdir / tag / "out.txt", stop=stop)
        rows = transfer(table, vdd, period, times)
        for phase, shift, offset, width in rows:
            print(f"# {tag} phase {phase * 360:+8.2f} deg  jump {shift * 360:+8.2f} deg"
                  f"  rep-centre {offset * 1e12:+6.2f} ps  width {width * 1e12:6.2f} ps")
        width = float(np.mean([r[3] for r in rows]))
        offset = float(np.mean([r[2] for r in rows]))
        print(f"width_{tag}_ps = {width * 1e12:.1f}")
        print(f"rep_delay_{tag}_ps = {delay * 1e12:.1f}")
        found = zero_work(rows, periodic=args.span >= 1)
        if found is None:
            raise sim.SimError(f"{tag}: the transfer has no stable zero in the span")
        zero_rep, beta = found
        # zero-work phase against the pulse centre, which lies offset before
        # the replica crossing
        zero_centre = zero_rep - offset / period
        print(f"beta_{tag} = {beta:.3f}")
        print(f"zero_work_{tag}_deg = {zero_centre * 360:.2f}")
        print(f"zero_work_{tag}_ps = {zero_centre * period * 1e12:.2f}")
        # The PFD parks the ring's crossing where the two crossing stages'
        # outputs meet, so their delay difference adds to the replica error.
        rep_stage, ring_stage = stage_delays(table, vdd, times)
        error = zero_rep * period + rep_stage - ring_stage
        print(f"stage_skew_{tag}_ps = {(rep_stage - ring_stage) * 1e12:.2f}")
        print(f"replica_error_{tag}_ps = {error * 1e12:.2f}")
    print(f"period_ps = {period * 1e12:.2f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"# wall {time.time() - wall:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimError, ValueError) as exc:
        print(f"inject: {exc}", file=sys.stderr)
        sys.exit(1)
