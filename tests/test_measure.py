# =============================================================================
# test_measure.py        known-answer cases for the bench measurements
# =============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

import measure
import sim

CASES = Path(__file__).resolve().parent / "cases"
FREF = 400e6
N = 12
TREF = 1 / FREF
TOUT = TREF / N


def edge_train(phases, n=N, delay=0.0):
    """Rising edges of a clock at n x FREF whose phase (cycles, positive
    leads) is phases[m] from (m - 1) TREF + delay to m TREF + delay.

    An edge falls where the count f t + phase first reaches a whole number,
    so an advance that steps over an edge puts it at the step and a retard
    never repeats one."""
    frequency = n * FREF
    edges = []
    following = None
    for m, phase in enumerate(phases):
        start = (m - 1) * TREF + delay
        low = start * frequency + phase
        high = (m * TREF + delay) * frequency + phase
        following = math.ceil(low) if following is None else following
        index = np.arange(following, math.ceil(high))
        edges.append(np.where(index < low, start, (index - phase) / frequency))
        following = max(following, math.ceil(high))
    return np.concatenate(edges)


def reference(cycles):
    return np.arange(cycles + 1) * TREF


def slip_phases(periods, first, step=0.25):
    """Phase that climbs by one whole cycle in steps from period `first` on."""
    phases = np.zeros(periods)
    for m in range(first, periods):
        phases[m] = min(1.0, (m - first + 1) * step)
    return phases


# -----------------------------------------------------------------------------
# Crossings and frequency
# -----------------------------------------------------------------------------
def triangle():
    t = np.arange(0, 3001) * 1e-12 + 3e-12
    v = 1 - 2 * np.abs((t / 1e-9) % 1 - 0.5)
    return t, v


def test_crossings_of_a_triangle():
    t, v = triangle()
    assert measure.crossings(t, v, 0.25) == pytest.approx(
        [0.125e-9, 1.125e-9, 2.125e-9], abs=1e-16)
    assert measure.crossings(t, v, 0.25, rising=False) == pytest.approx(
        [0.875e-9, 1.875e-9, 2.875e-9], abs=1e-16)


def test_diff_crossings_of_complementary_pair():
    t, v = triangle()
    assert measure.diff_crossings(t, v, 1 - v) == pytest.approx(
        [0.25e-9, 1.25e-9, 2.25e-9], abs=1e-16)
    assert measure.diff_crossings(t, v, 1 - v, rising=False) == pytest.approx(
        [0.75e-9, 1.75e-9, 2.75e-9], abs=1e-16)


@pytest.mark.parametrize("fault", ["reversed", "repeated", "nan_time", "nan_value", "short"])
def test_crossings_reject_bad_input(fault):
    t, v = triangle()
    if fault == "reversed":
        t[100], t[101] = t[101], t[100]
    elif fault == "repeated":
        t[100] = t[99]
    elif fault == "nan_time":
        t[100] = np.nan
    elif fault == "nan_value":
        v[100] = np.nan
    else:
        v = v[:-1]
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.25)
    with pytest.raises(ValueError):
        measure.diff_crossings(t, v, 1 - v)


def test_frequency_from_last_crossings():
    edges = np.concatenate([[0.0, 0.7e-9], 0.7e-9 + np.arange(1, 5) * 0.25e-9])
    assert measure.frequency(edges, last=4) == pytest.approx(4e9, rel=1e-12)
    assert measure.frequency(edges) == pytest.approx(5 / 1.7e-9, rel=1e-12)
    with pytest.raises(ValueError):
        measure.frequency(edges, last=6)


# -----------------------------------------------------------------------------
# Phase error, drift and count
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("degrees", [30.0, -30.0, 150.0])
def test_phase_error_sign(degrees):
    out = edge_train(np.full(12, degrees / 360))
    phase = measure.phase_error_deg(reference(10), out, N)
    assert phase == pytest.approx(np.full(11, degrees), abs=1e-6)


def test_initial_error_wraps():
    out = edge_train(np.full(12, 200 / 360))
    assert measure.initial_error_deg(reference(10), out, N) == pytest.approx(-160, abs=1e-6)


def test_drift_of_clean_lock_is_zero():
    out = edge_train(np.full(42, 0.1), delay=TREF / 2)
    assert measure.phase_drift_deg(reference(40), out, N) == pytest.approx(0, abs=1e-6)


def test_drift_of_slow_walk():
    out = edge_train(np.arange(42) / 360, delay=TREF / 2)
    assert measure.phase_drift_deg(reference(40), out, N) == pytest.approx(10.0, abs=1e-6)


def test_drift_of_slipped_cycle_reads_360():
    out = edge_train(slip_phases(42, 34), delay=TREF / 2)
    phase = measure.phase_error_deg(reference(40), out, N)
    assert phase[-1] - phase[0] == pytest.approx(360, abs=1e-6)
    assert measure.phase_drift_deg(reference(40), out, N) == pytest.approx(360, abs=1e-6)


def test_drift_ignores_slip_before_window():
    out = edge_train(slip_phases(42, 10), delay=TREF / 2)
    assert measure.phase_drift_deg(reference(40), out, N) == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("n", [11, 12, 13])
def test_cycles_per_ref_tells_harmonics_apart(n):
    out = edge_train(np.full(42, 0.2), n=n)
    assert measure.cycles_per_ref(reference(40), out) == n


@pytest.mark.parametrize("shift", [0.1e-12, -0.1e-12])
def test_cycles_per_ref_with_edges_on_window_boundaries(shift):
    out = np.arange(-24, 40 * N + 24) * TOUT
    out[30 * N + 24] += shift
    out[40 * N + 24] -= shift
    assert measure.cycles_per_ref(reference(40), out) == 12.0


def test_cycles_per_ref_of_slipping_ring():
    out = edge_train(slip_phases(42, 34), delay=TREF / 2)
    assert measure.cycles_per_ref(reference(40), out) == pytest.approx(12.1, abs=1e-12)


def test_phase_needs_edges_around_every_reference_edge():
    out = edge_train(np.full(12, 0.1))
    with pytest.raises(ValueError):
        measure.phase_error_deg(reference(12), out, N)


# -----------------------------------------------------------------------------
# Injection corrections
# -----------------------------------------------------------------------------
PULSE_CENTRE = 40e-12


def settling_train(start_deg, beta, locked_deg=-40.0, cycles=40):
    """Output that starts start_deg from its locked phase and loses the
    fraction beta of its error at each pulse from reference edge 1 on. A
    negative beta grows the error up to 0.4 cycle."""
    error = [start_deg / 360, start_deg / 360]
    for _ in range(cycles):
        error.append(float(np.clip((1 - beta) * error[-1], -0.4, 0.4)))
    phases = np.array(error) + locked_deg / 360
    return edge_train(phases, delay=PULSE_CENTRE), np.array(error)


def test_corrections_match_known_jumps():
    out, error = settling_train(60.0, 0.3)
    pulses = reference(40)[1:] + PULSE_CENTRE
    jumps = measure.corrections(pulses, out, pulse_width=30e-12)
    assert jumps == pytest.approx(np.diff(error[1:]), abs=1e-9)
    assert jumps[0] == pytest.approx(-0.3 * 60 / 360, abs=1e-9)


def test_initial_error_against_settled_phase():
    out, _ = settling_train(60.0, 0.3)
    ref = reference(40)
    assert measure.initial_error_deg(ref, out, N, last=10) == pytest.approx(60, abs=0.01)
    assert measure.initial_error_deg(ref, out, N) == pytest.approx(20, abs=1e-6)


@pytest.mark.parametrize("start_deg", [60.0, -60.0])
@pytest.mark.parametrize("beta, sign", [(0.3, 1), (-0.3, -1)])
def test_correction_sign(start_deg, beta, sign):
    out, _ = settling_train(start_deg, beta)
    ref = reference(40)
    jumps = measure.corrections(ref[1:] + PULSE_CENTRE, out, pulse_width=30e-12)
    assert measure.correction_sign(start_deg / 360, jumps) == sign


@pytest.mark.parametrize("start_deg", [60.0, -60.0])
def test_correction_sign_from_measured_start(start_deg):
    out, _ = settling_train(start_deg, 0.3)
    ref = reference(40)
    jumps = measure.corrections(ref[1:] + PULSE_CENTRE, out, pulse_width=30e-12)
    start = measure.initial_error_deg(ref, out, N, last=10) / 360
    assert start == pytest.approx(start_deg / 360, abs=1e-4)
    assert measure.correction_sign(start, jumps) == 1


@pytest.mark.parametrize("start_deg", [60.0, -45.0])
def test_phase_before_pulses(start_deg):
    out, error = settling_train(start_deg, 0.3, locked_deg=0.0)
    pulses = reference(40)[1:] + PULSE_CENTRE
    phase = measure.phase_before(pulses, out, pulse_width=30e-12)

    # the train's edges sit on a grid from t = 0, so the pulse centre adds
    # N x FREF x PULSE_CENTRE cycles to every phase
    offset = N * FREF * PULSE_CENTRE
    expected = np.array([start_deg / 360, 0.7 * start_deg / 360, error[-2]]) + offset
    expected = expected - np.round(expected)
    assert phase[[0, 1, -1]] == pytest.approx(expected, abs=1e-6)
    assert phase[1] - phase[0] == pytest.approx(-0.3 * start_deg / 360, abs=1e-6)


def test_phase_before_needs_edges():
    out, _ = settling_train(60.0, 0.3)
    with pytest.raises(ValueError):
        measure.phase_before(np.array([out[1]]), out, pulse_width=1e-12)


def test_correction_sign_undecidable():
    with pytest.raises(ValueError):
        measure.correction_sign(0.1, [0.0, 0.0, 0.0])
    with pytest.raises(ValueError):
        measure.correction_sign(0.0, [-0.01, -0.01, -0.01])
    with pytest.raises(ValueError):
        measure.correction_sign(0.1, [-0.01, -0.01])


def test_corrections_need_edges_on_both_sides():
    out, _ = settling_train(60.0, 0.3)
    with pytest.raises(ValueError):
        measure.corrections(reference(40)[1:] + PULSE_CENTRE, out[:-20], pulse_width=30e-12)


# -----------------------------------------------------------------------------
# Spur
# -----------------------------------------------------------------------------
def modulated_train(theta, periods=10, offset=3e-12):
    index = np.arange(periods * N)
    ideal = index * TOUT + offset
    return ideal + theta / (2 * np.pi) * TOUT * np.sin(2 * np.pi * FREF * ideal + 0.4)


@pytest.mark.parametrize("theta, expected", [(0.02, -40.0), (0.04, -33.98)])
def test_spur_of_sinusoidal_pm(theta, expected):
    assert measure.spur_dbc(modulated_train(theta), FREF, N) == pytest.approx(expected, abs=0.02)


def test_spur_uses_last_periods():
    settling = modulated_train(0.5, periods=5)
    locked = modulated_train(0.02, periods=10, offset=5 * TREF + 3e-12)
    out = np.concatenate([settling, locked])
    assert measure.spur_dbc(out, FREF, N, periods=10) == pytest.approx(-40.0, abs=0.02)


def test_spur_of_sawtooth():
    # A ramp of peak-to-peak p sampled by n edges a period has a fundamental
    # of p / (n sin(pi / n)), which tends to the continuous p / pi.
    peak_to_peak = np.deg2rad(6.4)
    index = np.arange(10 * N)
    phase = peak_to_peak * ((index % N) / N - 0.5)
    out = index * TOUT - phase / (2 * np.pi) * TOUT
    expected = 20 * math.log10(peak_to_peak / (2 * N * math.sin(math.pi / N)))
    spur = measure.spur_dbc(out, FREF, N)
    assert spur == pytest.approx(expected, abs=0.05)
    assert spur == pytest.approx(-35.0, abs=0.15)


# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------
def test_power_of_constant_current():
    t = np.linspace(0, 2e-9, 201)
    assert measure.power_mw(t, np.full_like(t, -1e-3), 0.7, 0, 2e-9) == pytest.approx(0.7, rel=1e-12)
    assert measure.power_mw(t, np.full_like(t, 1e-3), 0.7, 0, 2e-9) == pytest.approx(-0.7, rel=1e-12)


def test_power_of_pulsed_current():
    t = np.array([0, 1e-9, 1.001e-9, 2e-9, 2.001e-9, 3e-9])
    i = np.array([-2e-3, -2e-3, 0, 0, -2e-3, -2e-3])
    assert measure.power_mw(t, i, 0.7, 0, 2e-9) == pytest.approx(0.70035, rel=1e-9)
    assert measure.power_mw(t, i, 0.7, 0.5e-9, 1.0e-9) == pytest.approx(1.4, rel=1e-9)
    with pytest.raises(ValueError):
        measure.power_mw(t, i, 0.7, 0, 4e-9)


# -----------------------------------------------------------------------------
# Pin capacitance
# -----------------------------------------------------------------------------
def clock_into(capacitance, vdd=0.7, period=208e-12, cycles=6, edge=20e-12):
    """A trapezoid clock and the current i = C dv/dt that it drives into a
    capacitor, on a 0.25 ps grid."""
    t = np.arange(0, cycles * period, 0.25e-12)
    phase = t % period
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    v = vdd * (rise - fall)
    return t, v, capacitance * np.gradient(v, t)


def test_pin_capacitance_of_a_capacitor():
    t, v, i = clock_into(0.42e-15)
    assert measure.pin_capacitance(t, v, i, 0.7, 52e-12) == pytest.approx(0.42e-15, rel=1e-3)
    t, v, i = clock_into(0.84e-15)
    assert measure.pin_capacitance(t, v, i, 0.7, 52e-12) == pytest.approx(0.84e-15, rel=1e-3)


def test_pin_capacitance_averages_unequal_edges():
    t, v, i = clock_into(0.4e-15)
    slower_fall = np.where(np.gradient(v, t) < 0, 1.5 * i, i)
    assert measure.pin_capacitance(t, v, slower_fall, 0.7, 52e-12) == pytest.approx(0.5e-15, rel=1e-3)


def test_pin_capacitance_of_a_reversed_current_fails():
    t, v, i = clock_into(0.42e-15)
    with pytest.raises(ValueError, match="wrong sign"):
        measure.pin_capacitance(t, v, -i, 0.7, 52e-12)


def test_pin_capacitance_needs_whole_edges():
    t, v, i = clock_into(0.42e-15, cycles=1)
    with pytest.raises(ValueError, match="edges"):
        measure.pin_capacitance(t, v, i, 0.7, 52e-12)
    t, v, i = clock_into(0.42e-15)
    i[100] = np.nan
    with pytest.raises(ValueError):
        measure.pin_capacitance(t, v, i, 0.7, 52e-12)
    with pytest.raises(ValueError):
        measure.pin_capacitance(t, v, i[:-1], 0.7, 52e-12)


# -----------------------------------------------------------------------------
# Worst of corners
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [["tt", "ss", "ff"], ["ff", "ss", "tt"], ["ss", "ff", "tt"]])
def test_worst_in_every_order(order):
    figures = {"tt": 2.5, "ss": 3.1, "ff": 1.9}
    values = {key: figures[key] for key in order}
    assert measure.worst(values, "max") == (3.1, "ss")
    assert measure.worst(values, "min") == (1.9, "ff")


def test_worst_of_negative_figures():
    spurs = {"tt": -42.0, "ss": -36.5, "ff": -44.0}
    assert measure.worst(spurs, "max") == (-36.5, "ss")
    assert measure.worst(dict(reversed(spurs.items())), "max") == (-36.5, "ss")


def test_worst_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.worst({"tt": 1.0, "ss": math.nan}, "max")
    with pytest.raises(ValueError):
        measure.worst({}, "min")
    with pytest.raises(ValueError):
        measure.worst({"tt": 1.0}, "worst")


# -----------------------------------------------------------------------------
# ngspice output files
# -----------------------------------------------------------------------------
def test_good_table_gives_known_edges_and_power():
    table = sim.read_table(CASES / "rc_clock.txt", stop=3e-9)
    assert list(table) == ["time", "v(in)", "v(out)", "i(vsup)"]
    rising = measure.crossings(table["time"], table["v(in)"], 0.35)
    falling = measure.crossings(table["time"], table["v(in)"], 0.35, rising=False)
    assert rising == pytest.approx([0.11e-9, 1.11e-9, 2.11e-9], abs=1e-15)
    assert falling == pytest.approx([0.61e-9, 1.61e-9, 2.61e-9], abs=1e-15)
    assert measure.frequency(rising) == pytest.approx(1e9, rel=1e-6)

    # vdd through 100 kohm into 1 kohm to ground before the first edge
    leak = 0.7 * (0.7 - 0.7 * 1 / 101) / 100e3 * 1e3
    power = measure.power_mw(table["time"], table["i(vsup)"], 0.7, 0, 0.1e-9)
    assert power == pytest.approx(leak, rel=1e-6)


@pytest.mark.parametrize("name", ["rc_missing.txt", "rc_clock_truncated.txt", "rc_clock_garbled.txt"])
def test_bad_table_fails(name):
    with pytest.raises(sim.SimError):
        sim.read_table(CASES / name)


def test_table_that_stops_early_fails():
    assert sim.read_table(CASES / "rc_clock_short.txt")["time"][-1] < 3e-9
    with pytest.raises(sim.SimError):
        sim.read_table(CASES / "rc_clock_short.txt", stop=3e-9)


def test_nan_in_table_fails_the_measurement():
    with pytest.raises((sim.SimError, ValueError)):
        table = sim.read_table(CASES / "rc_clock_nan.txt", stop=3e-9)
        measure.crossings(table["time"], table["v(out)"], 0.35)


# -----------------------------------------------------------------------------
# Edge pattern over the reference period
# -----------------------------------------------------------------------------
def _train(n, periods, displaced, shift, period=1 / 4.8e9, start=0.3e-12):
    edges = start + period * np.arange(n * periods)
    edges[displaced::n] += shift
    ref = start - 0.5 * period + n * period * np.arange(periods + 1)
    return ref, edges


@pytest.mark.parametrize("shift", [-5e-12, 3e-12])
def test_edge_pattern_single_displaced_edge(shift):
    n = 12
    ref, edges = _train(n, 8, 3, shift)
    pattern = measure.edge_pattern(ref, edges, n)
    assert pattern[3] == pytest.approx(shift * (1 - 1 / n), abs=1e-15)
    others = np.delete(pattern, 3)
    assert np.allclose(others, -shift / n, atol=1e-15)


def test_edge_pattern_position_follows_the_reference():
    n = 8
    ref, edges = _train(n, 6, 0, -4e-12)
    pattern = measure.edge_pattern(ref, edges, n)
    assert np.argmin(pattern) == 0
    ref2, edges2 = _train(n, 6, 5, -4e-12)
    assert np.argmin(measure.edge_pattern(ref2, edges2, n)) == 5


def test_edge_pattern_clean_clock_reads_zero():
    ref, edges = _train(10, 5, 0, 0.0)
    assert np.allclose(measure.edge_pattern(ref, edges, 10), 0.0, atol=1e-16)


def test_edge_pattern_rejects_a_missing_edge():
    ref, edges = _train(12, 4, 0, 0.0)
    with pytest.raises(ValueError):
        measure.edge_pattern(ref, np.delete(edges, 17), 12)
    with pytest.raises(ValueError):
        measure.edge_pattern(ref[:1], edges, 12)
    with pytest.raises(ValueError):
        measure.edge_pattern(ref, np.append(edges[:-1], np.nan), 12)


# -----------------------------------------------------------------------------
# Worst spur over the output edges
# -----------------------------------------------------------------------------
def _modulated(n=12, periods=10, depth=0.0, period=1 / 4.8e9):
    edges = 1e-9 + period * np.arange(n * periods)
    return edges + depth * np.sin(2 * np.pi * 400e6 * edges)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_spur_finds_the_one_modulated_train(order):
    quiet = _modulated(depth=0.02e-12)
    loud = _modulated(depth=0.5e-12)
    names = ["ck_i_rise", "ck_qb_fall"][::order]
    trains = {names[0]: quiet, names[1]: loud}
    worst, name, spurs = measure.worst_spur_dbc(trains, 400e6, 12, 10)
    assert name == names[1]
    assert worst == pytest.approx(measure.spur_dbc(loud, 400e6, 12, periods=10))
    # 0.5 ps of sine at 4.8 GHz: 20 log10(pi x 4.8e9 x 0.5e-12), about -42.5 dBc
    assert worst == pytest.approx(20 * math.log10(np.pi * 4.8e9 * 0.5e-12), abs=0.1)
    assert spurs[names[0]] < worst - 20


def test_worst_spur_cuts_each_train_before_the_limit():
    loud = _modulated(depth=0.5e-12, periods=12)
    quiet = np.concatenate([_modulated(periods=10), 1e-9 + np.arange(120, 144) / 4.8e9])
    trains = {"ck_i_rise": quiet, "ck_q_rise": loud}
    worst, name, _ = measure.worst_spur_dbc(trains, 400e6, 12, 10, before=1e-9 + 120 / 4.8e9)
    assert name == "ck_q_rise"


def test_worst_spur_rejects_empty_and_garbled_trains():
    with pytest.raises(ValueError):
        measure.worst_spur_dbc({}, 400e6, 12, 10)
    with pytest.raises(ValueError):
        measure.worst_spur_dbc({"ck_i_rise": _modulated(periods=5)}, 400e6, 12, 10)
    with pytest.raises(ValueError):
        measure.worst_spur_dbc({"ck_i_rise": np.array([1e-9, np.nan])}, 400e6, 12, 10)


def test_edge_pattern_over_one_period():
    n = 12
    ref, edges = _train(n, 1, 3, -5e-12)
    pattern = measure.edge_pattern(ref, edges, n)
    assert pattern[3] == pytest.approx(-5e-12 * (1 - 1 / n), abs=1e-15)
    assert np.allclose(np.delete(pattern, 3), 5e-12 / n, atol=1e-15)
