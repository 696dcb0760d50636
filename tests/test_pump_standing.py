# =============================================================================
# test_pump_standing.py    known-answer cases for the standing-charge bench
# =============================================================================
import numpy as np
import pytest

import pump_standing as bench
import sim
from deck_checks import check_deck, without_param

TREF = bench.TREF
VDD = 0.7


def pulses(t, starts, widths, vdd=VDD, edge=10e-12):
    """Trapezoid pulses of full swing, with width at vdd / 2."""
    v = np.zeros_like(t)
    for start, width in zip(starts, widths):
        v = np.maximum(v, vdd * np.clip((t - start + edge / 2) / edge, 0, 1)
                       * np.clip((start + width + edge / 2 - t) / edge, 0, 1))
    return v


# -----------------------------------------------------------------------------
# Charge and widths
# -----------------------------------------------------------------------------
def test_period_charges_known_steps_and_sign():
    t = np.linspace(0, 3 * TREF, 3001)
    vctrl = 0.35 + 1e-4 * np.floor(t / TREF) - 2e-4 * (t > 2.5 * TREF)
    samples = np.array([0.5, 1.5, 2.7]) * TREF
    charges = bench.period_charges(t, vctrl, vctrl, samples, 0.3e-12, 0.1e-12)
    assert charges == pytest.approx([40e-18, -40e-18], abs=1e-21)


def test_period_charges_counts_both_capacitors_before_they_settle():
    # 40 aC into C2 alone, not yet shared with C1: vctrl holds 1 mV more
    t = np.linspace(0, 2 * TREF, 2001)
    vctrl = 0.35 + 1e-3 * (t > TREF)
    zero = np.full_like(t, 0.35)
    charges = bench.period_charges(t, vctrl, zero, [0.5 * TREF, 1.5 * TREF], 0.36e-12, 0.04e-12)
    assert charges == pytest.approx([40e-18], abs=1e-21)


def test_period_charges_rejects_bad_input():
    t = np.linspace(0, TREF, 11)
    with pytest.raises(bench.MeasureError):
        bench.period_charges(t, np.full(11, np.nan), np.zeros(11), [0, TREF / 2], 1e-12, 1e-12)
    with pytest.raises(bench.MeasureError):
        bench.period_charges(t, np.zeros(11), np.zeros(11), [0, 2 * TREF], 1e-12, 1e-12)
    with pytest.raises(bench.MeasureError):
        bench.period_charges(t, np.zeros(10), np.zeros(11), [0, TREF / 2], 1e-12, 1e-12)


def test_window_charge_of_a_pulse():
    t = np.linspace(0, 1e-9, 1001)
    current = np.where((t > 0.2e-9) & (t < 0.3e-9), 6e-6, 0.0)
    assert bench.window_charge(t, current, 0.1e-9, 0.5e-9) == pytest.approx(600e-18, rel=0.02)
    with pytest.raises(bench.MeasureError):
        bench.window_charge(t, current, 0.5e-9, 2e-9)


def test_pulse_widths_known_and_missing():
    t = np.linspace(0, 2 * TREF, 50001)
    v = pulses(t, [0.1e-9, TREF + 0.1e-9], [30e-12, 35e-12])
    widths = bench.pulse_widths(t, v, VDD / 2, [0.0, TREF], TREF / 2)
    assert widths == pytest.approx([30e-12, 35e-12], abs=0.1e-12)
    with pytest.raises(bench.MeasureError):
        bench.pulse_widths(t, v, VDD / 2, [0.5e-9], TREF / 2)


# -----------------------------------------------------------------------------
# Fit and input skew
# -----------------------------------------------------------------------------
def test_standing_fit_known_line():
    excess = np.array([-8, -4, 0, 4]) * 1e-12
    charges = 6e-6 * excess + 28e-18
    slope, intercept = bench.standing_fit(excess, charges)
    assert slope == pytest.approx(6e-6, rel=1e-9)
    assert intercept == pytest.approx(28e-18, rel=1e-9)
    # a negative standing charge keeps its sign
    assert bench.standing_fit(excess, charges - 56e-18)[1] == pytest.approx(-28e-18, rel=1e-9)


def test_standing_fit_rejects_reversed_and_narrow():
    excess = np.array([-8, -4, 0, 4]) * 1e-12
    with pytest.raises(bench.MeasureError):
        bench.standing_fit(excess, -6e-6 * excess)
    with pytest.raises(bench.MeasureError):
        bench.standing_fit([1e-12, 1.5e-12], [1e-18, 2e-18])
    with pytest.raises(bench.MeasureError):
        bench.standing_fit(excess, [0.0, 1e-18, np.nan, 2e-18])


def test_input_skew_sign():
    t = np.linspace(0, 2 * TREF, 50001)
    ref = pulses(t, [0.5e-9, 0.5e-9 + TREF], [1e-9, 1e-9])
    fb = pulses(t, [0.52e-9, 0.52e-9 + TREF], [1e-9, 1e-9])
    assert bench.input_skew(t, ref, fb, VDD, 0.0) == pytest.approx(20e-12, abs=0.1e-12)
    assert bench.input_skew(t, fb, ref, VDD, 0.0) == pytest.approx(-20e-12, abs=0.1e-12)
    with pytest.raises(bench.MeasureError):
        bench.input_skew(t, ref, fb, VDD, 3 * TREF)


# -----------------------------------------------------------------------------
# A whole run's table
# -----------------------------------------------------------------------------
def synthetic_table(excess, standing, c_total, leak=0.0):
    """Two periods: up and down pulses of the given excess, a pump of 6 uA
    through the up and down switch vectors, vctrl stepping by the charge."""
    t = np.arange(0, 3 * TREF, 0.5e-12)
    edges = np.array([0.5e-9, 0.5e-9 + TREF])
    up = pulses(t, edges + 0.1e-9, [20e-12 + excess] * 2)
    dn = pulses(t, edges + 0.1e-9, [20e-12] * 2)
    sigma = 2e-12
    dump = sum(np.exp(-0.5 * ((t - e - 0.2e-9) / sigma) ** 2) for e in edges)
    i_up = 6e-6 * up / VDD + standing * dump / (sigma * np.sqrt(2 * np.pi))
    i_dn = -6e-6 * dn / VDD
    total = i_up + i_dn + leak
    vctrl = 0.35 + np.cumsum(total) * 0.5e-12 / c_total
    table = {"time": t, "v(vctrl)": vctrl, "v(xfilter.zero)": vctrl, "v(up)": up, "v(dn)": dn}
    for _, vector, _ in bench.PATHS:
        table[vector] = np.zeros_like(t)
    table["@n.xcp.nsu_o[ideff]"] = -i_up
    table["@n.xcp.nsd_o[ideff]"] = -i_dn
    table["@n.xfilter.npv_n[iseff]"] = np.full_like(t, -leak)
    return table, edges


def test_read_run_charge_and_paths():
    c_total = 0.38e-12
    table, edges = synthetic_table(-5e-12, 28e-18, c_total, leak=1e-9)
    excess, charge, paths, _, _ = bench.read_run(table, VDD, 0.9 * c_total, 0.1 * c_total, edges)
    assert excess == pytest.approx(-5e-12, abs=0.05e-12)
    assert charge == pytest.approx(6e-6 * -5e-12 + 28e-18 + 2.5e-18, abs=1e-18)
    continuous, edge = paths["filter preset switch"]
    assert continuous == pytest.approx(2.5e-18, rel=1e-3)
    assert edge == pytest.approx(0.0, abs=1e-21)
    assert sum(paths["pump up switch"]) == pytest.approx(6e-6 * 15e-12 + 28e-18, rel=0.03)


def test_read_run_rejects_missing_vector():
    table, edges = synthetic_table(0.0, 0.0, 0.38e-12)
    del table["@n.xbias.nvcp[igtot]"]
    with pytest.raises(bench.MeasureError):
        bench.read_run(table, VDD, 0.36e-12, 0.02e-12, edges)


def test_deck_renders_with_every_setting():
    text = sim.render("pump_standing.sp", {"skew7": 1e-12, "vctrl0": 0.367, "stop": 40e-9},
                      sim.netlist(bench.CELLS), bench.control("x.txt"))
    assert "@n.xcp.nsu_o[ideff]" in text
    with pytest.raises(sim.SimError):
        sim.render("pump_standing.sp", {"no_such": 1}, "", "")


def test_one_run_rejects_wrong_skew_count(tmp_path):
    with pytest.raises(bench.MeasureError):
        bench.one_run(tmp_path, "x", [0.0] * 3, 0.367)


def test_deck_title_banner_and_analysis():
    check_deck("pump_standing.sp",
               "pump standing-charge deck: PFD, pump and filter on real edges at set skews",
               ["tran"])


def test_deck_without_a_skew_fails(tmp_path, monkeypatch):
    without_param(tmp_path, monkeypatch, "pump_standing.sp", "skew7")
    with pytest.raises(sim.SimError):
        sim.render("pump_standing.sp", {"skew7": 1e-12}, "", "")
