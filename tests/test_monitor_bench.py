# =============================================================================
# test_monitor_bench.py    known answers for the monitor bench measurements
# =============================================================================
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

import measure
import monitor_bench as mb
import sim

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
PERIOD = mb.PERIOD


def ideal_comparator(average, trip0=0.0, trip1=0.0):
    taps = np.array([mb.tap_voltage(k, VDD) for k in range(64)])
    return mb.comparator_model(average, taps, [0.3, 0.4], [[trip0, trip0], [trip1, trip1]])


# -----------------------------------------------------------------------------
# SAR readout
# -----------------------------------------------------------------------------
def test_sar_follows_rtl_order():
    seen = []

    def decide(code, swap):
        seen.append((code, swap))
        return 1
    result, codes, trials = mb.sar_convert(decide)
    assert codes == (63, 63) and result == 126
    assert trials == seen
    assert seen[:6] == [(32, 0), (48, 0), (56, 0), (60, 0), (62, 0), (63, 0)]
    assert seen[6] == (32, 1)


def test_sar_reads_known_skews_both_signs():
    for skew in (12.3, -17.6, 4.0):
        average = VDD * (90 + skew) / 180
        result, _, _ = mb.sar_convert(ideal_comparator(average))
        assert mb.reading_deg(result) == pytest.approx(skew, abs=0.52)
    # a factor of 2 or a swapped sign would miss by 12 deg or more
    result, _, _ = mb.sar_convert(ideal_comparator(VDD * (90 + 12.3) / 180))
    assert mb.reading_deg(result) > 11


def test_sar_cancels_offset_read_both_ways():
    skew = 8.0
    average = VDD * (90 + skew) / 180
    # 6 mV of input offset: the trip moves one way with swap low, the other
    # way with swap high
    result, codes, _ = mb.sar_convert(ideal_comparator(average, 6e-3, -6e-3))
    plain, plain_codes, _ = mb.sar_convert(ideal_comparator(average))
    assert codes[0] < plain_codes[0] < codes[1]
    assert codes[1] - codes[0] == pytest.approx(2 * 6e-3 / (mb.STEP * VDD), abs=1)
    assert mb.reading_deg(result) == pytest.approx(skew, abs=0.52)
    # one pass alone is off by the offset, about 1.5 deg
    assert abs((codes[0] + 0.5 - mb.MID) * mb.STEP * 180 - skew) > 1.0


def test_sar_rejects_bad_decision_and_result():
    with pytest.raises(mb.BenchError):
        mb.sar_convert(lambda code, swap: 0.5)
    with pytest.raises(mb.BenchError):
        mb.reading_deg(127)


def test_sar_outcomes_without_a_band_is_the_sar():
    for skew in (12.3, -17.6):
        average = VDD * (90 + skew) / 180
        model = ideal_comparator(average, 2e-3, -1e-3)
        taps = np.array([mb.tap_voltage(k, VDD) for k in range(64)])
        band = mb.comparator_band(average, taps, [0.3, 0.4], [[2e-3] * 2, [-1e-3] * 2], 0.0)
        assert mb.sar_outcomes(band) == [mb.sar_convert(model)]


def test_sar_outcomes_branch_within_the_band():
    taps = np.array([mb.tap_voltage(k, VDD) for k in range(64)])
    trips = [[0.0, 0.0], [0.0, 0.0]]
    step = mb.STEP * VDD
    # 0.05 step above tap 40: a 0.1-step band decides code 40 both ways in
    # each pass, so each pass keeps 40 or 39
    average = taps[40] + 0.05 * step
    outcomes = mb.sar_outcomes(mb.comparator_band(average, taps, [0.3, 0.4], trips, 0.1 * step))
    assert [codes for _, codes, _ in outcomes] == [(39, 39), (39, 40), (40, 39), (40, 40)]
    assert [result for result, _, _ in outcomes] == [78, 79, 79, 80]
    # the code-40 trial comes at a different place after each branch
    assert all(len(trials) == 2 * mb.BITS for _, _, trials in outcomes)
    # a band that holds no flip point gives the one readout
    far = mb.sar_outcomes(mb.comparator_band(taps[40] + 0.5 * step, taps, [0.3, 0.4], trips,
                                             0.1 * step))
    assert [codes for _, codes, _ in far] == [(40, 40)]
    with pytest.raises(mb.BenchError):
        mb.sar_outcomes(lambda code, swap: set())
    with pytest.raises(mb.BenchError):
        mb.sar_outcomes(lambda code, swap: {0.5})
    with pytest.raises(mb.BenchError):
        mb.comparator_band(average, taps, [0.3, 0.4], trips, -1e-3)
    with pytest.raises(mb.BenchError):
        mb.comparator_band(average, taps, [0.3, 0.4], trips, np.nan)


def test_worst_reading_both_orders():
    low, high = (60, (30, 30), []), (64, (32, 32), [])
    for outcomes in ([low, high], [high, low]):
        # results 60 and 64 read -1.01 and +1.01 deg
        reading, error, clipped = mb.worst_reading(outcomes, -0.3)
        assert reading == pytest.approx(1.0125)
        assert error == pytest.approx(1.3125)
        assert not clipped
        reading, error, _ = mb.worst_reading(outcomes, 0.3)
        assert reading == pytest.approx(-1.0125)
        assert error == pytest.approx(-1.3125)
    # one clipped outcome clips the case
    assert mb.worst_reading([low, (63, (0, 63), [])], 0.0)[2]
    with pytest.raises(mb.BenchError):
        mb.worst_reading([], 0.0)


def test_reading_scale():
    # the midpoint of taps 31 and 32 reads 0, each half step is 0.506 deg
    assert mb.reading_deg(62) == pytest.approx(0.0)
    assert mb.reading_deg(63) - mb.reading_deg(62) == pytest.approx(0.50625)


def test_trip_interpolation():
    assert mb.trip_at([0.3, 0.4], [1e-3, 3e-3], 0.35) == pytest.approx(2e-3)
    assert mb.trip_at([0.3, 0.4], [1e-3, 3e-3], 0.45) == pytest.approx(4e-3)
    with pytest.raises(mb.BenchError):
        mb.trip_at([0.4, 0.3], [1e-3, 3e-3], 0.35)
    with pytest.raises(mb.BenchError):
        mb.trip_at([0.3, 0.4], [1e-3, np.nan], 0.35)


def test_consistent_shift():
    taps = np.array([mb.tap_voltage(k, VDD) for k in range(64)])
    trips = [[0.0, 0.0], [0.0, 0.0]]
    common = [0.3, 0.4]
    average = taps[40] + 0.5e-3
    _, _, trials = mb.sar_convert(mb.comparator_model(average, taps, common, trips))
    decisions = [int(average > taps[c]) for c, _ in trials]
    assert mb.consistent_shift(average, taps, common, trips, trials, decisions) == 0.0
    # the same decisions judged from an average 2 mV lower or 4 mV higher
    low = mb.consistent_shift(average - 2e-3, taps, common, trips, trials, decisions)
    assert low == pytest.approx(1.5e-3)
    high = mb.consistent_shift(average + 4e-3, taps, common, trips, trials, decisions)
    assert high == pytest.approx(4e-3 - (taps[41] - average))
    # contradictory decisions fit no level
    bad = [(40, 0), (32, 1)]
    assert mb.consistent_shift(average, taps, common, trips, bad, [1, 0]) == np.inf
    with pytest.raises(mb.BenchError):
        mb.consistent_shift(average, taps, common, trips, trials, decisions[:-1])


def test_consistent_level():
    taps = np.array([mb.tap_voltage(k, VDD) for k in range(64)])
    trips = [[0.0, 0.0], [0.0, 0.0]]
    common = [0.3, 0.4]
    trials = [(32, 0), (16, 0), (8, 0), (12, 0)]
    # avg above tap 8 and 12, below 16 and 32
    decisions = [0, 0, 1, 1]
    inside = taps[14]
    assert mb.consistent_level(inside, taps, common, trips, trials, decisions) == inside
    below = mb.consistent_level(taps[12] - 2e-3, taps, common, trips, trials, decisions)
    assert below == pytest.approx(taps[12] + mb.NUDGE)
    above = mb.consistent_level(taps[16] + 2e-3, taps, common, trips, trials, decisions)
    assert above == pytest.approx(taps[16] - mb.NUDGE)
    # a range narrower than twice the margin gives its middle
    narrow = mb.consistent_level(0.0, taps, common, trips, trials, decisions, margin=10e-3)
    assert narrow == pytest.approx((taps[12] + taps[16]) / 2)
    assert mb.consistent_level(inside, taps, common, trips, [(40, 0), (32, 1)], [1, 0]) is None


def replay(monkeypatch, true_level, average, trips=(0.0, 0.0), high=()):
    """whole_run() against a chain whose comparator sees true_level and
    decides high at the codes in high, with the transient replaced by out at
    each sample time."""
    taps = np.array([mb.tap_voltage(k, VDD) for k in range(64)])
    model = (taps, [0.3, 0.4], [[trips[0]] * 2, [trips[1]] * 2])
    level = mb.comparator_model(true_level, *model)

    def truth(code, swap):
        return 1 if code in high else level(code, swap)
    seen = {}
    waveforms = mb.control_waveforms

    def capture(trials, vdd, waits, start):
        bodies, rises, samples, stop = waveforms(trials, vdd, waits, start)
        seen.update(trials=trials, samples=samples)
        return bodies, rises, samples, stop

    def chain(folder, name, deck, values, cells, vectors, stop):
        time = np.concatenate([[0.0], np.ravel([(t - 1e-12, t + 1e-12) for t in seen["samples"]]),
                               [stop]])
        bits = [truth(code, swap) for code, swap in seen["trials"]]
        out = np.concatenate([[0.0], np.repeat(bits, 2) * VDD, [0.0]])
        return {"time": time, "v(cmp_out)": out}

    monkeypatch.setattr(mb, "control_waveforms", capture)
    monkeypatch.setattr(mb, "held_transient", chain)
    monkeypatch.setattr(mb, "seed_cells", lambda work, seed: "")
    return mb.whole_run("unused", -20.0, average, model, VDD)


def test_replay_keeps_the_level_that_fits(monkeypatch):
    taps = np.array([mb.tap_voltage(k, VDD) for k in range(64)])
    # the model reads just below tap 12, the chain just above: one repeat
    # puts both passes right
    result, trials, got, runs, _, _ = replay(monkeypatch, taps[12] + 0.1e-3, taps[12] - 0.2e-3)
    assert runs == 2
    assert result == 24 and got == [0, 0, 1, 1, 0, 0] * 2
    # the chain on the model's level needs no repeat, in either direction
    for level in (taps[12] - 0.2e-3, taps[20] + 0.3e-3):
        assert replay(monkeypatch, level, level)[3] == 1
    # a chain that decides code 12 high in both passes, as a string still
    # settling from code 8 does, against trips 0.25 mV apart: the swapped
    # pass takes the first pass's decision rather than the fitted level's
    result, trials, got, runs, _, _ = replay(monkeypatch, taps[12] - 0.6e-3, taps[12] - 0.6e-3,
                                             trips=(-0.25e-3, 0.0), high=(12,))
    assert runs == 2
    assert got == [0, 0, 1, 1, 0, 0] * 2


def test_settle_trials_step_both_halves():
    taps = np.array([mb.tap_voltage(k, VDD) for k in range(64)])
    trials = mb.settle_trials(taps, VDD)
    assert len(trials) == 2 * mb.BITS
    assert [swap for _, swap in trials] == [0] * mb.BITS + [1] * mb.BITS
    # down 16 steps in the first pass, up 16 in the second, in either order
    assert trials[:2] == [(32, 0), (16, 0)] and trials[6:8] == [(32, 1), (48, 1)]
    swapped = mb.settle_trials(taps, VDD, (20.0, -20.0))
    assert swapped[:2] == [(32, 0), (48, 0)] and swapped[6:8] == [(32, 1), (16, 1)]


def test_settle_case_reads_each_clock(monkeypatch):
    # a single-pole string behind the deck, read on the whole run's waveforms
    taps = np.array([mb.tap_voltage(k, VDD) for k in range(64)])
    timing = mb.readout_timing(READOUT)
    tau = 2.7e-9
    seen = {}
    waveforms = mb.control_waveforms

    def capture(trials, vdd, waits, start):
        result = waveforms(trials, vdd, waits, start)
        seen.update(trials=trials, waits=waits, clocks=result[1])
        return result

    def chain(folder, name, make, vectors, stop):
        gap = mb.CLOCK_HIGH + mb.DECIDE + mb.RELEASE
        starts = [mb.LEAD] + [c + gap for c in seen["clocks"][:-1]]
        changes = [(0.0, timing["start"])] + [(at, code) for at, (code, _)
                                              in zip(starts, seen["trials"])]
        time, wave = exponential_hold(changes, taps, tau, stop + 1e-9)
        return {"time": time, "v(xcmp.gn)": wave, "v(xcmp.gp)": wave}

    monkeypatch.setattr(mb, "control_waveforms", capture)
    monkeypatch.setattr(mb, "transient", chain)
    monkeypatch.setattr(mb, "seed_cells", lambda work, seed: "")
    rows = mb.settle_case("unused", taps, VDD, timing)
    assert seen["waits"] == pytest.approx((mb.FIRST_WAIT, 15e-9, 25e-9))
    assert [row[:3] for row in rows[:3]] == [(32, 32, "first"), (32, 16, "pass"),
                                            (16, 8, "pass")]
    assert rows[6][2] == "swap" and rows[6][1] == 32 and rows[7][1] == 48
    # 16 steps down leave +16 exp(-15 ns / tau), 16 up the same below, and
    # the unchanged first code none
    assert rows[0][3] == pytest.approx(0.0, abs=1e-9)
    assert rows[1][3] == pytest.approx(16 * np.exp(-15e-9 / tau), rel=0.02)
    assert rows[7][3] == pytest.approx(-16 * np.exp(-15e-9 / tau), rel=0.02)


def test_whole_waits():
    timing = mb.readout_timing(READOUT)
    assert mb.whole_waits(timing) == pytest.approx((mb.FIRST_WAIT, 15e-9, 25e-9))
    # a start from code 0 changes the code at the end of the 64 cycles, so
    # the first trial waits the readout's wait
    zero = mb.readout_timing(READOUT.replace("START_CODE    = 32", "START_CODE    = 0"))
    assert mb.whole_waits(zero) == pytest.approx((15e-9, 15e-9, 25e-9))


# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------
def square(t, delay, duty=0.5, edge=10e-12):
    """Clock with linear edges whose vdd/2 crossings sit at delay + k period
    (rising) and delay + duty period + k period (falling)."""
    phase = np.mod(t - delay + edge, PERIOD) - edge
    wave = np.clip(phase / edge + 0.5, 0, 1) - np.clip((phase - duty * PERIOD) / edge + 0.5, 0, 1)
    return VDD * wave


def test_direct_skew_sign_and_size():
    t = np.arange(0, 6 * PERIOD, 0.2e-12)
    start, stop = PERIOD, 4 * PERIOD
    for skew in (20.0, -20.0, 7.5):
        q = square(t, 30e-12 + (90 + skew) / 360 * PERIOD)
        i = square(t, 30e-12)
        assert mb.direct_skew(t, i, q, VDD, start, stop) == pytest.approx(skew, abs=0.05)
    # I and Q swapped: Q leads I by 250 deg, far from the 20 deg set
    i = square(t, 30e-12)
    q = square(t, 30e-12 + 110 / 360 * PERIOD)
    assert mb.direct_skew(t, q, i, VDD, start, stop) == pytest.approx(160.0, abs=0.05)


def test_direct_skew_averages_both_edges():
    t = np.arange(0, 6 * PERIOD, 0.2e-12)
    i = square(t, 30e-12)
    # Q 10 deg late on its rise and 10 deg early on its fall: no net skew
    q = square(t, 30e-12 + 100 / 360 * PERIOD, duty=0.5 - 20 / 360)
    assert mb.direct_skew(t, i, q, VDD, PERIOD, 4 * PERIOD) == pytest.approx(0.0, abs=0.05)


def test_direct_skew_missing_edge_fails():
    t = np.arange(0, 6 * PERIOD, 0.2e-12)
    with pytest.raises(mb.BenchError):
        mb.direct_skew(t, square(t, 30e-12), np.zeros_like(t), VDD, PERIOD, 4 * PERIOD)
    with pytest.raises((mb.BenchError, ValueError)):
        mb.direct_skew(t, square(t, 30e-12), np.full_like(t, np.nan), VDD, PERIOD, 4 * PERIOD)


def test_window_mean_of_pulse_train():
    t = np.arange(0, 4 * PERIOD, 0.1e-12)
    wave = square(t, 0.0, duty=110 / 180 / 2)
    mean = mb.window_mean(t, wave, PERIOD, 3 * PERIOD)
    assert mean == pytest.approx(VDD * 110 / 360, rel=2e-3)
    with pytest.raises(mb.BenchError):
        mb.window_mean(t, wave, PERIOD, 5 * PERIOD)
    with pytest.raises(mb.BenchError):
        mb.window_mean(t[:1], wave[:1], 0, 1e-12)


def test_settled_average_sign():
    # current leaving avg pulls it below the XOR mean
    assert mb.settled_average(0.40, 2e-9, 50e3) == pytest.approx(0.40 - 1e-4)
    assert mb.settled_average(0.40, -2e-9, 50e3) == pytest.approx(0.40 + 1e-4)


def test_bisect():
    assert mb.bisect(-8e-3, 8e-3, 1, 0.0) == (-8e-3, 0.0)
    assert mb.bisect(-8e-3, 8e-3, 0, 0.0) == (0.0, 8e-3)
    with pytest.raises(mb.BenchError):
        mb.bisect(-8e-3, 8e-3, 1, 9e-3)


def search_trips(monkeypatch, trips, guesses=None, vdd=VDD):
    """trip_points() against comparators that flip at known inp - inn.
    Returns the trips found and the levels run for each case."""
    runs = {}

    def decision(work, seed, swap, common, delta, vdd, label):
        case = (seed, swap, round(common / VDD, 6))
        runs.setdefault(case, []).append(delta)
        return int(delta > trips[case])
    monkeypatch.setattr(mb, "decision", decision)
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = mb.trip_points("unused", list(trips), vdd, pool, guesses)
    return found, runs


def halvings(width):
    return int(np.ceil(np.log2(width / mb.RESOLUTION)))


def test_trip_points_known_answers(monkeypatch):
    trips = {(1, 0, 0.39): 3.1e-3, (1, 0, 0.61): -5.7e-3, (2, 0, 0.39): 21.2e-3}
    found, runs = search_trips(monkeypatch, trips)
    for case, trip in trips.items():
        assert found[case] == pytest.approx(trip, abs=mb.RESOLUTION / 2)
        # a flip inside the bracket needs no end run
        assert len(runs[case]) == halvings(2 * mb.BRACKET)
        assert abs(runs[case][0]) < 1e-12


def test_trip_points_beyond_the_bracket_both_sides(monkeypatch):
    beyond = mb.BRACKET + 5.2e-3
    inside = mb.BRACKET - 0.4e-3
    trips = {(1, 0, 0.39): beyond, (1, 0, 0.61): -beyond, (2, 1, 0.39): inside}
    found, runs = search_trips(monkeypatch, trips)
    for case, trip in trips.items():
        assert found[case] == pytest.approx(trip, abs=mb.RESOLUTION / 2)
        assert len(set(runs[case])) == len(runs[case])
    # the end that no decision confirmed is run, and holds
    assert any(abs(level - mb.BRACKET) < 1e-12 for level in runs[(2, 1, 0.39)])
    assert len(runs[(2, 1, 0.39)]) == halvings(2 * mb.BRACKET) + 1


def test_trip_points_about_a_guess(monkeypatch):
    trips = {(1, 1, 0.39): -6.4e-3, (1, 1, 0.61): 2.9e-3}
    guesses = {(1, 1, 0.39): -6.0e-3, (1, 1, 0.61): 5.5e-3}
    found, runs = search_trips(monkeypatch, trips, guesses)
    for case, trip in trips.items():
        assert found[case] == pytest.approx(trip, abs=mb.RESOLUTION / 2)
    assert len(runs[(1, 1, 0.39)]) == halvings(2 * mb.GUESSED)
    assert abs(runs[(1, 1, 0.39)][0] + 6.0e-3) < 1e-12


def test_trip_points_without_a_flip_fail(monkeypatch):
    with pytest.raises(mb.BenchError):
        search_trips(monkeypatch, {(1, 0, 0.39): 5.0})
    with pytest.raises(mb.BenchError):
        search_trips(monkeypatch, {(1, 0, 0.61): -5.0})


def test_whole_plan():
    # the bench runs the worst seed at ss alone, make bist the circuit
    # without mismatch at both skews at every corner
    assert mb.whole_plan("ss") == ("worst",)
    assert mb.whole_plan("tt") == ()
    assert mb.whole_plan("ff") == ()
    for corner in ("tt", "ss", "ff"):
        assert set(mb.whole_plan(corner, rest=True)) == {20.0, -20.0}
    assert mb.whole_plan("tt", corners=("tt",)) == ("worst",)
    assert mb.whole_plan("ss", corners=()) == ()


def test_decisions_at():
    t = np.linspace(0, 1e-9, 101)
    out = np.where(t < 0.5e-9, 0.0, VDD)
    assert mb.decisions_at(t, out, [0.2e-9, 0.8e-9], VDD) == [0, 1]
    with pytest.raises(mb.BenchError):
        mb.decisions_at(t, np.full_like(t, VDD / 2), [0.2e-9], VDD)
    with pytest.raises(mb.BenchError):
        mb.decisions_at(t, out, [2e-9], VDD)


def test_worst_error_both_orders():
    assert mb.worst_error({"a": 0.4, "b": -1.7}) == (1.7, "b")
    assert mb.worst_error({"b": -1.7, "a": 0.4}) == (1.7, "b")
    assert mb.worst_error({"a": 2.1, "b": -1.7}) == (2.1, "a")
    with pytest.raises(mb.BenchError):
        mb.worst_error({})
    with pytest.raises(mb.BenchError):
        mb.worst_error({"a": np.nan})


def test_skew_span():
    results = {10.0: (10.0, True), 20.0: (19.9, True), 30.0: (29.9, False),
               -10.0: (10.0, True), -20.0: (20.1, True), -30.0: (30.0, True)}
    assert mb.skew_span(results) == pytest.approx(19.9)
    # the other sign smaller, in the other order of keys
    flipped = {-k: v for k, v in reversed(list(results.items()))}
    assert mb.skew_span(flipped) == pytest.approx(19.9)
    # a skew that fails stops its side even if a larger one reads
    gap = {**results, -20.0: (20.1, False)}
    assert mb.skew_span(gap) == pytest.approx(10.0)
    with pytest.raises(mb.BenchError):
        mb.skew_span({10.0: (10.0, True)})


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def test_set_params_and_sources():
    deck = "title\n.param skew=0 avg0=0.35\nvclk clk_src 0 0\n.tran 1p 1n 0 4p\n.end\n"
    text = mb.set_params(deck, {"skew": -20.0, "avg0": 0.3})
    assert ".param skew=-20 avg0=0.3" in text
    with pytest.raises(mb.BenchError):
        mb.set_params(deck, {"delay": 1.0})
    text = mb.set_sources(deck, {"vclk": "PWL(0 0 1n 0.7)"})
    assert "vclk clk_src 0 PWL(0 0 1n 0.7)" in text
    with pytest.raises(mb.BenchError):
        mb.set_sources(deck, {"vcode0": "0"})
    assert ".tran 1p 3.000000e-08" in mb.set_stop(deck, 30e-9)
    with pytest.raises(mb.BenchError):
        mb.set_stop("title\n.end\n", 1e-9)


def pwl_points(body):
    values = [float(x) for x in body[4:-1].split()]
    return list(zip(values[0::2], values[1::2]))


def rises(body, level=VDD / 2):
    points = pwl_points(body)
    return [t1 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 < level <= v1]


def test_control_waveforms():
    trials = [(32, 0), (48, 0), (32, 1)]
    waits = (4e-9, 15e-9, 25e-9)
    bodies, clocks, samples, stop = mb.control_waveforms(trials, VDD, waits)
    after = mb.CLOCK_HIGH + mb.DECIDE
    # the first trial waits its own time, the first swapped trial the longer
    starts = [mb.LEAD]
    for wait in waits[:2]:
        starts.append(starts[-1] + wait + mb.CLOCK_HIGH + mb.DECIDE + mb.RELEASE)
    assert clocks == pytest.approx([start + wait for start, wait in zip(starts, waits)])
    assert samples == pytest.approx([start + wait + after for start, wait in zip(starts, waits)])
    assert stop == pytest.approx(starts[2] + 25e-9 + after + mb.RELEASE)
    assert rises(bodies["vclk"]) == pytest.approx([c + mb.CONTROL_EDGE for c in clocks])
    # code bit 5 high from the first slot, bit 4 only in the second, swap
    # from the third
    assert bodies["vcode5"].startswith("PWL(0.000000e+00 0 ")
    assert rises(bodies["vcode5"]) == pytest.approx([starts[0] + mb.CONTROL_EDGE])
    assert rises(bodies["vcode4"]) == pytest.approx([starts[1] + mb.CONTROL_EDGE])
    assert pwl_points(bodies["vcode4"])[-1][1] == 0
    assert rises(bodies["vswap"]) == pytest.approx([starts[2] + mb.CONTROL_EDGE])
    with pytest.raises(mb.BenchError):
        mb.control_waveforms(trials, VDD, waits[:2])


def test_control_waveforms_start_code_and_timing():
    trials = [(32, 0), (16, 0)]
    # the string holds code 32 from the start, so no bit moves before 16
    bodies, clocks, _, stop = mb.control_waveforms(trials, VDD, (15e-9, 15e-9, 25e-9), 32,
                                                   high=5e-9, after=5e-9, lead=1e-9)
    assert bodies["vcode5"].startswith(f"PWL(0.000000e+00 {VDD:g} ")
    assert rises(bodies["vcode5"]) == []
    assert rises(bodies["vcode4"]) == pytest.approx([26e-9 + mb.CONTROL_EDGE])
    assert pwl_points(bodies["vcode5"])[-1][1] == 0
    assert clocks == pytest.approx([16e-9, 41e-9])
    assert stop == pytest.approx(1e-9 + 2 * 25e-9)
    # clock high 5 ns from each rise
    points = pwl_points(bodies["vclk"])
    highs = [t1 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 > VDD / 2 >= v1]
    assert highs == pytest.approx([c + 5e-9 + mb.CONTROL_EDGE for c in clocks])


def test_control_waveforms_waits_in_both_orders():
    trials = [(32, 0), (16, 0), (32, 1), (16, 1)]
    _, _, short_first, _ = mb.control_waveforms(trials, VDD, (5e-9, 5e-9, 12.5e-9))
    _, _, long_first, _ = mb.control_waveforms(trials, VDD, (12.5e-9, 12.5e-9, 5e-9))
    gaps = np.diff([mb.LEAD] + short_first)
    assert gaps[2] - gaps[1] == pytest.approx(7.5e-9)
    gaps = np.diff([mb.LEAD] + long_first)
    assert gaps[2] - gaps[1] == pytest.approx(-7.5e-9)


# -----------------------------------------------------------------------------
# Readout timing
# -----------------------------------------------------------------------------
READOUT = """
    localparam int SETTLE_CYCLES = 64;
    localparam int START_CODE    = 32;
    localparam int SWAP_CYCLES   = 4;
    localparam int CLOCK_ON  = 5;
    localparam int CLOCK_OFF = 7;
    localparam int SAMPLE    = 9;
"""


def test_readout_timing_known_answers():
    timing = mb.readout_timing(READOUT)
    assert timing == {"first": 70, "wait": 6, "swap": 10, "high": 2, "bit": 10, "start": 32}
    shorter = mb.readout_timing(READOUT.replace("CLOCK_ON  = 5", "CLOCK_ON  = 2"))
    assert (shorter["wait"], shorter["swap"], shorter["high"]) == (3, 7, 5)
    swap = mb.readout_timing(READOUT.replace("SWAP_CYCLES   = 4", "SWAP_CYCLES   = 1"))
    assert (swap["wait"], swap["swap"]) == (6, 7)
    # a start from code 0 changes the code to 32 at the end of the wait
    zero = mb.readout_timing(READOUT.replace("START_CODE    = 32", "START_CODE    = 0"))
    assert zero["first"] == 6 and zero["start"] == 0


def test_readout_timing_bad_text_fails():
    for text in (READOUT.replace("CLOCK_ON", "CLOCK_UP"),
                 READOUT + "    localparam int CLOCK_ON = 3;\n",
                 READOUT.replace("CLOCK_OFF = 7", "CLOCK_OFF = 4"),
                 READOUT.replace("START_CODE    = 32", "START_CODE    = 64"),
                 READOUT.replace("START_CODE    = 32;", "START_CODE    = 3 2;"),
                 ""):
        with pytest.raises(mb.BenchError):
            mb.readout_timing(text)
    with pytest.raises(mb.BenchError):
        mb.rtl_waits(CASES / "missing_readout.sv")


def test_waits_are_those_of_the_rtl(tmp_path):
    # the readout RTL in Icarus, every trial's wait from its code change
    binary = tmp_path / "readout"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                            str(CASES / "monitor_readout_tb.sv"), str(mb.RTL)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    found = re.findall(r"trial (\d+) swap (\d) wait (\d+)", run.stdout)
    assert len(found) == 2 * mb.BITS
    first, wait, swap_wait = mb.rtl_waits()
    for trial, swap, seen in found:
        expected = {0: first, mb.BITS: swap_wait}.get(int(trial), wait)
        assert int(seen) * 1e-12 == pytest.approx(expected)
        assert int(swap) == (int(trial) >= mb.BITS)
    # go to result: the 64-cycle wait, the swap and twelve trials of a bit each
    timing = mb.rtl_timing()
    conversion = re.findall(r"result (\d+) conversion (\d+)", run.stdout)
    assert len(conversion) == 1
    assert int(conversion[0][1]) * 1e-12 == pytest.approx(
        (64 + 4 + 2 * mb.BITS * timing["bit"]) / mb.FREF)


def test_wait_settles_a_single_pole_string():
    # a single pole leaves 16 exp(-t / tau) of a 16-step change, so 0.1 step
    # takes tau ln(160)
    tau = 2.5e-9 / np.log(160)
    assert mb.cycles_to_settle(tau, 16, 0.1) == 1
    assert mb.cycles_to_settle(2 * tau, 16, 0.1) == 2
    assert mb.cycles_to_settle(2.01 * tau, 16, 0.1) == 3
    assert mb.cycles_to_settle(tau, 0.05, 0.1) == 0
    # 13.8 ns to 0.1 step, the slowest corner, needs the readout's six cycles
    slowest = 13.8e-9 / np.log(160)
    assert mb.cycles_to_settle(slowest, 16, 0.1) == 6
    assert mb.rtl_timing()["wait"] >= mb.cycles_to_settle(slowest, 16, 0.1)
    # the old readout's three cycles leave a step at that pole
    assert 16 * np.exp(-7.5e-9 / slowest) == pytest.approx(1.01, abs=0.01)
    for bad in ((0.0, 16, 0.1), (tau, -16, 0.1), (tau, 16, 0.0), (np.nan, 16, 0.1)):
        with pytest.raises(mb.BenchError):
            mb.cycles_to_settle(*bad)


def test_single_pole_of_a_residual():
    tau = 2.7e-9
    wait = 15e-9
    residual = 16 * np.exp(-wait / tau)
    assert mb.single_pole(residual, 16, wait) == pytest.approx(tau)
    assert mb.single_pole(-residual, 16, wait) == pytest.approx(tau)
    for bad in ((0.0, 16, wait), (17.0, 16, wait), (residual, 16, 0.0), (np.nan, 16, wait)):
        with pytest.raises(mb.BenchError):
            mb.single_pole(*bad)


def exponential_hold(changes, taps, tau, stop, step=10e-12):
    """Hold node of a single-pole string through a list of (time, code)."""
    time = np.arange(0.0, stop, step)
    wave = np.full_like(time, taps[changes[0][1]])
    for at, code in changes[1:]:
        after = time >= at
        start = np.interp(at, time, wave)
        wave[after] = taps[code] + (start - taps[code]) * np.exp(-(time[after] - at) / tau)
    return time, wave


def test_hold_residuals_known_answer():
    taps = np.array([mb.tap_voltage(k, VDD) for k in range(64)])
    step = mb.STEP * VDD
    tau = 2.7e-9
    # 32 to 48 and then down to 40, each clocked 15 ns after its change
    time, wave = exponential_hold([(0.0, 32), (5e-9, 48), (30e-9, 40)], taps, tau, 60e-9)
    residuals = mb.hold_residuals(time, {0: wave, 1: wave}, [20e-9, 45e-9], [48, 40], [0, 0],
                                  taps, step)
    first = -16 * np.exp(-15e-9 / tau)
    assert residuals[0] == pytest.approx(first, rel=0.01)
    left = first * np.exp(-10e-9 / tau)
    assert residuals[1] == pytest.approx((8 + left) * np.exp(-15e-9 / tau), rel=0.01)
    # the swapped clock reads the other hold node
    flat = np.full_like(wave, taps[40] + 0.5 * step)
    both = mb.hold_residuals(time, {0: wave, 1: flat}, [20e-9, 45e-9], [48, 40], [0, 1],
                             taps, step)
    assert both[1] == pytest.approx(0.5)
    with pytest.raises(mb.BenchError):
        mb.hold_residuals(time, {0: wave}, [20e-9], [48, 40], [0, 0], taps, step)
    with pytest.raises(mb.BenchError):
        mb.hold_residuals(time, {0: wave}, [70e-9], [48], [0], taps, step)
    with pytest.raises(mb.BenchError):
        mb.hold_residuals(time, {0: wave * np.nan}, [20e-9], [48], [0], taps, step)


def test_templates_hold_their_params():
    for name, params in (("xor", ("skew", "avg0")), ("cmp", ("vcm", "delta", "swap")),
                         ("string", ("vin", "swap")), ("whole", ("skew", "avg0")),
                         ("settle", ("vin",))):
        deck = mb.template(name)
        assert deck.splitlines()[0].startswith("monitor")
        mb.set_params(deck, {p: 0.1 for p in params})
    for name in ("whole", "settle"):
        deck = mb.template(name)
        mb.set_sources(deck, {f"vcode{k}": "0" for k in range(6)} | {"vswap": "0", "vclk": "0"})
        mb.set_stop(deck, 100e-9)


def test_deck_clocks_are_the_pulse_trapezoid(tmp_path):
    # the clock sources of the XOR deck alone, each into 1 kohm
    deck = mb.template("xor")
    lines = [line for line in deck.splitlines()
             if line.startswith((".param", ".func")) or re.match(r"b(i|q|ib|qb)\s", line)]
    assert len(lines) == 7
    # the whole chain runs from the same clocks
    whole = [line for line in mb.template("whole").splitlines()
             if line.startswith(".func") or re.match(r"b(i|q|ib|qb)\s", line)]
    assert whole == lines[1:]
    body = "\n".join(lines).replace("skew=0", "skew=-20")
    loads = "".join(f"r{n} {n}_src 0 1k\n" for n in ("i", "q", "ib", "qb"))
    vectors = ["v(i_src)", "v(q_src)", "v(ib_src)", "v(qb_src)"]
    text = (f"clocks\n.param vdd={VDD}\n{body}\n{loads}.options method=trap\n"
            + sim.control("tran 0.1p 0.7n 0 0.1p", vectors, "clocks.txt") + ".end\n")
    sim.run(text, tmp_path, "clocks")
    table = sim.read_table(tmp_path / "clocks.txt", stop=0.7e-9)
    t = table["time"]
    start, edge = 20e-12, 15e-12
    delays = {"i": 0.0, "q": 70 / 360, "ib": 0.5, "qb": 250 / 360}
    for name, delay in delays.items():
        wave = table[f"v({name}_src)"]
        first = start + delay * PERIOD
        up = measure.crossings(t, wave, VDD / 2, True)
        down = measure.crossings(t, wave, VDD / 2, False)
        assert up[:2] == pytest.approx(first + edge / 2 + np.arange(2) * PERIOD, abs=0.05e-12)
        assert down[0] == pytest.approx(first + PERIOD / 2 + edge / 2, abs=0.05e-12)
        # low until its first edge, full swing, 10 to 90 % in 0.8 edge
        assert np.all(wave[t < first] < 1e-6)
        assert wave.max() == pytest.approx(VDD, abs=1e-6)
        upper = measure.crossings(t, wave, 0.9 * VDD, True)
        lower = measure.crossings(t, wave, 0.1 * VDD, True)
        assert upper[0] - lower[0] == pytest.approx(0.8 * edge, abs=0.05e-12)


def test_missing_table_fails(tmp_path):
    with pytest.raises(sim.SimError):
        sim.read_table(tmp_path / "missing.txt")
    garbled = CASES / "monitor_xor_garbled.txt"
    with pytest.raises(sim.SimError):
        sim.read_table(garbled)


def test_operating_point_and_nodeset():
    point = mb.operating_point(CASES / "monitor_op.txt")
    assert point["xmon.mx"] == pytest.approx(0.69999998107)
    lines = mb.nodeset(point).splitlines()
    # held avg, branch currents and device-internal nodes are left out
    assert lines == [".nodeset v(vdd)=0.7", ".nodeset v(ck_i)=1.04344e-06",
                     ".nodeset v(xmon.mx)=0.7"]
    assert ".nodeset v(avg)=0.35" in mb.nodeset(point, held=())
    with pytest.raises(sim.SimError):
        mb.nodeset({"avg": 0.35, "bi#branch": 1e-12})


def test_operating_point_bad_files_fail(tmp_path):
    for name in ("monitor_op_nan.txt", "monitor_op_short.txt", "monitor_xor_garbled.txt"):
        with pytest.raises(sim.SimError):
            mb.operating_point(CASES / name)
    with pytest.raises(sim.SimError):
        mb.operating_point(tmp_path / "missing.txt")


def test_held_start_retried_only_on_a_failed_start(tmp_path, monkeypatch):
    deck = "title\n.param skew=0 avg0=0.35\n.options method=trap klu\n.tran 1p 1n 0 4p\n.end\n"
    held = []

    def failing(folder, name, make, vectors, stop):
        text = make("")
        held.append((float(text.split("avg0=")[1].split()[0]), " klu" in text))
        (tmp_path / f"{name}.log").write_text(log)
        raise sim.SimError("ngspice exit 1")

    monkeypatch.setattr(mb, "transient", failing)
    log = "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node"
    with pytest.raises(mb.BenchError):
        mb.held_transient(tmp_path, "case", deck, {"skew": 0.0, "avg0": 0.35}, "", [], 1e-9)
    assert held == [(0.35, True), (0.351, True), (0.35, False), (0.351, False),
                    (0.345, True), (0.345, False)]
    # any other failure stops at once
    held.clear()
    log = "Error: unknown subckt"
    with pytest.raises(sim.SimError):
        mb.held_transient(tmp_path, "case", deck, {"skew": 0.0, "avg0": 0.35}, "", [], 1e-9)
    assert len(held) == 1
