# =============================================================================
# test_chargepump_bench.py known-answer cases for the charge pump measurements
# =============================================================================
from pathlib import Path

import numpy as np
import pytest

import chargepump_bench as bench
import sim

CASES = Path(__file__).resolve().parent / "cases"
VOUT = np.round(np.arange(0.1, 0.6001, 0.005), 6)


def sloped(slope, pivot=0.35):
    """20 uA up, and down rising by slope per volt from pivot."""
    i_up = np.full_like(VOUT, 20e-6)
    i_dn = -20e-6 * (1 + slope * (VOUT - pivot))
    return i_up, i_dn


# -----------------------------------------------------------------------------
# Worst of a set
# -----------------------------------------------------------------------------
def test_worst_keeps_sign_in_both_orders():
    assert bench.worst_signed([1.0, -3.0, 2.0]) == -3.0
    assert bench.worst_signed([-1.0, 3.0, -2.0]) == 3.0
    assert bench.worst_signed([2.0, -0.5]) == 2.0
    assert bench.worst_signed([-0.5, 2.0]) == 2.0


def test_worst_rejects_empty_and_nan():
    with pytest.raises(bench.MeasureError):
        bench.worst_signed([])
    with pytest.raises(bench.MeasureError):
        bench.worst_signed([1.0, float("nan")])


# -----------------------------------------------------------------------------
# Mismatch and current
# -----------------------------------------------------------------------------
def test_mismatch_known_answer_and_sign():
    i_up, i_dn = sloped(0.1, pivot=0.2)
    # worst at 0.5 V, where down is 20.6 uA
    expected = (20 - 20.6) / 20.3 * 100
    assert bench.mismatch_pct(VOUT, i_up, i_dn, 0.2, 0.5) == pytest.approx(expected, abs=1e-6)
    assert bench.mismatch_pct(VOUT, -i_dn, -i_up, 0.2, 0.5) == pytest.approx(-expected, abs=1e-6)


def test_mismatch_worst_in_both_orders():
    i_up, i_dn = sloped(0.1, pivot=0.5)
    # matched at 0.5 V, so the worst is at 0.2 V, where down is 19.4 uA
    expected = (20 - 19.4) / 19.7 * 100
    assert bench.mismatch_pct(VOUT, i_up, i_dn, 0.2, 0.5) == pytest.approx(expected, abs=1e-6)


def test_mismatch_ignores_points_outside_range():
    i_up, i_dn = sloped(0.0)
    i_up = i_up.copy()
    i_up[VOUT < 0.15] *= 2
    assert bench.mismatch_pct(VOUT, i_up, i_dn, 0.2, 0.5) == pytest.approx(0.0, abs=1e-9)
    assert bench.mismatch_pct(VOUT, i_up, i_dn, 0.1, 0.5) == pytest.approx(66.67, abs=0.01)


def test_mismatch_rejects_bad_input():
    i_up, i_dn = sloped(0.1)
    with pytest.raises(bench.MeasureError):
        bench.mismatch_pct(VOUT, i_up[:-1], i_dn, 0.2, 0.5)
    bad = i_dn.copy()
    bad[40] = np.nan
    with pytest.raises(bench.MeasureError):
        bench.mismatch_pct(VOUT, i_up, bad, 0.2, 0.5)
    with pytest.raises(bench.MeasureError):
        bench.mismatch_pct(VOUT, i_up, i_dn, 0.7, 0.8)
    with pytest.raises(bench.MeasureError):
        bench.mismatch_pct(VOUT, np.zeros_like(VOUT), np.zeros_like(VOUT), 0.2, 0.5)


def test_current_at_mid_output():
    i_up, i_dn = sloped(0.1)
    assert bench.current_at(VOUT, i_up, i_dn, 0.35) == pytest.approx(20e-6, rel=1e-9)
    assert bench.current_at(VOUT, i_up, i_dn, 0.45) == pytest.approx(20.1e-6, rel=1e-9)
    with pytest.raises(bench.MeasureError):
        bench.current_at(VOUT, i_up, i_dn, 0.65)


# -----------------------------------------------------------------------------
# Reset charge
# -----------------------------------------------------------------------------
def rectangle(amplitude, start, width, base=0.0):
    time = np.arange(0, 701) * 1e-12
    current = np.full_like(time, base)
    current[(time >= start - 1e-18) & (time <= start + width + 1e-18)] += amplitude
    return time, current


def test_net_charge_known_answer():
    # samples 1 ps apart, so the rectangle gains a 1 ps ramp at each end
    time, current = rectangle(22e-6, 400e-12, 10e-12, base=0.5e-6)
    charge = bench.net_charge(time, current, bench.PULSE_AT, bench.WINDOW)
    assert charge == pytest.approx(22e-6 * 11e-12, rel=1e-6)
    time, current = rectangle(-5e-6, 420e-12, 20e-12, base=-0.2e-6)
    charge = bench.net_charge(time, current, bench.PULSE_AT, bench.WINDOW)
    assert charge == pytest.approx(-5e-6 * 21e-12, rel=1e-6)


def test_net_charge_rejects_bad_input():
    time, current = rectangle(22e-6, 400e-12, 10e-12)
    with pytest.raises(bench.MeasureError):
        bench.net_charge(time[::-1], current, bench.PULSE_AT, bench.WINDOW)
    with pytest.raises(bench.MeasureError):
        bench.net_charge(time[:500], current[:500], bench.PULSE_AT, bench.WINDOW)


def test_reset_charge_file():
    charge = bench.reset_charge_file(CASES / "cp_reset_pulse.txt")
    assert charge == pytest.approx(242e-18, rel=1e-6)


@pytest.mark.parametrize("name", ["cp_reset_garbled.txt", "cp_reset_truncated.txt",
                                  "cp_reset_missing.txt"])
def test_reset_charge_file_fails(name):
    with pytest.raises(sim.SimError):
        bench.reset_charge_file(CASES / name)


# -----------------------------------------------------------------------------
# LOCKED filter resistance
# -----------------------------------------------------------------------------
def filter_step(resistance, c1, c2, current=2e-6, start=1e-9, stop=9e-9):
    """vctrl and zero of an ideal two-capacitor filter after a current step."""
    total = c1 + c2
    tau = resistance * c1 * c2 / total
    u_end = current * resistance * c1 / total
    time = np.arange(0, stop + 1e-15, 2e-12)
    since = np.clip(time - start, 0, None)
    u = u_end * (1 - np.exp(-since / tau))
    zero = 0.35 + (current * since - c2 * u) / total
    return time, zero + u, zero


@pytest.mark.parametrize("values", [(15e3, 0.46e-12, 0.025e-12), (20e3, 0.5e-12, 0.04e-12),
                                    (12e3, 0.37e-12, 0.02e-12)])
def test_step_filter_known_answer(values):
    time, vctrl, zero = filter_step(*values)
    found = bench.step_filter(time, vctrl, zero, 2e-6, 1e-9)
    assert found == pytest.approx(values, rel=0.01)


def test_step_filter_scales_with_current():
    # the same waveform read with half the current gives twice the resistance
    time, vctrl, zero = filter_step(15e3, 0.46e-12, 0.025e-12)
    resistance, c1, c2 = bench.step_filter(time, vctrl, zero, 1e-6, 1e-9)
    assert resistance == pytest.approx(30e3, rel=0.01)
    assert c1 + c2 == pytest.approx(0.2425e-12, rel=0.01)


def test_step_filter_rejects_swapped_and_bad_input():
    time, vctrl, zero = filter_step(15e3, 0.46e-12, 0.025e-12)
    with pytest.raises(bench.MeasureError):
        bench.step_filter(time, zero, vctrl, 2e-6, 1e-9)
    with pytest.raises(bench.MeasureError):
        bench.step_filter(time, vctrl, zero, -2e-6, 1e-9)
    with pytest.raises(bench.MeasureError):
        bench.step_filter(time, vctrl, zero, 2e-6, 8.99e-9)
    with pytest.raises(bench.MeasureError):
        bench.step_filter(time, np.full_like(time, 0.35), np.full_like(time, 0.35), 2e-6, 1e-9)
    bad = vctrl.copy()
    bad[1000] = np.nan
    with pytest.raises(bench.MeasureError):
        bench.step_filter(time, bad, zero, 2e-6, 1e-9)


def test_step_filter_file():
    resistance, c1, c2 = bench.step_filter_file(CASES / "cp_filter_step.txt")
    assert resistance == pytest.approx(15e3, rel=0.01)
    assert c1 == pytest.approx(0.46e-12, rel=0.01)
    assert c2 == pytest.approx(0.025e-12, rel=0.02)


@pytest.mark.parametrize("name", ["cp_filter_step_garbled.txt", "cp_filter_step_truncated.txt",
                                  "cp_filter_step_missing.txt"])
def test_step_filter_file_fails(name):
    with pytest.raises(sim.SimError):
        bench.step_filter_file(CASES / name)


# -----------------------------------------------------------------------------
# Start-up settling
# -----------------------------------------------------------------------------
def settling(rep_at, dum_at, stop=30e-9, step=5e-12, tol=0.005):
    """out at 0.35 V; rep and dum start 0.3 V low and close on out linearly,
    each crossing the tolerance at its own time."""
    time = np.arange(0, stop + step / 2, step)
    out = np.full_like(time, 0.35)

    def follower(at):
        gap = np.clip(0.3 * (1 - time / at * (0.3 - tol) / 0.3), 0, None)
        return out - gap
    return time, out, follower(rep_at), follower(dum_at)


def test_settle_time_known_answer_and_worst_in_both_orders():
    time, out, rep, dum = settling(4e-9, 9e-9)
    assert bench.settle_time(time, out, [rep, dum], 0.005) == pytest.approx(9e-9, abs=10e-12)
    assert bench.settle_time(time, out, [dum, rep], 0.005) == pytest.approx(9e-9, abs=10e-12)
    time, out, rep, dum = settling(9e-9, 4e-9)
    assert bench.settle_time(time, out, [rep, dum], 0.005) == pytest.approx(9e-9, abs=10e-12)


def test_settle_time_counts_a_late_excursion():
    time, out, rep, dum = settling(4e-9, 4e-9)
    rep = rep.copy()
    rep[(time > 20e-9) & (time < 21e-9)] -= 0.02     # leaves the band, then returns
    assert bench.settle_time(time, out, [rep, dum], 0.005) == pytest.approx(21e-9, abs=10e-12)


def test_settle_time_fails_when_never_settled_or_garbled():
    time, out, rep, dum = settling(4e-9, 60e-9)      # dum still 0.1 V off at the end
    with pytest.raises(bench.MeasureError):
        bench.settle_time(time, out, [rep, dum], 0.005)
    with pytest.raises(bench.MeasureError):
        bench.settle_time(time, out, [], 0.005)
    bad = rep.copy()
    bad[100] = np.nan
    with pytest.raises(bench.MeasureError):
        bench.settle_time(time, out, [bad, dum], 0.005)
    with pytest.raises(bench.MeasureError):
        bench.settle_time(time, out, [rep[:-1], dum], 0.005)


def write_table(path, columns, names):
    lines = [" ".join(f"{n:<17}" for n in names)]
    lines += [" ".join(f"{v: .10e}" for v in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def test_startup_file(tmp_path):
    time, out, rep, dum = settling(3e-9, 7e-9)
    path = tmp_path / "cp_startup.txt"
    write_table(path, [time, out, rep, dum], ["time", "v(out)", "v(xcp.rep)", "v(xcp.dum)"])
    assert bench.startup_file(path) == pytest.approx(7e-9, abs=10e-12)


def test_startup_file_fails(tmp_path):
    time, out, rep, dum = settling(3e-9, 7e-9)
    path = tmp_path / "cp_startup.txt"
    write_table(path, [time, out, rep], ["time", "v(out)", "v(xcp.rep)"])
    with pytest.raises(sim.SimError):
        bench.startup_file(path)
    text = (CASES / "cp_reset_garbled.txt").read_text()
    path.write_text(text)
    with pytest.raises((sim.SimError, bench.MeasureError)):
        bench.startup_file(path)
    with pytest.raises((sim.SimError, OSError)):
        bench.startup_file(tmp_path / "missing.txt")
