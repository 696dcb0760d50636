# =============================================================================
# cases.py                 self-checking cases of the logic around the model
# =============================================================================

import cocotb
import numpy as np

from harness import (BAND, BIAS, COUNT, CTRL, FAIL, LOCKED, MODE_NAMES, MON,
                     RESET, SEARCH, STATUS, TRACK, Bench, Plant, level)
from model import loop
from model import params as model_params
from model.plant import ideal_reading, measured

# -----------------------------------------------------------------------------
# Seeds, one a case
# -----------------------------------------------------------------------------
SEEDS = {
    "lock_n8":              8008,
    "lock_n10":             1010,
    "lock_n12":             1212,
    "lock_n12_tt":          1221,
    "lock_n12_ss":          1222,
    "lock_n12_ff":          1223,
    "no_band_slow":         4101,
    "no_band_fast":         4102,
    "div_clk_absent":       4200,
    "ratio":                4300,
    "neighbour":            4400,
    "track_plus_3pct":      4503,
    "track_minus_3pct":     4497,
    "track_plus_3pct_tt":   4513,
    "track_plus_3pct_ss":   4523,
    "track_plus_3pct_ff":   4533,
    "track_minus_3pct_tt":  4487,
    "track_minus_3pct_ss":  4477,
    "track_minus_3pct_ff":  4467,
    "start_phase_sweep":    4600,
    "start_phase_sweep_tt": 4610,
    "start_phase_sweep_ss": 4620,
    "start_phase_sweep_ff": 4630,
    "track_retry":          4700,
    "track_retry_tt":       4710,
    "track_retry_ss":       4720,
    "track_retry_ff":       4730,
    "track_second_fail":    4701,
    "track_saturates":      4702,
    "slip_1pct":            4800,
    "hold_10us_aligned":    4900,
    "sar_readout":          5000,
    "sar_settling_wait":    5001,
    "registers":            5100,
}

LOCK_LIMIT      = 800       # reference cycles, 2 us from reset to lock flag
WINDOW_CYCLES   = 64
LOCK_RANGE      = 0.0125    # relative frequency that injection can pull
HOLD_CYCLES     = 4000      # 10 us
WIDE_RUN        = 30        # 32 cycles of wide low, less the synchroniser
SWEEP_PHASES    = 8


def typical_law(n, codes, freqs):
    """typical(n) with its band law replaced by the given points."""
    base = model_params.typical(n)
    return base.with_values(band_codes=tuple(codes), band_freqs=tuple(freqs))


def with_band_at(n, band, ratio, step=1.025, base=None):
    """A band law in which `band` runs at ratio x N fref at the preset and
    each band is `step` slower than the one below, on the typical plant or
    on the plant of the params_for `base`."""
    params = (base or model_params.typical)(n)
    target = params.fout * ratio
    return params.with_values(band_codes=(band, band + 1), band_freqs=(target, target / step))


def nearest_band(plant, n=12):
    p = plant.params(n)
    errors = [abs(float(loop.ring_frequency(p, b, p.preset)) / p.fout - 1) for b in range(64)]
    return int(np.argmin(errors))


def parked(params):
    """Phase after the pulse at which the locked loop parks. The PFD's
    pulses are equal at pfd_zero before the pulse, so the ring sits one
    jump past it; 0 on the typical plant."""
    return params.pfd_zero + float(loop.realign_jump(params, params.pfd_zero))


def is_locked(bench):
    return bench.mode() == LOCKED and bench.locks[-1] == 1


def transitions(bench):
    """Mode changes as (cycle, name) for the log."""
    changes = []
    for cycle, mode in enumerate(bench.modes):
        if mode is not None and (not changes or changes[-1][1] != MODE_NAMES[mode]):
            changes.append((cycle, MODE_NAMES[mode]))
    return changes


def track_stay(bench):
    """Cycles of the last TRACK stay, to the mode that followed it or to now."""
    changes = transitions(bench) + [(bench.cycle, None)]
    stays = [changes[k + 1][0] - cycle for k, (cycle, name) in enumerate(changes[:-1])
             if name == "TRACK"]
    return stays[-1] if stays else 0


def fail_if(bench, problems):
    bench.dut._log.info("modes %s", transitions(bench))
    problems = list(problems) + bench.errors
    assert not problems, "; ".join(problems)


def mode_name(bench):
    mode = bench.mode()
    return MODE_NAMES[mode] if mode is not None else "unknown"


async def lock_from_reset(dut, n, seed, base=None):
    bench = await Bench.start(dut, Plant(seed, params_for=base), n=n)
    problems = []
    locked = await bench.until(is_locked, LOCK_LIMIT)
    if not locked:
        problems.append(f"no lock flag in {LOCK_LIMIT} cycles (mode {mode_name(bench)})")
    band = bench.plant.last.band
    best = nearest_band(bench.plant, n)
    if abs(band - best) > 1:
        problems.append(f"band {band}, nearest at the preset is {best}")
    offset = float(bench.plant.state.phase) - parked(bench.plant.params())
    if locked and abs(offset) > 0.05:
        problems.append(f"phase {offset:.3f} cycles from the park at lock")
    dut._log.info("N = %d: lock flag after %.3f us on band %d, %d cycles in TRACK", n,
                  bench.cycle * 2.5e-3, band, track_stay(bench))
    fail_if(bench, problems)
    return bench


# -----------------------------------------------------------------------------
# Lock at each N
# -----------------------------------------------------------------------------
@cocotb.test(timeout_time=40, timeout_unit="us")
async def lock_n8(dut):
    await lock_from_reset(dut, 8, SEEDS["lock_n8"])


@cocotb.test(timeout_time=40, timeout_unit="us")
async def lock_n10(dut):
    await lock_from_reset(dut, 10, SEEDS["lock_n10"])


@cocotb.test(timeout_time=40, timeout_unit="us")
async def lock_n12(dut):
    await lock_from_reset(dut, 12, SEEDS["lock_n12"])


# measured plants, N = 12 only
@cocotb.test(timeout_time=40, timeout_unit="us")
async def lock_n12_tt(dut):
    await lock_from_reset(dut, 12, SEEDS["lock_n12_tt"], measured("tt"))


@cocotb.test(timeout_time=40, timeout_unit="us")
async def lock_n12_ss(dut):
    await lock_from_reset(dut, 12, SEEDS["lock_n12_ss"], measured("ss"))


@cocotb.test(timeout_time=40, timeout_unit="us")
async def lock_n12_ff(dut):
    await lock_from_reset(dut, 12, SEEDS["lock_n12_ff"], measured("ff"))


# -----------------------------------------------------------------------------
# Calibration that cannot succeed
# -----------------------------------------------------------------------------
async def no_band(dut, seed, freqs, end_band):
    plant = Plant(seed, params_for=lambda n: typical_law(n, (0, 63), freqs))
    bench = await Bench.start(dut, plant)
    problems = []
    if not await bench.until(lambda b: b.mode() == FAIL, 2 * LOCK_LIMIT):
        problems.append(f"no FAIL, mode {mode_name(bench)}")
    status = await bench.read(STATUS)
    if status is None or not status & 0b100:
        problems.append(f"cal_fail not set, STATUS {status}")
    if bench.entered(LOCKED) or bench.entered(TRACK):
        problems.append("left SEARCH with no band at the target")
    await bench.cycles(200)
    if plant.last.band != end_band:
        problems.append(f"band {plant.last.band}, the end band is {end_band}")
    if bench.mode() != FAIL:
        problems.append(f"left FAIL to {mode_name(bench)} with no write")

    # any register write restarts the sequence
    await bench.write(STATUS, 0)
    if not await bench.until(lambda b: b.mode() == BIAS, 6):
        problems.append(f"a write left FAIL to {mode_name(bench)}")
    status = await bench.read(STATUS)
    if status is None or status & 0b100:
        problems.append(f"cal_fail still set after the restart, STATUS {status}")
    fail_if(bench, problems)


@cocotb.test(timeout_time=40, timeout_unit="us")
async def no_band_slow(dut):
    # the fastest band runs at 3.6 GHz, N = 12 needs 4.8
    await no_band(dut, SEEDS["no_band_slow"], (3.6e9, 1.2e9), 0)


@cocotb.test(timeout_time=40, timeout_unit="us")
async def no_band_fast(dut):
    # the slowest band runs at 6 GHz
    await no_band(dut, SEEDS["no_band_fast"], (18e9, 6e9), 63)


@cocotb.test(timeout_time=40, timeout_unit="us")
async def div_clk_absent(dut):
    bench = await Bench.start(dut, Plant(SEEDS["div_clk_absent"], forced_ratio=0))
    problems = []
    # BIAS, one 32-cycle window and its 8-cycle timeout, with margin
    if not await bench.until(lambda b: b.mode() == FAIL, 120):
        problems.append(f"no FAIL within 120 cycles, mode {mode_name(bench)}")
    status = await bench.read(STATUS)
    if status is None or not status & 0b100:
        problems.append(f"cal_fail not set, STATUS {status}")
    if not any(window[3] == 1 for window in bench.windows):
        problems.append("no counter timeout seen")
    fail_if(bench, problems)


# -----------------------------------------------------------------------------
# Counter against a free div_clk
# -----------------------------------------------------------------------------
@cocotb.test(timeout_time=60, timeout_unit="us")
async def counter_ratios(dut):
    problems = []
    bench = None
    rng = np.random.default_rng(SEEDS["ratio"])
    for ratio in (0.5, 0.95, 1.0, 1.05, 1.5, 2.3):
        plant = Plant(int(rng.integers(1 << 30)), forced_ratio=ratio)
        bench = await Bench.start(dut, plant)
        # six search windows, three of each length
        await bench.until(lambda b: len([w for w in b.windows if w[3] == 0]) >= 6, 700)
        windows = [w for w in bench.windows if w[3] == 0][:6]
        if len(windows) < 6:
            problems.append(f"ratio {ratio}: {len(windows)} windows")
        for cycle, long_window, count, _ in windows:
            length = 64 if long_window else 32
            expected = length * ratio
            if count is None or abs(count - expected) > 1:
                problems.append(f"ratio {ratio}: {length}-cycle count {count}, expected {expected:.1f}")
        if any(w[3] for w in bench.windows):
            problems.append(f"ratio {ratio}: counter timed out")
        problems += bench.errors
        bench.errors = []
    fail_if(bench, problems)


# -----------------------------------------------------------------------------
# Neighbour check
# -----------------------------------------------------------------------------
@cocotb.test(timeout_time=40, timeout_unit="us")
async def neighbour_takes_c_plus_1(dut):
    # band 29 reads 66.6 counts and band 30 exactly 64
    def law(n):
        base = model_params.typical(n)
        return typical_law(n, (29, 30), (base.fout * 66.6 / 64, base.fout))
    bench = await Bench.start(dut, Plant(SEEDS["neighbour"], params_for=law))
    problems = []
    await bench.until(lambda b: b.mode() in (TRACK, FAIL), LOCK_LIMIT)
    searched = [w[2] for w in bench.windows if w[1] == 1 and w[3] == 0]
    if bench.plant.last.band != 30:
        problems.append(f"band {bench.plant.last.band}, counts {searched}")
    if bench.mode() != TRACK:
        problems.append(f"mode {mode_name(bench)} after the search")
    if not await bench.until(is_locked, LOCK_LIMIT):
        problems.append("no lock on band 30")
    fail_if(bench, problems)


# -----------------------------------------------------------------------------
# TRACK entered off frequency
# -----------------------------------------------------------------------------
async def track_from(dut, seed, ratio, base=None):
    band = 20
    plant = Plant(seed, params_for=lambda n: with_band_at(n, band, ratio, base=base))
    bench = await Bench.start(dut, plant)
    await bench.write(BAND, band)
    await bench.write(CTRL, bench.ctrl_value(override=1))
    problems = []
    if not await bench.until(is_locked, LOCK_LIMIT):
        problems.append(f"no lock, mode {mode_name(bench)}")
    p = plant.params()
    threshold = p.wide_threshold * p.fout
    if not bench.handovers:
        problems.append("no handover to LOCKED")
    # the wide flag measures the phase from the PFD's zero
    for cycle, phase, error, run in bench.handovers:
        if abs(phase - p.pfd_zero) > threshold or abs(error) > LOCK_RANGE:
            problems.append(f"handover at cycle {cycle} with phase {phase - p.pfd_zero:.3f} "
                            "cycles from the PFD's zero, "
                            f"frequency {100 * error:+.2f} %")
        if run < WIDE_RUN:
            problems.append(f"handover at cycle {cycle} after {run} cycles of wide low")
    if plant.last.band != band:
        problems.append(f"band moved to {plant.last.band}")
    fail_if(bench, problems)


@cocotb.test(timeout_time=40, timeout_unit="us")
async def track_plus_3pct(dut):
    await track_from(dut, SEEDS["track_plus_3pct"], 1.03)


@cocotb.test(timeout_time=40, timeout_unit="us")
async def track_minus_3pct(dut):
    await track_from(dut, SEEDS["track_minus_3pct"], 0.97)


# measured plants, each on a band law of its own around band 20
@cocotb.test(timeout_time=40, timeout_unit="us")
async def track_plus_3pct_tt(dut):
    await track_from(dut, SEEDS["track_plus_3pct_tt"], 1.03, measured("tt"))


@cocotb.test(timeout_time=40, timeout_unit="us")
async def track_plus_3pct_ss(dut):
    await track_from(dut, SEEDS["track_plus_3pct_ss"], 1.03, measured("ss"))


@cocotb.test(timeout_time=40, timeout_unit="us")
async def track_plus_3pct_ff(dut):
    await track_from(dut, SEEDS["track_plus_3pct_ff"], 1.03, measured("ff"))


@cocotb.test(timeout_time=40, timeout_unit="us")
async def track_minus_3pct_tt(dut):
    await track_from(dut, SEEDS["track_minus_3pct_tt"], 0.97, measured("tt"))


@cocotb.test(timeout_time=40, timeout_unit="us")
async def track_minus_3pct_ss(dut):
    await track_from(dut, SEEDS["track_minus_3pct_ss"], 0.97, measured("ss"))


@cocotb.test(timeout_time=40, timeout_unit="us")
async def track_minus_3pct_ff(dut):
    await track_from(dut, SEEDS["track_minus_3pct_ff"], 0.97, measured("ff"))


async def phase_sweep(dut, seed, base=None):
    problems = []
    bench = None
    rng = np.random.default_rng(seed)
    for index in range(SWEEP_PHASES):
        phase = (index + 0.5) / SWEEP_PHASES
        plant = Plant(int(rng.integers(1 << 30)), params_for=base, release_phase=phase)
        bench = await Bench.start(dut, plant)
        band = nearest_band(plant)
        await bench.write(BAND, band)
        await bench.write(CTRL, bench.ctrl_value(override=1))
        locked = await bench.until(is_locked, LOCK_LIMIT)
        dut._log.info("phase %.3f: %d cycles in TRACK", phase, track_stay(bench))
        if not locked:
            problems.append(f"phase {phase:.3f}: no lock, mode {mode_name(bench)}")
        elif plant.last.band != band:
            problems.append(f"phase {phase:.3f}: band stepped to {plant.last.band}")
        problems += bench.errors
        bench.errors = []
    fail_if(bench, problems)


@cocotb.test(timeout_time=120, timeout_unit="us")
async def start_phase_sweep(dut):
    await phase_sweep(dut, SEEDS["start_phase_sweep"])


@cocotb.test(timeout_time=120, timeout_unit="us")
async def start_phase_sweep_tt(dut):
    await phase_sweep(dut, SEEDS["start_phase_sweep_tt"], measured("tt"))


@cocotb.test(timeout_time=120, timeout_unit="us")
async def start_phase_sweep_ss(dut):
    await phase_sweep(dut, SEEDS["start_phase_sweep_ss"], measured("ss"))


@cocotb.test(timeout_time=120, timeout_unit="us")
async def start_phase_sweep_ff(dut):
    await phase_sweep(dut, SEEDS["start_phase_sweep_ff"], measured("ff"))


# -----------------------------------------------------------------------------
# TRACK timeout and band step
# -----------------------------------------------------------------------------
def reach_down(params):
    """Share of its preset frequency by which the pump's lower end slows the ring."""
    at_preset = float(loop.ring_frequency(params, params.band, params.preset))
    return 1 - float(loop.ring_frequency(params, params.band, params.vctrl_min)) / at_preset


async def retry(dut, seed, base=None):
    band = 20
    ratio, step = 1.25, 1.12
    if base is not None:
        # both bands as far from the target, as shares of the plant's own
        # reach, as on the typical plant
        scale = reach_down(base(12)) / reach_down(model_params.typical(12))
        first, second = 1 + (ratio - 1) * scale, 1 + (ratio / step - 1) * scale
        ratio, step = first, first / second
    plant = Plant(seed, params_for=lambda n: with_band_at(n, band, ratio, step=step, base=base))
    bench = await Bench.start(dut, plant)
    await bench.write(BAND, band)
    await bench.write(CTRL, bench.ctrl_value(override=1))
    problems = []
    if not await bench.until(is_locked, LOCK_LIMIT):
        problems.append(f"no lock after the retry, mode {mode_name(bench)}")
    if plant.last.band != band + 1:
        problems.append(f"band {plant.last.band}, expected one step to {band + 1}")
    fail_if(bench, problems)


@cocotb.test(timeout_time=40, timeout_unit="us")
async def track_retry(dut):
    # 25 % fast at the preset is beyond the reach of vctrl (about 14 % down
    # to the pump's lower end), the next band (12 % slower) is inside it
    await retry(dut, SEEDS["track_retry"])


@cocotb.test(timeout_time=40, timeout_unit="us")
async def track_retry_tt(dut):
    await retry(dut, SEEDS["track_retry_tt"], measured("tt"))


@cocotb.test(timeout_time=40, timeout_unit="us")
async def track_retry_ss(dut):
    await retry(dut, SEEDS["track_retry_ss"], measured("ss"))


@cocotb.test(timeout_time=40, timeout_unit="us")
async def track_retry_ff(dut):
    await retry(dut, SEEDS["track_retry_ff"], measured("ff"))


@cocotb.test(timeout_time=40, timeout_unit="us")
async def track_second_failure(dut):
    band = 20
    plant = Plant(SEEDS["track_second_fail"],
                  params_for=lambda n: with_band_at(n, band, 1.40, step=1.08))
    bench = await Bench.start(dut, plant)
    await bench.write(BAND, band)
    await bench.write(CTRL, bench.ctrl_value(override=1))
    problems = []
    if not await bench.until(lambda b: b.mode() == FAIL, LOCK_LIMIT):
        problems.append(f"no FAIL after two failures, mode {mode_name(bench)}")
    if bench.entered(LOCKED):
        problems.append("handed over with the ring 30 to 40 % fast")
    status = await bench.read(STATUS)
    if status is None or not status & 0b100:
        problems.append(f"cal_fail not set, STATUS {status}")
    fail_if(bench, problems)


@cocotb.test(timeout_time=40, timeout_unit="us")
async def track_step_saturates(dut):
    # the end bands cannot reach the target, and a step past them holds
    problems = []
    bench = None
    for band, ratio in ((63, 1.40), (0, 0.60)):
        plant = Plant(SEEDS["track_saturates"],
                      params_for=lambda n: with_band_at(n, band, ratio, step=1.08))
        bench = await Bench.start(dut, plant)
        await bench.write(BAND, band)
        await bench.write(CTRL, bench.ctrl_value(override=1))
        if not await bench.until(lambda b: b.mode() == FAIL, LOCK_LIMIT):
            problems.append(f"band {band}: no FAIL, mode {mode_name(bench)}")
        await bench.cycles(2)
        if plant.last.band != band:
            problems.append(f"band {band}: stepped to {plant.last.band}")
        problems += bench.errors
        bench.errors = []
    fail_if(bench, problems)


# -----------------------------------------------------------------------------
# Lock detector
# -----------------------------------------------------------------------------
@cocotb.test(timeout_time=60, timeout_unit="us")
async def slip_1pct(dut):
    bench = await lock_from_reset(dut, 12, SEEDS["slip_1pct"])
    plant = bench.plant
    p = plant.params()
    # every band 1 % slow at the pump's upper end, pump held there
    top = float(loop.ring_frequency(p, plant.last.band, p.vctrl_max))
    scale = 0.99 * p.fout / top
    plant.params_cache[plant.n] = p.with_values(
        band_freqs=tuple(f * scale for f in p.band_freqs))
    plant.pin_vctrl(p.vctrl_max)
    start = bench.cycle
    problems = []
    dropped = await bench.until(lambda b: b.locks[-1] == 0, 3 * (WINDOW_CYCLES + 10))
    if not dropped:
        problems.append("lock flag stayed high on a 1 % slip")
    lost = await bench.until(lambda b: b.losses[-1] == 1, 3 * (WINDOW_CYCLES + 10))
    if not lost:
        problems.append("no loss of lock flagged")
    if SEARCH not in bench.modes[start:]:
        problems.append(f"no return to SEARCH, mode {mode_name(bench)}")
    fail_if(bench, problems)


@cocotb.test(timeout_time=80, timeout_unit="us")
async def hold_10us_aligned(dut):
    bench = await lock_from_reset(dut, 12, SEEDS["hold_10us_aligned"])
    # edges within a few ps of the reference, so each window edge can land
    # either side of a counter flop
    bench.plant.jitter = 2e-12
    start = bench.cycle
    await bench.cycles(HOLD_CYCLES)
    problems = []
    locks = bench.locks[start + 2:]
    if not locks or min(locks) != 1:
        problems.append(f"lock flag dropped {locks.count(0)} cycles")
    if any(bench.losses[start:]):
        problems.append("loss of lock flagged")
    if any(mode != LOCKED for mode in bench.modes[start:]):
        problems.append("left LOCKED")
    counts = [w[2] for w in bench.windows if w[0] > start]
    if len(counts) < HOLD_CYCLES // (WINDOW_CYCLES + 12):
        problems.append(f"only {len(counts)} windows")
    if any(count is None or abs(count - 64) > 1 for count in counts):
        problems.append(f"counts outside 64 +- 1: {sorted(set(counts))}")
    dut._log.info("counts in the hold: %s",
                  {value: counts.count(value) for value in sorted(set(counts))})
    fail_if(bench, problems)


# -----------------------------------------------------------------------------
# Monitor readout
# -----------------------------------------------------------------------------
@cocotb.test(timeout_time=60, timeout_unit="us")
async def sar_readout(dut):
    problems = []
    bench = None
    for skew, offset in ((12.3, 8e-3), (-17.6, -6e-3), (4.0, -9e-3)):
        plant = Plant(SEEDS["sar_readout"], skew_deg=skew, offset_v=offset)
        bench = await Bench.start(dut, plant)
        await bench.cycles(40)
        await bench.write(CTRL, bench.ctrl_value(monitor=1))
        await bench.cycles(4)
        if not await bench.until(lambda b: level(b.dut.mon_en) == 0, 400):
            problems.append(f"skew {skew}: readout did not finish")
        await bench.cycles(2)
        first = int(dut.u_readout.first.value)
        result = await bench.read(MON)
        dut._log.info("skew %.1f deg, offset %.1f mV: first pass %d, MON %s",
                      skew, 1e3 * offset, first, result)
        vdd = plant.params().vdd
        expected = ideal_reading(skew, vdd)
        if result is None or abs(result - expected) > 1:
            problems.append(f"skew {skew} offset {offset}: MON {result}, expected {expected:.2f}")
        # the two passes differ by twice the offset in steps
        spread = 2 * first - (result if result is not None else 0)
        steps = 2 * offset / (0.005625 * vdd)
        if abs(spread - steps) > 2:
            problems.append(f"skew {skew} offset {offset}: passes differ by {spread}, "
                            f"offset is {steps:.1f} steps")
        problems += bench.errors
        bench.errors = []
    fail_if(bench, problems)


# A 16-step code change settles the string to 0.1 step in 13.8 ns at ss.
STRING_WAIT = 6             # reference cycles, code or swap change to cmp_clk


async def clock_waits(dut, waits):
    """Append to waits the reference cycles from the last change of code or
    swap to each rise of cmp_clk."""
    from cocotb.triggers import ReadOnly, RisingEdge

    previous = None
    since = 0
    clock = 0
    while True:
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        since += 1
        now = (level(dut.code), level(dut.swap))
        if now != previous:
            previous, since = now, 0
        high = level(dut.cmp_clk)
        if high == 1 and clock != 1:
            waits.append(since)
        clock = high


@cocotb.test(timeout_time=60, timeout_unit="us")
async def sar_settling_wait(dut):
    problems = []
    waits = []
    bench = await Bench.start(dut, Plant(SEEDS["sar_settling_wait"], skew_deg=-20.0))
    watch = cocotb.start_soon(clock_waits(dut, waits))
    await bench.cycles(40)
    # two readouts back to back, the second starting from the first's last code
    for readout in range(2):
        await bench.write(CTRL, bench.ctrl_value(monitor=1))
        await bench.cycles(4)
        if not await bench.until(lambda b: level(b.dut.mon_en) == 0, 400):
            problems.append(f"readout {readout}: did not finish")
        await bench.cycles(4)
    watch.cancel()
    dut._log.info("cycles from code change to cmp_clk: %s", waits)
    if len(waits) != 4 * 6:
        problems.append(f"{len(waits)} comparator clocks in two readouts, expected 24")
    early = [(n, wait) for n, wait in enumerate(waits) if wait < STRING_WAIT]
    if early:
        problems.append(f"cmp_clk sooner than {STRING_WAIT} cycles after a code change "
                        f"(clock, cycles): {early}")
    problems += bench.errors
    fail_if(bench, problems)


# -----------------------------------------------------------------------------
# Registers
# -----------------------------------------------------------------------------
@cocotb.test(timeout_time=60, timeout_unit="us")
async def registers(dut):
    bench = await Bench.start(dut, Plant(SEEDS["registers"]))
    problems = []

    ctrl = await bench.read(CTRL)
    if ctrl != 0b0000_0101:
        problems.append(f"CTRL after reset {ctrl}, expected enable, N = 12, pw = 00")
    await bench.write(BAND, 0x2a)
    band = await bench.read(BAND)
    if band != 32:
        problems.append(f"BAND reads {band} during BIAS, expected the applied band 32")

    # lock, then COUNT holds the last window
    if not await bench.until(is_locked, LOCK_LIMIT):
        problems.append("no lock")
    count = await bench.read(COUNT)
    last = [w[2] for w in bench.windows if w[1] == 1 and w[3] == 0]
    if count is None or not last or count not in last[-2:]:
        problems.append(f"COUNT {count}, last windows {last[-2:]}")
    status = await bench.read(STATUS)
    if status != (LOCKED << 3) | 0b001:
        problems.append(f"STATUS {status} in lock")

    # a new N returns to SEARCH and locks at 4.0 GHz
    await bench.write(CTRL, bench.ctrl_value(n=10))
    if not await bench.until(lambda b: b.mode() == SEARCH, 8):
        problems.append(f"new N left mode {mode_name(bench)}")
    if not await bench.until(is_locked, LOCK_LIMIT):
        problems.append("no lock at N = 10")
    if bench.plant.n != 10 or abs(bench.plant.last.band - nearest_band(bench.plant, 10)) > 1:
        problems.append(f"N = {bench.plant.n} on band {bench.plant.last.band} after writing N = 10")
    ctrl = await bench.read(CTRL)
    if ctrl != 0b0000_0011:
        problems.append(f"CTRL {ctrl} after writing N = 10")
    await bench.write(CTRL, 0b0000_0111)
    ctrl = await bench.read(CTRL)
    if ctrl != 0b0000_0011 or bench.mode() != LOCKED:
        problems.append(f"n_sel = 11 changed CTRL to {ctrl} or left LOCKED")

    # sticky loss of lock, write 1 to clear
    dut.u_registers.loss.value = 1
    await bench.cycles(2)
    status = await bench.read(STATUS)
    if status is None or not status & 0b010:
        problems.append(f"loss does not read back, STATUS {status}")
    await bench.write(STATUS, 0b010)
    status = await bench.read(STATUS)
    if status is None or status & 0b010:
        problems.append(f"loss not cleared by writing 1, STATUS {status}")

    # enable low holds RESET, a write leaves FAIL
    await bench.write(CTRL, 0)
    if not await bench.until(lambda b: b.mode() == RESET, 4):
        problems.append(f"enable low left mode {mode_name(bench)}")
    await bench.write(CTRL, bench.ctrl_value(n=12))
    if not await bench.until(lambda b: b.mode() == BIAS, 4):
        problems.append(f"enable high left mode {mode_name(bench)}")
    fail_if(bench, problems)
