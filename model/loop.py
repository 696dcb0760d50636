# =============================================================================
# loop.py                  ring law and one reference period of the loop
# =============================================================================
"""The loop advanced once per reference edge.

The state at edge k holds the ring's phase e (output cycles, positive when
the ring leads the reference, taken after the events of that edge), the
control voltage on C2 and the voltage on C1. One step runs the free ring
for a reference period on the relaxing filter, then applies the events of
edge k + 1 in order: the realign pulse (LOCKED), the PFD's pulse from the
phase it sees, and the charge-pump charge onto C2.

Injection follows e+ = e- - beta (e- - zero_work), which with zero_work = 0
is e[k+1] = (1 - beta) (e[k] + df Tref). The divider takes its edge before
the pulse has moved the ring, so the PFD sees the phase before the pulse:
its excess up width is pfd_slope times the phase's distance from pfd_zero,
which is not the replica crossing because its two input paths are not
matched. In LOCKED the pump moves pump_charge of icp_locked for every
second of that width, plus pump_offset at every edge, the charge that its
pulses leave with equal widths.
Further than LINEAR_SPAN from zero_work the jump follows the transfer
measured over the whole cycle instead, straight between its points, and the
law repeats every output cycle.
Every function takes floats or NumPy arrays, so sweeps run side by side.
"""

from dataclasses import dataclass

import numpy as np

from .params import LINEAR_SPAN

TRACK = "track"
LOCKED = "locked"
FREE = "free"

SUBSTEPS = 8              # midpoint steps of the phase integral in a period
PFD_LIMIT = 0.9           # largest PFD pulse, in reference periods


# -----------------------------------------------------------------------------
# Ring
# -----------------------------------------------------------------------------
def _interp(x, xp, fp):
    """Piecewise-linear interpolation, extended linearly past both ends."""
    xp = np.asarray(xp, dtype=float)
    fp = np.asarray(fp, dtype=float)
    x = np.asarray(x, dtype=float)
    inside = np.interp(x, xp, fp)
    low = fp[0] + (x - xp[0]) * (fp[1] - fp[0]) / (xp[1] - xp[0])
    high = fp[-1] + (x - xp[-1]) * (fp[-1] - fp[-2]) / (xp[-1] - xp[-2])
    return np.where(x < xp[0], low, np.where(x > xp[-1], high, inside))


def band_frequency(params, band):
    """Free-running frequency of a band at the preset voltage.

    The binary bank makes the period nearly linear in the code, so the
    measured points are joined linearly in period.
    """
    periods = 1.0 / np.asarray(params.band_freqs, dtype=float)
    period = _interp(np.clip(band, 0, 63), params.band_codes, periods)
    return 1.0 / period


def ring_frequency(params, band, vctrl):
    """Free-running ring frequency (Hz) at a band and control voltage.

    The chosen band's measured tuning curve, scaled to the other bands by
    the band law.
    """
    tuning = _interp(vctrl, params.tuning_v, params.tuning_f)
    at_preset = _interp(params.preset, params.tuning_v, params.tuning_f)
    scale = band_frequency(params, band) / band_frequency(params, params.band)
    return tuning * scale * band_frequency(params, params.band) / at_preset


def tuning_gain(params, vctrl, dv=1e-3):
    """Slope of the chosen band's tuning curve (Hz/V)."""
    return (ring_frequency(params, params.band, vctrl + dv)
            - ring_frequency(params, params.band, vctrl - dv)) / (2 * dv)


# -----------------------------------------------------------------------------
# State and one period
# -----------------------------------------------------------------------------
@dataclass
class LoopState:
    phase: object            # cycles, after the events of the last edge
    vctrl: object            # V on C2
    vzero: object            # V on C1
    band: object
    scale: object = 1.0      # ring speed against the measured law, for sweeps

    @classmethod
    def start(cls, params, phase=0.0, vctrl=None, band=None):
        vctrl = params.preset if vctrl is None else vctrl
        band = params.band if band is None else band
        phase, vctrl, band = np.broadcast_arrays(np.asarray(phase, dtype=float),
                                                 np.asarray(vctrl, dtype=float),
                                                 np.asarray(band))
        return cls(phase.copy(), vctrl.copy(), vctrl.copy(), band.copy())


@dataclass
class StepResult:
    phase: object            # cycles at the edge, before the pulse
    phase_after: object      # cycles after the pulse (equal outside LOCKED)
    correction: object       # cycles moved by the pulse
    pulse_width: object      # s, PFD pulse, positive for up (ring lags)
    vctrl: object            # V after the charge of the edge
    wide: object             # PFD pulse longer than the wide threshold


def loop_values(params, mode):
    """Charge-pump current and series resistor of a mode."""
    if mode == TRACK:
        return params.icp_track, params.r_track
    if mode == LOCKED:
        return params.icp_locked, params.r_locked
    if mode == FREE:
        return 0.0, params.r_track
    raise ValueError(f"unknown mode {mode!r}")


def relax(params, vctrl, vzero, resistor, t):
    """Filter voltages a time t after an edge, charge shared through R."""
    total = params.c1 + params.c2
    tau = resistor * params.c1 * params.c2 / total
    mean = (params.c1 * vzero + params.c2 * vctrl) / total
    decay = np.exp(-t / tau) * (vctrl - vzero)
    return mean + params.c1 / total * decay, mean - params.c2 / total * decay


def period_phase(params, state, mode):
    """Cycles the ring gains on n x fref over one reference period."""
    _, resistor = loop_values(params, mode)
    dt = params.tref / SUBSTEPS
    gained = 0.0
    for j in range(SUBSTEPS):
        if mode == FREE:
            v = np.full_like(state.vctrl, params.preset)
        else:
            v, _ = relax(params, state.vctrl, state.vzero, resistor, (j + 0.5) * dt)
        gained = gained + ring_frequency(params, state.band, v) * state.scale * dt
    return gained - params.n


def realign_jump(params, phase):
    """Cycles that one pulse moves the ring at a phase before the pulse.

    The law repeats every output cycle: a ring a cycle off looks the same to
    the pulse. Within LINEAR_SPAN of zero_work it is -beta times the offset,
    further out straight between the measured points, and without measured
    points the linear law runs to half a cycle either side, where the ring
    slips a cycle."""
    offset = np.asarray(phase, dtype=float) - params.zero_work
    wrapped = offset - np.round(offset)
    linear = -params.beta * wrapped
    if not len(params.transfer_phase):
        return linear
    span = LINEAR_SPAN * np.array([-1.0, 1.0])
    points = np.concatenate([np.asarray(params.transfer_phase) - params.zero_work, span])
    jumps = np.concatenate([params.transfer_jump, -params.beta * span])
    order = np.argsort(points)
    wide = np.interp(wrapped, points[order], jumps[order], period=1.0)
    return np.where(np.abs(wrapped) <= LINEAR_SPAN, linear, wide)


def transfer_cycle(params, points=2000):
    """The realignment law over one output cycle centred on zero_work:
    phases before the pulse and the jump at each."""
    phase = params.zero_work + np.linspace(-0.5, 0.5, points, endpoint=False)
    return phase, realign_jump(params, phase)


def hold_range(params, points=2000):
    """Largest free-ring frequency errors (Hz) that the pulse alone holds:
    below N x fref, where it must advance the ring by the error each edge,
    and above it, where it must retard it. Each is the largest jump of its
    sign over the whole cycle."""
    _, jump = transfer_cycle(params, points)
    return (float(max(jump.max(), 0.0)) * params.fref,
            float(max(-jump.min(), 0.0)) * params.fref)


def slip_phases(params, points=2000):
    """Unstable points of the law either side of zero_work, in cycles from
    it: the first phase below the zero (lag, between -1 and 0) and the
    first above it (lead, between 0 and 1) where the jump rises through
    zero. A ring beyond either is pushed away from the zero and slips a
    cycle. With beta above zero the law rises through zero somewhere in
    every cycle."""
    offset = np.linspace(0.0, 1.0, points, endpoint=False)
    jump = realign_jump(params, params.zero_work + offset)
    following = np.roll(jump, -1)
    rising = np.nonzero((jump < 0) & (following >= 0))[0]
    where = offset[rising] + jump[rising] / (jump[rising] - following[rising]) / points
    return float(where.max() - 1.0), float(where.min())


def step(params, state, mode, pump=True):
    """Advance the state by one reference period in mode and return what the
    edge at its end shows. With pump False the PFD's pulse moves no charge."""
    icp, resistor = loop_values(params, mode)
    icp = icp if pump else 0.0

    # free ring over the period
    before = state.phase + period_phase(params, state, mode)
    if mode == FREE:
        state.vctrl = np.full_like(state.vctrl, params.preset)
        state.vzero = np.full_like(state.vzero, params.preset)
    else:
        state.vctrl, state.vzero = relax(params, state.vctrl, state.vzero,
                                         resistor, params.tref)

    # realign pulse
    after = before
    if mode == LOCKED:
        after = before + realign_jump(params, before)

    # PFD and charge pump, on the phase before the pulse
    limit = PFD_LIMIT * params.tref
    slope, charge = (params.pfd_slope, params.pump_charge) if mode == LOCKED else (1.0, 1.0)
    width = np.clip(-slope * (before - params.pfd_zero) / params.fout, -limit, limit)
    if mode != FREE:
        offset = params.pump_offset if mode == LOCKED and icp else 0.0
        vctrl = state.vctrl + (charge * icp * width + offset) / params.c2
        state.vctrl = np.clip(vctrl, params.vctrl_min, params.vctrl_max)
        state.vzero = np.clip(state.vzero, params.vctrl_min, params.vctrl_max)

    state.phase = after
    return StepResult(before, after, after - before, width, state.vctrl,
                      np.abs(width) > params.wide_threshold)


def run(params, state, mode, edges, pump_start=0):
    """Advance `edges` periods and stack each StepResult field into arrays.
    The pump moves no charge on the first pump_start edges."""
    results = [step(params, state, mode, pump=k >= pump_start) for k in range(edges)]
    return StepResult(*(np.array([getattr(r, name) for r in results])
                        for name in StepResult.__dataclass_fields__))


# -----------------------------------------------------------------------------
# Open loop
# -----------------------------------------------------------------------------
def filter_impedance(params, resistor, s):
    total = params.c1 + params.c2
    series = params.c1 * params.c2 / total
    return (1 + s * resistor * params.c1) / (s * total * (1 + s * resistor * series))


def injection_pole(beta, fref):
    """Corner of the injection's low-pass (Hz): -ln(1 - beta) fref / 2 pi."""
    return -np.log(1 - beta) * fref / (2 * np.pi)


def open_loop(params, mode, freq, kv=None, delay=True):
    """Open-loop gain of the tracking loop at freq (Hz).

    The PFD's time error drives Icp x fref into the filter, Kv turns the
    control voltage into a frequency offset, and the plant turns that into
    time error: 1 / (s fout) in TRACK, and in LOCKED the injection's low-pass
    on the phase before the pulse, of gain Tref / (beta fout) with its pole
    at the injection pole, times the measured PFD slope and pump charge.
    The PFD's sampling adds half a reference period of delay.
    """
    if mode not in (TRACK, LOCKED):
        raise ValueError(f"no loop in mode {mode!r}")
    kv = params.kv if kv is None else kv
    icp, resistor = loop_values(params, mode)
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    if mode == TRACK:
        plant = 1 / (s * params.fout)
    else:
        gain = params.pfd_slope * params.tref / (params.beta * params.fout)
        pole = 2 * np.pi * injection_pole(params.beta, params.fref)
        plant = gain / (1 + s / pole)
        icp = icp * params.pump_charge
    sampling = np.exp(-s * params.tref / 2) if delay else 1.0
    return icp * params.fref * filter_impedance(params, resistor, s) * kv * plant * sampling


def bisect(beyond, low, high, steps=60):
    """Middle of the last bracket of a halving search between low and high,
    where beyond(x) is True past the crossing and False before it."""
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if beyond(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def crossover(params, mode, kv=None, delay=True):
    """Unity-gain frequency (Hz) and phase margin (deg) of the open loop.

    Raises ValueError when the gain does not cross unity below fref / 2.
    """
    grid = np.logspace(3, np.log10(params.fref / 2), 4000)
    gain = np.abs(open_loop(params, mode, grid, kv, delay))
    above = np.nonzero(gain >= 1)[0]
    if len(above) == 0 or above[-1] == len(grid) - 1 or gain[0] < 1:
        raise ValueError(f"{mode}: open-loop gain does not cross unity below fref/2")
    k = above[-1]
    freq = float(np.exp(bisect(
        lambda x: abs(open_loop(params, mode, np.exp(x), kv, delay)) < 1,
        np.log(grid[k]), np.log(grid[k + 1]))))
    phase = np.degrees(np.angle(open_loop(params, mode, freq, kv, delay)))
    margin = 180.0 + float(phase)
    return freq, (margin + 180.0) % 360.0 - 180.0
