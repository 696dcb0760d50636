#!/usr/bin/env python3
# =============================================================================
# freering.py              free-ring runs, band search and lock voltage
# =============================================================================
"""The free ring with its bias and crossing stages at one band and control
voltage, the sequencer's band search on it, and the control voltage at which
the chosen band runs at N x fref. The loop, model, realignment and
quadrature benches each run their own copy."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import sim      # noqa: E402

FREF        = 400e6
KV_STEP     = 10e-3         # V, either side of lock for the ring's gain
RUN_LIMIT   = 3 * 3600      # s, wall time of one ngspice run
# A ring run's vrep must start within this of the vtop that the run itself
# settles to, else the run is repeated from that vtop. A 3.1 mV start error
# read the preset band at ss 0.058 % slow, so 0.3 mV is under 0.006 %. A
# band further than NEAR_SPAN from the target only decides a search bit,
# which 3 mV (0.06 %) cannot flip.
VTOP_TOLERANCE = 0.3e-3     # V
VTOP_FAR    = 3e-3          # V
NEAR_SPAN   = 0.08          # of the target
# The searched band runs within about 2 % of the target at the preset, some
# 25 mV of tuning. The secant's second point used to sit 150 mV away, at
# 0.2 V or vdd - 0.2 V, where vrep started far from its vtop and the point
# took three runs.
SECANT_STEP = 20e-3         # V
VTOP_RUNS   = 3             # runs of one point before it counts as unsettled
RING_VECTORS = ["v(ph0)", "v(ph4)", "v(vtop)"]
TAP_CELLS   = ["ring", "bias", "tapstage"]


# -----------------------------------------------------------------------------
# Plain decks
# -----------------------------------------------------------------------------
def band_bits(band):
    return [(band >> bit) & 1 for bit in range(6)]


def band_params(band):
    return {f"band{bit}": value for bit, value in enumerate(band_bits(band))}


def ring_params(band, vctrl, stop, vrep=None):
    """loop_ring.sp at one band and control voltage. vrep None leaves the
    replica supply at the held ring's operating point."""
    params = {"vctrl": f"{vctrl:.5f}", **band_params(band), "stop": f"{stop:.4e}",
              "vrep_set": 0 if vrep is None else 1}
    if vrep is not None:
        params["vrep0"] = f"{vrep:.4f}"
    return params


def ring_deck(band, vctrl, stop, vrep=None):
    """Ring, bias and the four crossing stages, free-running."""
    return sim.render("loop_ring.sp", ring_params(band, vctrl, stop, vrep),
                      sim.netlist(TAP_CELLS), sim.control("run", RING_VECTORS))


def search_code(frequency, target, bands=64):
    """Binary search as the sequencer does it, then the neighbour check.
    frequency(code) falls as the code rises."""
    code = 0
    for bit in reversed(range(bands.bit_length() - 1)):
        trial = code | (1 << bit)
        if frequency(trial) > target:
            code = trial
    if code < bands - 1:
        here = abs(frequency(code) - target)
        above = abs(frequency(code + 1) - target)
        if above < here:
            code += 1
    return code


# -----------------------------------------------------------------------------
# Free-ring runs
# -----------------------------------------------------------------------------
class Bench:
    def __init__(self, workdir, n):
        self.workdir = Path(workdir)
        self.n = n
        self.vdd = sim.supply()
        self.target = n * FREF
        self.cpu = 0.0
        self.runs = 0
        self.cache = {}
        self.vtop = {}
        self.first_vtop = None

    def simulate(self, deck, name, stop):
        # The whole loop at ss is 35 CPU-minutes, and on a machine shared
        # with the other benches it ran past sim.run's one hour. The
        # bench's own limit in the sign-off configuration still holds.
        log, cpu = sim.run(deck, self.workdir / name, name, timeout=RUN_LIMIT)
        self.cpu += cpu
        self.runs += 1
        return sim.read_table(self.workdir / name / "out.txt", stop=stop)

    def start_vrep(self, band, vctrl):
        """First guess of vrep's start in a ring run: the vtop of the nearest
        run of the band, else that of the bench's first run, else None, the
        held ring's operating point."""
        earlier = sorted((abs(volts - vctrl), volts) for code, volts in self.vtop if code == band)
        if earlier:
            return self.vtop[(band, earlier[0][1])]
        return self.first_vtop

    def guess_vrep(self, band, vctrl):
        """Start of vrep in a ring run: on the line through the band's two
        nearest runs, else start_vrep's guess."""
        nearest = sorted((abs(volts - vctrl), volts) for code, volts in self.vtop
                         if code == band)[:2]
        if len(nearest) < 2:
            return self.start_vrep(band, vctrl)
        (_, v0), (_, v1) = nearest
        t0, t1 = self.vtop[(band, v0)], self.vtop[(band, v1)]
        return t0 + (t1 - t0) * (vctrl - v0) / (v1 - v0)

    def frequency(self, band, vctrl):
        """Free-running frequency at a band and control voltage. The run is
        repeated from its own settled vtop until vrep started within
        VTOP_TOLERANCE of it (VTOP_FAR for a band far from the target), so
        that the figure belongs to the point alone and not to the run
        before it."""
        key = (band, round(vctrl, 5))
        if key in self.cache:
            return self.cache[key]
        vrep = self.guess_vrep(band, vctrl)
        name = f"ring_b{band:02d}_v{vctrl * 1e3:.2f}"
        for attempt in range(VTOP_RUNS):
            frequency, vtop = self.ring_run(band, vctrl, vrep,
                                            name if attempt == 0 else f"{name}_{attempt}")
            moved = math.inf if vrep is None else abs(vtop - vrep)
            near = abs(frequency / self.target - 1) < NEAR_SPAN
            if moved <= (VTOP_TOLERANCE if near else VTOP_FAR):
                break
            vrep = vtop
        else:
            raise sim.SimError(f"band {band} at {vctrl:.3f} V: vtop still {moved * 1e3:.2f} mV "
                               f"from the start of vrep after {VTOP_RUNS} runs")
        self.cache[key] = frequency
        self.vtop[key] = vtop
        if self.first_vtop is None:
            self.first_vtop = vtop
        return frequency

    def ring_run(self, band, vctrl, vrep, name):
        """Frequency and mean vtop of one ring run with vrep started at vrep."""
        # A slow band (about 1.7 GHz at ss) gives four edges in 3.6 ns, so
        # it is run again over twice the time before it counts as dead.
        for stop in (3.6e-9, 7.2e-9):
            table = self.simulate(ring_deck(band, vctrl, stop, vrep), name, stop)
            edges = measure.diff_crossings(table["time"], table["v(ph0)"], table["v(ph4)"])
            edges = edges[edges > 1.0e-9]
            if len(edges) >= 5:
                break
        else:
            raise sim.SimError(f"band {band} at {vctrl:.3f} V: ring did not oscillate")
        vtop = float(np.mean(table["v(vtop)"][table["time"] > 1.0e-9]))
        return measure.frequency(edges), vtop

    def preset_voltage(self):
        deck = sim.render("loop_preset.sp", {}, sim.netlist(["filter"]),
                          sim.control("run", ["v(vctrl)"]))
        table = self.simulate(deck, "preset", 60e-9)
        return float(table["v(vctrl)"][-1])

    def search(self, preset):
        """The sequencer's band search on this ring at the preset voltage."""
        return search_code(lambda code: self.frequency(code, preset), self.target)

    def locked_vctrl(self, band, preset):
        """Control voltage at which the band runs at N x fref, by secant steps
        from the preset and a point SECANT_STEP from it towards the target
        (the frequency rises with vctrl)."""
        points = [(preset, self.frequency(band, preset))]
        other = preset + (SECANT_STEP if points[0][1] < self.target else -SECANT_STEP)
        points.append((other, self.frequency(band, other)))
        for _ in range(4):
            (v0, f0), (v1, f1) = points[-2], points[-1]
            if f1 == f0:
                break
            guess = v1 + (self.target - f1) * (v1 - v0) / (f1 - f0)
            guess = min(max(guess, 0.05), self.vdd - 0.05)
            points.append((guess, self.frequency(band, guess)))
            if abs(points[-1][1] / self.target - 1) < 2e-4:
                break
        v, f = points[-1]
        kv = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
        return v, f, kv
