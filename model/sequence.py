# =============================================================================
# sequence.py              start-up sequence and lock time
# =============================================================================
"""Reset to lock flag with the sequencer's counts.

The counts follow the sequencer: BIAS for 32 reference cycles, then six
binary search steps of 4 cycles of settling, a count window (32 cycles for
bits 5 to 3, 64 for bits 2 to 0) and 4 cycles for the count to return, then
the neighbour check of c + 1. TRACK starts with div_rst released on a
reference edge after 4 quiet cycles, holds 4 cycles for the band to
settle, and hands over after 32 cycles of wide low, or steps the band once
after its timeout of 250 cycles, hold included. LOCKED raises the lock flag after one 64-cycle
window within 64 +- 1 with wide low through it.
"""

from dataclasses import dataclass, field

import numpy as np

from . import loop

BIAS_CYCLES     = 32
SETTLE_CYCLES   = 4
RETURN_CYCLES   = 4
COARSE_WINDOW   = 32        # bits 5 to 3
FINE_WINDOW     = 64        # bits 2 to 0 and the neighbour check
TRACK_TIMEOUT   = 250
TRACK_QUIET     = 4         # counter quiet and divider reset before TRACK counts
TRACK_HOLD      = 4         # band settling, counted against the timeout
HANDOVER_CYCLES = 32
LOCK_WINDOW     = 64
LOCK_TOLERANCE  = 1
LOCK_WINDOWS    = 4         # windows tried before the model calls it a failure
TRACK_TRIES     = 2


class LockFailure(RuntimeError):
    pass


@dataclass
class Sequence:
    cycles: int = 0
    band: int = 0
    counts: dict = field(default_factory=dict)
    events: list = field(default_factory=list)

    def spend(self, cycles, what):
        self.cycles += cycles
        self.events.append((self.cycles, what))


# -----------------------------------------------------------------------------
# Frequency counts and band search
# -----------------------------------------------------------------------------
def count(params, band, window, scale=1.0):
    """div_clk cycles in a window of reference cycles, the ring free at the
    preset voltage. Rounded, as a count whose start is at random phase is
    on average."""
    ratio = scale * loop.band_frequency(params, band) / params.fout
    return int(np.floor(window * ratio + 0.5))


def search(params, scale=1.0, sequence=None):
    """Binary search, slowest band that still reads fast, then the neighbour
    check of c + 1, keeping the count nearer 64."""
    sequence = Sequence() if sequence is None else sequence
    code = 0
    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        window = COARSE_WINDOW if bit >= 3 else FINE_WINDOW
        counted = count(params, trial, window, scale)
        sequence.counts[trial] = counted * FINE_WINDOW // window
        sequence.spend(SETTLE_CYCLES + window + RETURN_CYCLES, f"search bit {bit}")
        if counted > window:
            code = trial
    if code < 63:
        for band in (code, code + 1):
            if band not in sequence.counts or band == code + 1:
                sequence.counts[band] = count(params, band, FINE_WINDOW, scale)
                sequence.spend(SETTLE_CYCLES + FINE_WINDOW + RETURN_CYCLES,
                               f"neighbour count of band {band}")
        here = abs(sequence.counts[code] - FINE_WINDOW)
        above = abs(sequence.counts[code + 1] - FINE_WINDOW)
        if above < here:
            code += 1
    sequence.band = code
    return sequence


# -----------------------------------------------------------------------------
# TRACK and LOCKED, swept over the divider's starting phase
# -----------------------------------------------------------------------------
def first_run(flags, length):
    """Index after the first run of `length` consecutive False values along
    axis 0, or -1 where there is none."""
    flags = np.asarray(flags, dtype=bool)
    run = np.zeros(flags.shape[1:], dtype=int)
    found = np.full(flags.shape[1:], -1)
    for k in range(flags.shape[0]):
        run = np.where(flags[k], 0, run + 1)
        found = np.where((found < 0) & (run >= length), k + 1, found)
    return found


def track(params, band, start_phase, scale):
    """TRACK from the preset, one column a case. Returns the cycles to
    handover (-1 on timeout), the state at handover and the last vctrl."""
    state = loop.LoopState.start(params, phase=start_phase, band=band)
    state.scale = scale
    history = []
    wide = []
    for _ in range(TRACK_TIMEOUT - TRACK_HOLD):
        result = loop.step(params, state, loop.TRACK)
        wide.append(result.wide)
        history.append((state.phase.copy(), state.vctrl.copy(), state.vzero.copy()))
    handover = first_run(wide, HANDOVER_CYCLES)
    pick = np.maximum(handover, 1) - 1
    handover = np.where(handover > 0, handover + TRACK_HOLD, handover)
    columns = np.arange(len(handover))
    phases, vctrls, vzeros = (np.array([h[i] for h in history]) for i in range(3))
    chosen = loop.LoopState(phases[pick, columns], vctrls[pick, columns],
                            vzeros[pick, columns], np.asarray(band), scale)
    return handover, chosen, vctrls[-1]


def locked(params, state):
    """Cycles from LOCKED entry to the end of the first good lock window,
    one column a case. -1 where no window passes."""
    done = np.full(np.shape(state.phase), -1)
    for window in range(LOCK_WINDOWS):
        first = state.phase.copy()
        wide = np.zeros(np.shape(state.phase), dtype=bool)
        for _ in range(LOCK_WINDOW):
            wide |= loop.step(params, state, loop.LOCKED).wide
        drift = (state.phase - first) / params.n
        good = ~wide & (np.abs(drift) <= LOCK_TOLERANCE)
        done = np.where((done < 0) & good, (window + 1) * LOCK_WINDOW, done)
        if np.all(done > 0):
            break
    return done


def to_handover(params, scales, phases=12):
    """Reference cycles from reset to the TRACK to LOCKED handover, and the
    loop state there, one column a case: ring speed in scales, the divider's
    starting phase fastest."""
    scales = np.atleast_1d(np.asarray(scales, dtype=float))
    bands, before = [], []
    for scale in scales:
        sequence = Sequence()
        sequence.spend(BIAS_CYCLES, "bias")
        search(params, scale, sequence)
        bands.append(sequence.band)
        before.append(sequence.cycles)

    # one column a case: divider phase fastest
    start = np.tile(-np.arange(phases) / phases, len(scales))
    band = np.repeat(bands, phases)
    scale = np.repeat(scales, phases)
    total = np.repeat(before, phases).astype(int)

    pending = np.ones(len(start), dtype=bool)
    state = None
    for _ in range(TRACK_TRIES):
        total = np.where(pending, total + TRACK_QUIET, total)
        handover, trial, last_vctrl = track(params, band, start, scale)
        done = pending & (handover > 0)
        total = np.where(done, total + handover, total)
        if state is None:
            state = trial
        else:
            for name in ("phase", "vctrl", "vzero", "band"):
                setattr(state, name, np.where(done, getattr(trial, name),
                                              getattr(state, name)))
        timed_out = pending & (handover < 0)
        total = np.where(timed_out, total + TRACK_TIMEOUT, total)
        pending = timed_out
        if not pending.any():
            break
        # the band steps toward the counter's sign: a fast ring takes capacitance
        fast = loop.ring_frequency(params, band, last_vctrl) * scale > params.fout
        band = np.where(pending, np.clip(band + np.where(fast, 1, -1), 0, 63), band)
    if pending.any():
        raise LockFailure(f"TRACK timed out {TRACK_TRIES} times in "
                          f"{int(pending.sum())} cases")
    return total, state


def lock_cycles(params, scales, phases=12):
    """Reference cycles from reset to the lock flag for each ring speed in
    scales and each of `phases` starting phases of the divider, as an array
    of shape (len(scales), phases)."""
    scales = np.atleast_1d(np.asarray(scales, dtype=float))
    total, state = to_handover(params, scales, phases)
    to_flag = locked(params, state)
    if np.any(to_flag < 0):
        raise LockFailure(f"no lock window passed in {int((to_flag < 0).sum())} cases")
    return (total + to_flag + RETURN_CYCLES).reshape(len(scales), phases)


def target_scales(params, positions=21):
    """Ring speeds that move the target across one band step around the
    chosen band, from halfway to the faster neighbour to halfway to the
    slower one."""
    here = loop.band_frequency(params, params.band)
    faster = loop.band_frequency(params, max(params.band - 1, 0))
    slower = loop.band_frequency(params, min(params.band + 1, 63))
    u = np.linspace(0, 1, positions)
    low, high = np.sqrt(here * faster), np.sqrt(here * slower)
    targets = low * (high / low) ** u
    return params.fout / targets


def lock_time(params, positions=21, phases=12):
    """Worst reset-to-lock time (s) over the target's position across one
    band step around the chosen band and over the divider's starting phase.
    The target is moved by scaling every ring frequency."""
    cycles = lock_cycles(params, target_scales(params, positions), phases)
    return float(cycles.max() * params.tref), cycles


# -----------------------------------------------------------------------------
# Handover
# -----------------------------------------------------------------------------
def handover_errors(params, scales, phases=12):
    """Phase (cycles after the last TRACK edge, positive leading) and free
    ring frequency error (Hz, positive fast) at the handover, one column a
    case. The frequency error is the mean over the first LOCKED period on
    the filter as TRACK left it, before any pulse or pump charge."""
    _, state = to_handover(params, scales, phases)
    frequency = loop.period_phase(params, state, loop.LOCKED) * params.fref
    return np.asarray(state.phase, dtype=float), np.asarray(frequency, dtype=float)


@dataclass
class Handover:
    phase_lead: float        # cycles, most leading phase at handover
    phase_lag: float         # cycles, most lagging (negative) phase
    slow: float              # Hz, largest error with the free ring below N x fref
    fast: float              # Hz, largest error with the free ring above it


def handover(params, positions=21, phases=12):
    """Worst phase and frequency errors at the TRACK to LOCKED handover over
    the target's position across one band step and the divider's phase."""
    phase, frequency = handover_errors(params, target_scales(params, positions), phases)
    return Handover(float(max(phase.max(), 0.0)), float(min(phase.min(), 0.0)),
                    float(max(-frequency.min(), 0.0)), float(max(frequency.max(), 0.0)))
