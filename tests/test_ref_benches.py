# =============================================================================
# test_ref_benches.py      known answers for the reference-path benches
# =============================================================================
import numpy as np
import pytest

import divider_bench
import outbuf_bench
import pfd_bench
import pulsegen_bench


def trapezoid(t, start, width, edge=10e-12, high=0.7):
    """A pulse whose 50 % points lie at start and start + width."""
    rise = np.clip((t - start) / edge + 0.5, 0, 1)
    fall = np.clip((t - start - width) / edge + 0.5, 0, 1)
    return high * (rise - fall)


# -----------------------------------------------------------------------------
# Pulse generator
# -----------------------------------------------------------------------------
def test_pulse_width_and_edges():
    t = np.arange(0, 1e-9, 0.25e-12)
    inj = trapezoid(t, 300e-12, 45e-12) + trapezoid(t, 700e-12, 20e-12)
    rise, fall = pulsegen_bench.pulse(t, inj, 0.7, 100e-12)
    assert rise == pytest.approx(300e-12, abs=0.1e-12)
    assert fall - rise == pytest.approx(45e-12, abs=0.1e-12)
    # the second pulse after the first
    rise, fall = pulsegen_bench.pulse(t, inj, 0.7, 500e-12)
    assert fall - rise == pytest.approx(20e-12, abs=0.1e-12)


def test_pulse_missing_fails():
    t = np.arange(0, 1e-9, 0.25e-12)
    with pytest.raises(ValueError):
        pulsegen_bench.pulse(t, np.zeros_like(t), 0.7, 0.0)
    # a pulse that never ends
    step = 0.7 * np.clip((t - 500e-12) / 10e-12 + 0.5, 0, 1)
    with pytest.raises(ValueError):
        pulsegen_bench.pulse(t, step, 0.7, 0.0)


def test_replica_crossing_sign():
    t = np.arange(0, 1e-9, 0.25e-12)
    ramp = np.clip((t - 400e-12) / 20e-12 + 0.5, 0, 1) * 0.45
    assert pulsegen_bench.replica(t, ramp, 0.45 - ramp, 0.0) == pytest.approx(400e-12, abs=0.1e-12)
    # the swapped pair crosses falling, so no rising crossing is found
    with pytest.raises(ValueError):
        pulsegen_bench.replica(t, 0.45 - ramp, ramp, 0.0)


def test_edge_time_ten_to_ninety():
    t = np.arange(0, 1e-9, 0.25e-12)
    ramp = np.clip((t - 200e-12) / 50e-12, 0, 1) * 0.7
    assert pulsegen_bench.edge_time(t, ramp, 0.07, 0.63, True, 0.0) == pytest.approx(40e-12, abs=0.1e-12)
    fall = 0.7 - ramp
    assert pulsegen_bench.edge_time(t, fall, 0.07, 0.63, False, 0.0) == pytest.approx(40e-12, abs=0.1e-12)
    with pytest.raises(ValueError):
        pulsegen_bench.edge_time(t, ramp, 0.07, 0.63, False, 0.0)


# -----------------------------------------------------------------------------
# Divider
# -----------------------------------------------------------------------------
def clock_and_divided(ratio, first, period=100e-12, count=40):
    t = np.arange(0, count * period, 0.5e-12)
    clk = 0.7 * ((t % period) < period / 2)
    edges = np.arange(first, count, ratio) * period
    out = np.zeros_like(t)
    for e in edges:
        out += 0.7 * ((t >= e + 20e-12) & (t < e + 20e-12 + ratio * period / 2))
    return t, clk, out


@pytest.mark.parametrize("ratio", [8, 10, 12])
def test_divider_count_known(ratio):
    t, clk, out = clock_and_divided(ratio, ratio)
    count, ok = divider_bench.check(t, clk, out, 1e-12, ratio, 0.7)
    assert count == ratio and ok


def test_divider_wrong_ratio_or_first_edge_fails():
    t, clk, out = clock_and_divided(10, 10)
    assert not divider_bench.check(t, clk, out, 1e-12, 8, 0.7)[1]
    t, clk, out = clock_and_divided(8, 9)
    assert not divider_bench.check(t, clk, out, 1e-12, 8, 0.7)[1]


def test_divider_dead_output_fails():
    t, clk, _ = clock_and_divided(8, 8)
    assert divider_bench.check(t, clk, np.zeros_like(t), 1e-12, 8, 0.7) == (None, False)


# -----------------------------------------------------------------------------
# PFD
# -----------------------------------------------------------------------------
def rows(flags):
    return [{"skew": s, "wide": w} for s, w in flags]


def test_wide_threshold_both_signs():
    table = rows([(-20, True), (-12, True), (-8, False), (-4, False), (0, False),
                  (4, False), (8, False), (12, False), (16, True)])
    assert pfd_bench.threshold(table, -1) == pytest.approx(10.0)
    assert pfd_bench.threshold(table, 1) == pytest.approx(14.0)


def test_wide_threshold_order_of_rows_does_not_matter():
    table = rows([(16, True), (4, False), (12, False), (8, False), (-4, False)])
    assert pfd_bench.threshold(table, 1) == pytest.approx(14.0)
    assert pfd_bench.threshold(list(reversed(table)), 1) == pytest.approx(14.0)


def test_wide_threshold_never_set():
    table = rows([(4, False), (8, False), (-8, False)])
    assert pfd_bench.threshold(table, 1) is None


# -----------------------------------------------------------------------------
# Output buffer
# -----------------------------------------------------------------------------
def test_duty_known_answer():
    period = 1 / 4.8e9
    value = {"out_r1": 1e-9, "out_f1": 1e-9 + 0.4 * period,
             "out_r2": 1e-9 + outbuf_bench.CYCLES * period, "out_f2": 1e-9 - 0.6 * period}
    assert outbuf_bench.duty(value, "out") == pytest.approx(40.0)
    value["out_f1"], value["out_f2"] = value["out_f2"], value["out_f1"]
    assert outbuf_bench.duty(value, "out") == pytest.approx(40.0)


def test_tap_skew_known_answer_both_edges():
    t = np.arange(0, 2e-9, 0.25e-12)
    period = 1 / 4.8e9
    first = 0.7 * ((t % period) < period / 2)
    # ref_tap rises 1.5 ps late and falls 0.5 ps early
    late = 0.7 * (((t - 1.5e-12) % period) < period / 2 - 2.0e-12)
    table = {"time": t, "v(tap0)": first, "v(tapr)": late}
    rise, fall = pfd_bench.tap_skew(table, 0.7, 0.3e-9)
    assert rise == pytest.approx(1.5e-12, abs=0.3e-12)
    assert fall == pytest.approx(-0.5e-12, abs=0.3e-12)
    # swapped, the signs swap
    table = {"time": t, "v(tap0)": late, "v(tapr)": first}
    rise, fall = pfd_bench.tap_skew(table, 0.7, 0.3e-9)
    assert rise == pytest.approx(-1.5e-12, abs=0.3e-12)


def test_tap_skew_dead_tap_fails():
    t = np.arange(0, 2e-9, 0.25e-12)
    table = {"time": t, "v(tap0)": 0.7 * ((t % 208e-12) < 104e-12), "v(tapr)": np.zeros_like(t)}
    with pytest.raises(Exception):
        pfd_bench.tap_skew(table, 0.7, 0.3e-9)
