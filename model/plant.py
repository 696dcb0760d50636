# =============================================================================
# plant.py                 behavioural analog plant around the control logic
# =============================================================================
"""Analog side of the multiplier as the control logic sees it.

The divider gives its first edge on the N-th ring edge after its release,
so the loop model's phase is rebased by whole cycles at every release. Event
times are seconds after the reference edge that starts the period.
"""

import math
from dataclasses import dataclass, fields

import numpy as np

from model import loop
from model import params as model_params

N_SELECT = {0b00: 8, 0b01: 10, 0b10: 12}
PW_CODES = {0b00}                 # pulse width codes the model was fitted at

WIDE_SAMPLE = 30e-12              # s, wide flag taken after the later edge
COMPARATOR_DELAY = 100e-12        # s, comparator out after cmp_clk or swap
MONITOR_RC = 15e-9                # s, XOR average
STRING_STEP = 0.005625            # of vdd, one DAC tap
EARLIEST = 1e-12                  # s, first time an event can be placed


class PlantError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Logic outputs
# -----------------------------------------------------------------------------
@dataclass
class Outputs:
    ring_en: int
    start: int
    div_rst: int
    band: int
    n_sel: int
    pw: int
    inj_en: int
    cp_en: int
    cp_hi: int
    locked: int
    preset: int
    mon_en: int
    swap: int
    cmp_clk: int
    code: int

    @classmethod
    def parse(cls, values):
        """Outputs from a mapping of names to integers. A missing name, an
        unknown bit (None) or a value that does not fit its width raises."""
        widths = {"band": 6, "code": 6, "n_sel": 2, "pw": 2}
        parsed = {}
        for item in fields(cls):
            if item.name not in values:
                raise PlantError(f"output {item.name} missing")
            value = values[item.name]
            if value is None or isinstance(value, bool) or not isinstance(value, (int, np.integer)):
                raise PlantError(f"output {item.name} is not a known integer: {value!r}")
            if not 0 <= value < (1 << widths.get(item.name, 1)):
                raise PlantError(f"output {item.name} out of range: {value}")
            parsed[item.name] = int(value)
        return cls(**parsed)


# -----------------------------------------------------------------------------
# Comparator and monitor
# -----------------------------------------------------------------------------
def dac_voltage(code, vdd):
    """Tap voltage of the 6-bit string."""
    if not 0 <= code <= 63:
        raise PlantError(f"DAC code out of range: {code}")
    return vdd / 2 + (code - 31.5) * STRING_STEP * vdd


def xor_average(skew_deg, vdd):
    """Settled XOR average for a quadrature skew."""
    return vdd * (90.0 + skew_deg) / 180.0


def ideal_reading(skew_deg, vdd):
    """Half steps that an offset-free readout gives on average: each pass
    keeps the highest tap below the input, about half a step low."""
    return 2 * (xor_average(skew_deg, vdd) - dac_voltage(0, vdd)) / (STRING_STEP * vdd) - 1


# -----------------------------------------------------------------------------
# Plant
# -----------------------------------------------------------------------------
class Plant:
    """Ring, divider, PFD wide flag and monitor comparator.

    params_for(n) gives the model's Params for each N (model.params.typical
    by default, measured(corner) for a corner's measured plant). forced_ratio
    runs div_clk freely at that multiple of fref whatever the logic does (0
    removes it). release_phase, when given, is the ring's lead in output
    cycles at every divider release. jitter is the sigma (s) of a seeded
    jitter on every div_clk edge.
    """

    def __init__(self, seed, params_for=None, forced_ratio=None,
                 release_phase=None, jitter=0.0, skew_deg=0.0, offset_v=0.0):
        self.rng = np.random.default_rng(seed)
        self.params_for = params_for or model_params.typical
        self.params_cache = {}
        self.forced_ratio = forced_ratio
        self.release_phase = release_phase
        self.jitter = jitter
        self.skew_deg = skew_deg
        self.offset_v = offset_v

        self.n = None
        self.state = None
        self.last = None
        self.running = False
        self.released_at = None
        self.last_edge = 0
        self.edge = 0
        self.forced_phase = float(self.rng.uniform(0.0, 1.0))

        self.mode = None
        self.last_result = None
        self.wide = 0
        self.monitor_since = None
        self.latch = 0
        self.cmp_out = 0
        self.pinned_vctrl = None

    # -------------------------------------------------------------------------
    def params(self, n=None):
        n = self.n if n is None else n
        if n not in self.params_cache:
            self.params_cache[n] = self.params_for(n)
        return self.params_cache[n]

    def frequency(self):
        """Free-running ring frequency now (Hz)."""
        return float(loop.ring_frequency(self.params(), int(self.state.band),
                                         float(self.state.vctrl)))

    def pin_vctrl(self, volts):
        """Hold vctrl at a value whatever the charge pump does (a pump at its
        end of range), or release it with None."""
        self.pinned_vctrl = volts

    # -------------------------------------------------------------------------
    def loop_mode(self, out):
        """The model's mode for the controls, or PlantError for a mixture
        that no mode of the sequencer drives."""
        if out.preset:
            if out.cp_en or out.inj_en or out.locked or out.cp_hi:
                raise PlantError("preset with the charge pump or injection on")
            return loop.FREE
        if out.cp_en and out.inj_en and out.cp_hi and out.locked:
            return loop.LOCKED
        if out.cp_en and not (out.inj_en or out.cp_hi or out.locked):
            return loop.TRACK
        raise PlantError(f"no loop mode for {out}")

    # -------------------------------------------------------------------------
    def advance(self, values):
        """One reference period from the edge at which the logic drove
        `values`. Returns a list of (seconds after that edge, signal, level)."""
        out = Outputs.parse(values)
        if out.n_sel not in N_SELECT:
            raise PlantError(f"n_sel {out.n_sel:02b} selects no divide ratio")
        if out.pw not in PW_CODES:
            raise PlantError(f"pw {out.pw:02b} is not the code of the model")
        previous = self.last
        self.last = out
        events = []

        n = N_SELECT[out.n_sel]
        if self.state is None:
            self.n = n
            p = self.params()
            self.state = loop.LoopState.start(p, phase=0.0, vctrl=p.preset, band=out.band)
        self.n = n
        p = self.params()
        tref = p.tref
        self.state.band = np.asarray(out.band)

        # ring start and divider release
        runs = bool(out.ring_en and not out.start)
        if runs and not self.running:
            self.state.phase = np.asarray(float(self.rng.uniform(0.0, 1.0)))
        if not runs:
            self.state.vctrl = np.asarray(p.preset)
            self.state.vzero = np.asarray(p.preset)
        self.running = runs
        if out.div_rst or not runs:
            self.released_at = None
        elif self.released_at is None:
            self.release()

        # one period of the loop
        mode = self.loop_mode(out)
        self.mode = mode
        if runs:
            after = float(self.state.phase)
            result = loop.step(p, self.state, mode)
            if self.pinned_vctrl is not None:
                self.state.vctrl = np.asarray(self.pinned_vctrl)
                self.state.vzero = np.asarray(self.pinned_vctrl)
            self.last_result = result
            before = float(result.phase)
            if self.released_at is not None:
                events += self.divider_edges(after, before, n, tref)
                wide = int(bool(result.wide))
                events.append((tref + max(0.0, float(result.pulse_width)) + WIDE_SAMPLE,
                               "wide", wide))
                self.wide = wide
        if self.forced_ratio is not None:
            events = [e for e in events if e[1] != "div_clk"]
            events += self.forced_edges(tref)

        events += self.comparator(out, previous, p.vdd, tref)
        self.edge += 1
        return sorted(events, key=lambda event: event[0])

    def release(self):
        """Rebase the phase so that the divider's edges fall where the ring
        phase is a whole number of cycles past the release."""
        phase = float(self.state.phase)
        if self.release_phase is not None:
            phase = float(self.release_phase)
        else:
            phase -= math.ceil(phase) - 1
        self.state.phase = np.asarray(phase)
        self.released_at = self.edge
        self.last_edge = 0

    def divider_edges(self, after, before, n, tref):
        """Rising and falling div_clk edges inside this period."""
        start = (self.edge - self.released_at) + after / n
        end = (self.edge + 1 - self.released_at) + before / n
        events = []
        if end <= start:
            return events
        half = 0.5 * tref * n / max(n + (before - after), 1e-3)
        for index in range(self.last_edge + 1, math.floor(end) + 1):
            time = max(EARLIEST, (index - start) / (end - start) * tref)
            if self.jitter:
                time = max(EARLIEST, time + float(self.rng.normal(0.0, self.jitter)))
            events.append((time, "div_clk", 1))
            events.append((time + half, "div_clk", 0))
            self.last_edge = index
        return events

    def forced_edges(self, tref):
        """div_clk at a fixed multiple of fref from a random phase."""
        events = []
        if not self.forced_ratio:
            return events
        start = self.forced_phase
        end = start + self.forced_ratio
        half = 0.5 * tref / self.forced_ratio
        for index in range(math.floor(start) + 1, math.floor(end) + 1):
            time = max(EARLIEST, (index - start) / self.forced_ratio * tref)
            events.append((time, "div_clk", 1))
            events.append((time + half, "div_clk", 0))
        self.forced_phase = end
        return events

    # -------------------------------------------------------------------------
    def comparator(self, out, previous, vdd, tref):
        """StrongARM decision on each rising cmp_clk, with the output sense
        restored for the swap setting and following swap at once."""
        now = self.edge * tref
        if out.mon_en and self.monitor_since is None:
            self.monitor_since = now
        if not out.mon_en:
            self.monitor_since = None
        if out.cmp_clk and not (previous and previous.cmp_clk):
            average = 0.0
            if self.monitor_since is not None:
                settled = 1 - math.exp(-(now - self.monitor_since) / MONITOR_RC)
                average = xor_average(self.skew_deg, vdd) * settled
            reference = dac_voltage(out.code, vdd)
            positive, negative = (reference, average) if out.swap else (average, reference)
            self.latch = int(positive - negative + self.offset_v > 0)
        level = self.latch ^ out.swap
        if level != self.cmp_out:
            self.cmp_out = level
            return [(COMPARATOR_DELAY, "cmp_out", level)]
        return []


# -----------------------------------------------------------------------------
# Measured plants
# -----------------------------------------------------------------------------
def measured(corner, path=None):
    """params_for of a corner's measured plant (model/corner_plants.py). The
    plant was measured at one N, and any other N raises PlantError."""
    try:
        params = model_params.corner_plant(corner, path or model_params.CORNER_PLANTS)
    except ValueError as exc:
        raise PlantError(str(exc)) from exc

    def params_for(n):
        if n != params.n:
            raise PlantError(f"the {corner} plant was measured at N = {params.n}, not {n}")
        return params
    return params_for
