# =============================================================================
# test_ring_bench.py       known answers for the ring bench measurements
# =============================================================================
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ring  # noqa: E402
import ring_startup  # noqa: E402
import sim  # noqa: E402


def sine(freq, stop=5e-9, step=1e-12, phase=0.0, amplitude=0.4):
    time = np.arange(0.0, stop, step)
    return time, amplitude * np.sin(2 * np.pi * freq * time + phase)


# -----------------------------------------------------------------------------
# Crossings and frequency
# -----------------------------------------------------------------------------
def test_rising_crossings_of_a_sine():
    time, signal = sine(4.8e9, phase=-0.3)
    edges = ring.rising_crossings(time, signal)
    expected = (np.arange(len(edges)) + 0.3 / (2 * np.pi)) / 4.8e9
    if edges[0] > 0.5 / 4.8e9:
        expected += 1 / 4.8e9
    assert np.allclose(edges, expected, atol=1e-14)


def test_rising_crossings_ignore_falling_edges():
    time, signal = sine(4.8e9, phase=-0.3)
    rising = ring.rising_crossings(time, signal)
    falling = ring.rising_crossings(time, -signal)
    assert np.all(np.abs(falling[:5] - rising[:5]) > 0.4 / 4.8e9)


def test_frequency_known_answer():
    time, signal = sine(3.2e9)
    freq, drift = ring.frequency(time, signal, start=1e-9, cycles=3)
    assert freq == pytest.approx(3.2e9, rel=1e-5)
    assert abs(drift) < 1e-4


def test_frequency_catches_a_factor_of_two():
    time, signal = sine(2.4e9)
    freq, _ = ring.frequency(time, signal, start=1e-9, cycles=3)
    assert freq == pytest.approx(2.4e9, rel=1e-5)
    assert abs(freq - 4.8e9) > 1e9


def test_frequency_drift_sign():
    time = np.arange(0.0, 6e-9, 1e-12)
    chirp = 3e9 * time + 0.5 * 2e17 * time ** 2
    freq, drift = ring.frequency(time, np.sin(2 * np.pi * chirp), 1e-9, 3)
    assert drift < 0


def test_frequency_too_few_cycles_fails():
    time, signal = sine(1e9, stop=2e-9)
    with pytest.raises(ValueError):
        ring.frequency(time, signal, start=1e-9, cycles=3)


def test_crossings_reject_garbled_input():
    time, signal = sine(4e9)
    signal[10] = np.nan
    with pytest.raises(ValueError):
        ring.rising_crossings(time, signal)
    with pytest.raises(ValueError):
        ring.rising_crossings(time[:-1], signal)
    with pytest.raises(ValueError):
        ring.rising_crossings([], [])


def test_frequency_counts_both_edges_at_any_duty():
    # an offset sine crosses zero off its half period, full periods stay exact
    time, signal = sine(4.8e9)
    freq, drift = ring.frequency(time, signal + 0.15, start=1e-9, cycles=2)
    assert freq == pytest.approx(4.8e9, rel=1e-5)
    assert abs(drift) < 1e-4


def test_frequency_half_cycles_known_answer():
    time, signal = sine(3.2e9)
    freq, drift = ring.frequency(time, signal, start=1e-9, cycles=1.5)
    assert freq == pytest.approx(3.2e9, rel=1e-5)
    assert abs(drift) < 1e-4


def test_frequency_half_cycles_see_drift():
    time = np.arange(0.0, 6e-9, 1e-12)
    chirp = 3e9 * time + 0.5 * 2e17 * time ** 2
    _, drift = ring.frequency(time, np.sin(2 * np.pi * chirp), 1e-9, 1.5)
    assert drift < 0


def test_frequency_rejects_a_bad_cycle_count():
    time, signal = sine(4e9)
    for cycles in (0.5, 1.25, 0):
        with pytest.raises(ValueError):
            ring.frequency(time, signal, start=1e-9, cycles=cycles)


# -----------------------------------------------------------------------------
# Period estimate and settled preset
# -----------------------------------------------------------------------------
def test_measuring_order_known_answer():
    assert ring.measuring_order(5) == [0, 4, 2, 1, 3]
    order = ring.measuring_order(64)
    assert order[:5] == [0, 63, 31, 15, 47]
    assert sorted(order) == list(range(64))


def test_measuring_order_rejects_one_band():
    with pytest.raises(ValueError):
        ring.measuring_order(1)


def test_between_known_answer_and_neighbours():
    measured = {0: 100e-12, 63: 163e-12, 31: 125e-12}
    assert ring.neighbours(21, measured) == (0, 31)
    assert ring.neighbours(40, measured) == (31, 63)
    assert ring.between(21, measured) == pytest.approx(100e-12 + 25e-12 * 21 / 31)
    assert ring.between(40, measured) == pytest.approx(125e-12 + 38e-12 * 9 / 32)
    # a measured band reads its own value
    assert ring.between(31, measured) == pytest.approx(125e-12)


def test_between_rejects_one_sided_or_garbled():
    with pytest.raises(ValueError):
        ring.between(40, {0: 100e-12, 31: 125e-12})
    with pytest.raises(ValueError):
        ring.between(10, {0: 100e-12, 31: np.nan})


def test_window_step_and_ends_known_answers():
    # 50 steps a cycle at 4 GHz, and the 10 ps cap on a 1 GHz band
    assert ring.window(0.25e-9, 0.25e-9, 1)[0] == pytest.approx(5e-12)
    step, start, stop = ring.window(1e-9, 1e-9, 1)
    assert step == pytest.approx(10e-12)
    assert start == pytest.approx(ring.SETTLE + 0.5e-9)
    assert stop == pytest.approx(start + 1.5e-9 * ring.WINDOW_MARGIN)


def test_window_end_known_answer():
    # crossings of a 2 GHz sine every 0.25 ns: one cycle from 1.1 ns runs
    # from the crossing at 1.25 ns to the one at 1.75 ns
    time, signal = sine(2e9, stop=4e-9)
    assert ring.window_end(time, signal, 1.1e-9, 1) == pytest.approx(1.75e-9, abs=1e-13)
    assert ring.window_end(time, signal, 1.1e-9, 1.5) == pytest.approx(2.0e-9, abs=1e-13)


def test_window_end_short_window_fails():
    time, signal = sine(2e9, stop=1.6e-9)
    with pytest.raises(ring.ShortWindow):
        ring.window_end(time, signal, 1.1e-9, 1)


def test_settled_value_known_answer():
    time = np.arange(0.0, 60.01e-9, 50e-12)
    value = 0.35 - 0.2 * np.exp(-time / 5e-9)
    assert ring.settled_value(time, value, 60e-9) == pytest.approx(0.35, abs=1e-4)


def test_settled_value_rejects_a_moving_or_short_run():
    time = np.arange(0.0, 60.01e-9, 50e-12)
    ramp = 0.3 + 1e6 * time
    with pytest.raises(ValueError):
        ring.settled_value(time, ramp, 60e-9)
    with pytest.raises(ValueError):
        ring.settled_value(time[time < 40e-9], np.full(np.sum(time < 40e-9), 0.35),
                           60e-9)
    value = np.full_like(time, 0.35)
    value[-3] = np.nan
    with pytest.raises(ValueError):
        ring.settled_value(time, value, 60e-9)


# -----------------------------------------------------------------------------
# Band overlap
# -----------------------------------------------------------------------------
def test_overlap_known_answer():
    # 10 wide sharing 6, then 10 wide sharing 4
    low = np.array([100.0, 96.0, 90.0])
    high = np.array([110.0, 106.0, 100.0])
    assert ring.overlap_pct(low, high) == pytest.approx(40.0)


def test_overlap_divides_by_the_wider_range():
    # 10 and 5 wide sharing 5
    assert ring.overlap_pct([100.0, 100.0], [110.0, 105.0]) == pytest.approx(50.0)


def test_overlap_takes_the_worst_pair_in_either_order():
    low = np.array([100.0, 96.0, 90.0])
    high = np.array([110.0, 106.0, 100.0])
    forward = ring.overlap_pct(low, high)
    backward = ring.overlap_pct(low[::-1], high[::-1])
    assert forward == pytest.approx(40.0)
    assert backward == pytest.approx(40.0)


def test_overlap_gap_is_negative():
    low = np.array([100.0, 85.0])
    high = np.array([110.0, 95.0])
    assert ring.overlap_pct(low, high) == pytest.approx(-50.0)


def test_overlap_rejects_swapped_edges():
    with pytest.raises(ValueError):
        ring.overlap_pct(np.array([110.0, 104.0]), np.array([100.0, 96.0]))


def test_overlap_rejects_missing_input():
    with pytest.raises(ValueError):
        ring.overlap_pct(np.array([1.0]), np.array([2.0]))
    with pytest.raises(ValueError):
        ring.overlap_pct(np.array([1.0, np.nan]), np.array([2.0, 3.0]))


# -----------------------------------------------------------------------------
# Preset position and vctrl for a target
# -----------------------------------------------------------------------------
def test_preset_position_known_answer():
    position = ring.preset_position([4.0, 3.0], [4.1, 3.3], [4.4, 3.4])
    assert np.allclose(position, [0.25, 0.75])


def test_preset_position_rejects_reversed_band():
    with pytest.raises(ValueError):
        ring.preset_position([4.4], [4.1], [4.0])


def test_vctrl_for_known_answer():
    assert ring.vctrl_for(4.8, [0.2, 0.35, 0.5], [4.5, 4.7, 5.1]) == \
        pytest.approx(0.35 + 0.15 * 0.25)


def test_vctrl_for_out_of_range_and_falling_gain():
    assert ring.vctrl_for(5.2, [0.2, 0.35, 0.5], [4.5, 4.7, 5.1]) is None
    with pytest.raises(ValueError):
        ring.vctrl_for(4.8, [0.2, 0.35, 0.5], [5.1, 4.7, 4.5])


# -----------------------------------------------------------------------------
# Start-up bench helpers
# -----------------------------------------------------------------------------
NETLIST = """.subckt cell a b vss
Nmain a b vss vss nmos_lvt l=42n nfin=16
Nsmall b a vss vss nmos_lvt l=21n nfin=1
Cw_a a vss {0.15f*wire*cscale}
.ends
"""


def test_mismatch_fills_every_device_with_the_fin_scaled_sigma():
    shifts = {"Nmain": [], "Nsmall": []}
    for seed in range(400):
        for line in ring_startup.with_mismatch(NETLIST, seed).splitlines():
            if line.startswith("N"):
                shifts[line.split()[0]].append(float(line.split("delvtrand=")[1].split()[0]))
    assert np.std(shifts["Nsmall"]) == pytest.approx(0.012, rel=0.15)
    assert np.std(shifts["Nmain"]) == pytest.approx(0.003, rel=0.15)


def test_mismatch_is_repeatable_and_seeded():
    assert ring_startup.with_mismatch(NETLIST, 3) == ring_startup.with_mismatch(NETLIST, 3)
    assert ring_startup.with_mismatch(NETLIST, 3) != ring_startup.with_mismatch(NETLIST, 4)
    assert "Cw_a a vss {0.15f*wire*cscale}" in ring_startup.with_mismatch(NETLIST, 3)


def test_mismatch_rejects_a_device_without_fins():
    with pytest.raises(ValueError):
        ring_startup.with_mismatch("Nbad a b vss vss nmos_lvt l=21n\n", 0)
    with pytest.raises(ValueError):
        ring_startup.with_mismatch(
            "Ntwice a b vss vss nmos_lvt l=21n nfin=2 delvtrand=0.01\n", 0)


def test_oscillates_known_answers():
    time, signal = sine(3e9, stop=7e-9, amplitude=0.4)
    assert ring_startup.oscillates(time, signal)
    # a ring stuck at a DC level
    assert not ring_startup.oscillates(time, np.full_like(time, 0.3))
    # a small residual ripple is not an oscillation
    assert not ring_startup.oscillates(time, 0.1 * signal)
    # oscillation that died before the window
    dying = np.where(time < 3e-9, signal, 0.0)
    assert not ring_startup.oscillates(time, dying)


def test_oscillates_rejects_garbled_input():
    time, signal = sine(3e9, stop=3e-9)
    with pytest.raises(ValueError):
        ring_startup.oscillates(time, signal)
    time, signal = sine(3e9, stop=7e-9)
    signal[-5] = np.inf
    with pytest.raises(ValueError):
        ring_startup.oscillates(time, signal)


# -----------------------------------------------------------------------------
# Crossing stage duty and delay
# -----------------------------------------------------------------------------
def square(freq, high_fraction, delay=0.0, stop=5e-9, step=0.5e-12, vdd=0.7):
    """A clock with 5 ps edges, high for `high_fraction` of each period,
    its rising edge `delay` after t = 0 of each period."""
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) * freq) % 1.0
    edge = 5e-12 * freq
    level = np.clip(np.minimum(phase / edge, (high_fraction - phase) / edge + 1),
                    0.0, 1.0)
    return time, vdd * level


def test_duty_known_answers_both_ways():
    time, low_duty = square(4.8e9, 0.40)
    _, high_duty = square(4.8e9, 0.60)
    assert ring.duty_pct(time, low_duty, 0.35, 1e-9) == pytest.approx(40.0, abs=0.2)
    assert ring.duty_pct(time, high_duty, 0.35, 1e-9) == pytest.approx(60.0, abs=0.2)
    # an inverted clock reads the complement
    assert ring.duty_pct(time, 0.7 - low_duty, 0.35, 1e-9) == pytest.approx(60.0, abs=0.2)


def test_duty_rejects_short_or_garbled_input():
    time, clock = square(4.8e9, 0.5, stop=0.15e-9)
    with pytest.raises(ValueError):
        ring.duty_pct(time, clock, 0.35, 0.0)
    time, clock = square(4.8e9, 0.5)
    clock[100] = np.nan
    with pytest.raises(ValueError):
        ring.duty_pct(time, clock, 0.35, 1e-9)


def test_tap_delays_known_answer_and_edge_order():
    # ring crossing at the sine's zero, tap 12 ps later on the rise and
    # 20 ps later on the fall
    freq = 4.8e9
    time = np.arange(0.0, 5e-9, 0.5e-12)
    ring_diff = 0.4 * np.sin(2 * np.pi * freq * time)
    rise_tap = square(freq, 0.5 + (20e-12 - 12e-12) * freq, delay=12e-12 - 2.5e-12)[1]
    rise, fall = ring.tap_delays(time, ring_diff, rise_tap, 0.35, 1e-9)
    assert rise == pytest.approx(12e-12, abs=0.5e-12)
    assert fall == pytest.approx(20e-12, abs=0.5e-12)
    # a tap on the wrong phase pair is half a period out and must not pass
    # as a short delay
    inverted = 0.7 - rise_tap
    with pytest.raises(ValueError):
        ring.tap_delays(time, ring_diff, inverted, 0.35, 1e-9)


def six_tap_table(freq=4.8e9, rise=12e-12, fall=20e-12, swap=None):
    """A running ring's phase pairs 45 deg apart, each tap rising `rise`
    and falling `fall` after its own pair's crossing. swap names a tap that
    follows another pair."""
    time = np.arange(0.0, 5e-9, 0.5e-12)
    vdd = sim.supply()
    table = {"time": time, "v(vtop)": np.full_like(time, 0.5),
             "v(ph0)": 0.25 + 0.25 * np.sin(2 * np.pi * freq * time),
             "i(vsup)": np.full_like(time, -1e-3), "i(vring)": np.full_like(time, 0.6e-3)}
    diffs = {}
    for k in (0, 1, 2, 3):
        diffs[k] = 0.4 * np.sin(2 * np.pi * freq * time - k * np.pi / 4)
        diffs[k + 4] = -diffs[k]
    table["vdiff"] = diffs[0]
    for k in (1, 2, 3):
        table[f"vdiff{k}"] = diffs[k]
    for k in ring.TAPS:
        follows = swap.get(k, k) if swap else k
        delay = rise - 2.5e-12 + follows / 8 / freq
        high = 0.5 + (fall - rise) * freq
        table[f"v(tap{k})"] = square(freq, high, delay=delay, vdd=vdd)[1]
    return table


def test_measure_run_reads_each_tap_on_its_own_pair():
    found = ring.measure_run(six_tap_table(), 1e-9, 3, taps=True)
    assert ring.TAPS == (0, 1, 2, 3, 5, 7)
    for k in ring.TAPS:
        assert found[f"rise{k}"] == pytest.approx(12e-12, abs=0.5e-12)
        assert found[f"fall{k}"] == pytest.approx(20e-12, abs=0.5e-12)
        assert found[f"duty{k}"] == pytest.approx(100 * (0.5 + 8e-12 * 4.8e9), abs=0.3)
    assert "rise4" not in found and "rise6" not in found


def test_measure_run_catches_a_tap_on_another_pair():
    # tap1 on ph2 over ph6 reads 26 ps late, tap5 on ph1 over ph5 half a period out
    found = ring.measure_run(six_tap_table(swap={1: 2}), 1e-9, 3, taps=True)
    assert found["rise1"] == pytest.approx(12e-12 + 1 / 8 / 4.8e9, abs=0.5e-12)
    with pytest.raises(ValueError):
        ring.measure_run(six_tap_table(swap={5: 1}), 1e-9, 3, taps=True)
    table = six_tap_table()
    del table["vdiff3"]
    with pytest.raises(KeyError):
        ring.measure_run(table, 1e-9, 3, taps=True)


def test_tap_delays_missing_tap_fails():
    freq = 4.8e9
    time = np.arange(0.0, 5e-9, 0.5e-12)
    ring_diff = 0.4 * np.sin(2 * np.pi * freq * time)
    with pytest.raises(ValueError):
        ring.tap_delays(time, ring_diff, np.zeros_like(time), 0.35, 1e-9)
    with pytest.raises(ValueError):
        ring.tap_delays(time[:-1], ring_diff, np.zeros_like(time), 0.35, 1e-9)


# -----------------------------------------------------------------------------
# Band the search ends on
# -----------------------------------------------------------------------------
def test_band_for_picks_the_nearest_preset_of_the_bands_that_hold_it():
    low = np.array([5.0, 4.6, 4.3, 4.0])
    middle = np.array([5.3, 4.9, 4.6, 4.3])
    high = np.array([5.6, 5.2, 4.9, 4.6])
    assert ring.band_for(4.8, low, middle, high) == 1
    assert ring.band_for(4.5, low, middle, high) == 2
    # the same bands listed slow first give the same band
    assert ring.band_for(4.8, low[::-1], middle[::-1], high[::-1]) == 2


def test_band_for_out_of_range_and_garbled():
    low = np.array([5.0, 4.6])
    middle = np.array([5.3, 4.9])
    high = np.array([5.6, 5.2])
    assert ring.band_for(3.0, low, middle, high) == 1
    with pytest.raises(ValueError):
        ring.band_for(4.8, low, middle, high[:1])
    with pytest.raises(ValueError):
        ring.band_for(4.8, low, np.array([5.3, np.nan]), high)


def test_still_catches_a_ring_that_escapes_its_hold():
    time = np.arange(0.0, 7e-9, 2e-12)
    settled = 0.22 + 0.02 * (time / 7e-9)
    assert ring_startup.still(time, settled)
    escaped = settled + np.where(time > 2.6e-9,
                                 0.4 * np.sin(2 * np.pi * 5e9 * time), 0.0)
    assert not ring_startup.still(time, escaped)
    # ringing before the judged window does not count
    early = settled + np.where(time < 1.5e-9,
                               0.4 * np.sin(2 * np.pi * 5e9 * time), 0.0)
    assert ring_startup.still(time, early)


def test_still_rejects_a_short_or_garbled_run():
    time = np.arange(0.0, 1.5e-9, 2e-12)
    with pytest.raises(ValueError):
        ring_startup.still(time, np.zeros_like(time))
    time = np.arange(0.0, 7e-9, 2e-12)
    signal = np.zeros_like(time)
    signal[1200] = np.nan
    with pytest.raises(ValueError):
        ring_startup.still(time, signal)


def test_still_allows_one_settling_step_before_the_window():
    # the held state steps by 0.2 V at 2.1 ns as vtop comes up, then rests
    time = np.arange(0.0, 7e-9, 2e-12)
    held = np.where(time < 2.1e-9, -0.15, 0.06)
    assert ring_startup.still(time, held)
    assert not ring_startup.still(time, held, start=2.0e-9)


# -----------------------------------------------------------------------------
# Reruns of a band slower than its window
# -----------------------------------------------------------------------------
def test_short_window_is_its_own_error():
    time, signal = sine(1e9, stop=2e-9)
    with pytest.raises(ring.ShortWindow):
        ring.frequency(time, signal, start=1e-9, cycles=3)
    assert issubclass(ring.ShortWindow, ValueError)


def test_wider_window_reads_the_slow_period():
    # 0.82 GHz seen in a window sized for 0.9 GHz
    time, signal = sine(0.82e9, stop=2.9e-9)
    wider = ring.wider_window(time, signal, 0.06e-9, 1 / 0.9e9)
    assert wider == pytest.approx(1.25 / 0.82e9, rel=2e-3)


def test_wider_window_takes_the_larger_period_in_either_order():
    time, fast = sine(4e9, stop=2e-9)
    _, slow = sine(1e9, stop=2e-9)
    # a period under the old window keeps the old window, with margin
    assert ring.wider_window(time, fast, 0.06e-9, 1 / 2e9) == pytest.approx(1.25 / 2e9)
    assert ring.wider_window(time, slow, 0.06e-9, 1 / 2e9) == \
        pytest.approx(1.25 / 1e9, rel=2e-3)


def test_wider_window_doubles_when_too_few_crossings():
    time, signal = sine(0.3e9, stop=2e-9, phase=0.5)
    assert ring.wider_window(time, signal, 0.06e-9, 1e-9) == pytest.approx(2e-9)


def test_wider_window_fails_on_a_ring_that_stopped():
    time, signal = sine(2e9, stop=4e-9)
    stopped = np.where(time < 1.3e-9, signal, 0.3)
    with pytest.raises(ValueError):
        ring.wider_window(time, stopped, 0.06e-9, 1 / 2.2e9)
    with pytest.raises(ValueError):
        ring.wider_window(time, signal, 0.06e-9, 0.0)
    signal[7] = np.nan
    with pytest.raises(ValueError):
        ring.wider_window(time, signal, 0.06e-9, 1e-9)


class FakeRing:
    """Stands in for ngspice: writes the deck's wrdata table for a ring of
    `freq` (0 for one that does not run), up to the deck's stop time."""

    def __init__(self, freq, stops_at=None):
        self.freq = freq
        self.stops_at = stops_at
        self.runs = []

    def __call__(self, deck, workdir, name, timeout=3600):
        values = dict(re.findall(r"(?m)^\.param (\w+) = (\S+)$", deck))
        step, stop = float(values["step"]), float(values["stop"])
        outfile, *vectors = re.search(r"(?m)^wrdata (.*)$", deck).group(1).split()
        time = np.append(np.arange(0.0, stop - step / 2, step), stop)
        if self.freq:
            vdiff = 0.4 * np.sin(2 * np.pi * self.freq * time)
        else:
            vdiff = np.full_like(time, -0.3)
        if self.stops_at is not None:
            vdiff = np.where(time < self.stops_at, vdiff, 0.3)
        columns = {"vdiff": vdiff, "v(vtop)": np.full_like(time, 0.45),
                   "v(ph0)": 0.2 + vdiff / 2, "i(vsup)": np.full_like(time, -1e-3),
                   "i(vring)": np.full_like(time, 0.9e-3)}
        rows = [" time " + " ".join(vectors)]
        rows += [" ".join(f"{x:.12e}" for x in [t] + [columns[v][k] for v in vectors])
                 for k, t in enumerate(time)]
        Path(workdir, outfile).write_text("\n".join(rows) + "\n")
        self.runs.append((name, stop))
        return "jacamar_done", 0.5


def slow_band_run(monkeypatch, tmp_path, fake):
    monkeypatch.setattr(ring.sim, "run", fake)
    # the slowest calibration run: step of 3.4 GHz, window of 0.9 GHz
    return ring.band_run(None, tmp_path, "cal_low63", 63, 0.2, 0.42,
                         1 / 3.4e9, 1 / 0.9e9)


def test_band_run_reruns_a_slow_band_and_reads_it(monkeypatch, tmp_path):
    fake = FakeRing(0.82e9)
    found, cpu = slow_band_run(monkeypatch, tmp_path, fake)
    assert [name for name, _ in fake.runs] == ["cal_low63", "cal_low63_rerun1"]
    assert fake.runs[1][1] > fake.runs[0][1]
    assert found["freq"] == pytest.approx(0.82e9, rel=1e-3)
    assert cpu == pytest.approx(1.0)


def test_band_run_runs_once_where_the_window_holds(monkeypatch, tmp_path):
    fake = FakeRing(0.95e9)
    found, _ = slow_band_run(monkeypatch, tmp_path, fake)
    assert [name for name, _ in fake.runs] == ["cal_low63"]
    assert found["freq"] == pytest.approx(0.95e9, rel=1e-3)


def test_band_run_fails_on_a_ring_that_does_not_run(monkeypatch, tmp_path):
    fake = FakeRing(0.0)
    with pytest.raises(sim.SimError):
        slow_band_run(monkeypatch, tmp_path, fake)
    assert len(fake.runs) == ring.RERUNS + 1


def test_band_run_fails_on_a_ring_that_stops(monkeypatch, tmp_path):
    fake = FakeRing(1.0e9, stops_at=1.7e-9)
    with pytest.raises(sim.SimError):
        slow_band_run(monkeypatch, tmp_path, fake)
    assert len(fake.runs) == 1


# -----------------------------------------------------------------------------
# Drift, early window ends and a whole vctrl end
# -----------------------------------------------------------------------------
def test_drift_only_where_asked(monkeypatch, tmp_path):
    monkeypatch.setattr(ring.sim, "run", FakeRing(0.95e9))
    plain, _ = ring.band_run(None, tmp_path, "plain", 63, 0.2, 0.42, 1 / 0.95e9, 1 / 0.95e9)
    judged, _ = ring.band_run(None, tmp_path, "judged", 63, 0.2, 0.42, 1 / 0.95e9,
                              1 / 0.95e9, drift=True)
    assert plain["drift"] is None
    assert abs(judged["drift"]) < 1e-3
    assert judged["freq"] == pytest.approx(0.95e9, rel=1e-3)


def test_early_end_that_holds_the_window_runs_once(monkeypatch, tmp_path):
    fake = FakeRing(2e9)
    monkeypatch.setattr(ring.sim, "run", fake)
    _, _, stop = ring.window(0.5e-9, 0.5e-9, 1)
    # from 0.31 ns the window runs from the crossing at 0.5 ns to 1.0 ns
    found, _ = ring.band_run(None, tmp_path, "low10", 10, 0.2, 0.42, 0.5e-9, 0.5e-9,
                             end=1.05e-9)
    assert [name for name, _ in fake.runs] == ["low10"]
    assert fake.runs[0][1] == pytest.approx(1.05e-9, rel=1e-3) and 1.05e-9 < stop
    assert found["end"] == pytest.approx(1.0e-9, abs=1e-12)


def test_early_end_too_soon_reruns_to_the_window_end(monkeypatch, tmp_path):
    fake = FakeRing(2e9)
    monkeypatch.setattr(ring.sim, "run", fake)
    _, _, stop = ring.window(0.5e-9, 0.5e-9, 1)
    found, _ = ring.band_run(None, tmp_path, "low10", 10, 0.2, 0.42, 0.5e-9, 0.5e-9,
                             end=0.6e-9)
    assert [name for name, _ in fake.runs] == ["low10", "low10_rerun1"]
    assert fake.runs[1][1] == pytest.approx(stop, rel=1e-3)
    assert found["freq"] == pytest.approx(2e9, rel=1e-3)


class BankRing(FakeRing):
    """A ring whose period rises with the band code, convex, and 20 % with
    the low vctrl end."""

    def __call__(self, deck, workdir, name, timeout=3600):
        values = dict(re.findall(r"(?m)^\.param (\w+) = (\S+)$", deck))
        code = sum(int(values[f"band{b}"]) << b for b in range(6))
        slow = 1.2 if float(values["vctrl"]) < 0.3 else 1.0
        self.freq = 1 / (100e-12 * slow * (1 + 0.04 * code + 0.0004 * code ** 2))
        return super().__call__(deck, workdir, name, timeout)


def test_measure_end_reads_every_band_once(monkeypatch, tmp_path):
    fake = BankRing(0.0)
    monkeypatch.setattr(ring.sim, "run", fake)
    results, cpu = ring.measure_end(None, tmp_path, "low", 0.2, range(64))
    names = [name for name, _ in fake.runs]
    assert names[:4] == ["cal_low00", "low00", "cal_low63", "low63"]
    # two calibration runs, one run a band and no rerun
    assert len(names) == 66 and not any("rerun" in n for n in names)
    for code in (0, 5, 32, 63):
        law = 1 / (120e-12 * (1 + 0.04 * code + 0.0004 * code ** 2))
        assert results[code]["freq"] == pytest.approx(law, rel=2e-3)
    assert results[0]["drift"] is not None and results[31]["drift"] is None
    assert cpu == pytest.approx(0.5 * 66)


def test_measure_end_keeps_the_calibrated_vtop_guess(monkeypatch, tmp_path):
    monkeypatch.setattr(ring.sim, "run", BankRing(0.0))
    results, _ = ring.measure_end(None, tmp_path, "high", 0.5, [0, 17, 63])
    assert sorted(results) == [0, 17, 63]
    # the fake's vtop is 0.45 V, which the calibration run hands on
    assert [r["guess"] for r in results.values()] == pytest.approx([0.45] * 3)


# -----------------------------------------------------------------------------
# Operating point of the held ring
# -----------------------------------------------------------------------------
RAW = Path(__file__).resolve().parent / "cases" / "ring_operating_point_raw.txt"


def test_first_point_known_answer():
    point = ring.read_first_point(RAW)
    # device-internal nodes and branch currents are left out
    assert point == {"vtop": pytest.approx(0.42), "xbias.vbr": pytest.approx(0.271)}


@pytest.mark.parametrize("damage", [
    ("\t2.710000000000000e-01\n", "\tnan\n"),
    ("Values:\n", "Value:\n"),
    ("No. Variables: 5", "No. Variables: 6"),
    ("\t3\tv(xbias.vbr)\tvoltage\n", "\tv(xbias.vbr)\tvoltage\n"),
])
def test_first_point_garbled_fails(tmp_path, damage):
    broken = tmp_path / "broken.raw"
    broken.write_text(RAW.read_text().replace(*damage, 1))
    with pytest.raises(sim.SimError):
        ring.read_first_point(broken)
    with pytest.raises(sim.SimError):
        ring.read_first_point(tmp_path / "missing.raw")


def test_start_point_lines_known_answer():
    text = ring.start_point_lines({"vtop": 0.42, "xbias.vbr": 0.271, "ph4": 0.42},
                                  per_line=2)
    assert text == (".nodeset v(vtop)=0.42 v(xbias.vbr)=0.271\n+ v(ph4)=0.42\n"
                    ".options noopiter=0\n")
    with pytest.raises(ValueError):
        ring.start_point_lines({})
