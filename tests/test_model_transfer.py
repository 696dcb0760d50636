# =============================================================================
# test_model_transfer.py  whole-cycle realignment law, hold and handover
# =============================================================================
import numpy as np
import pytest

import model_bench
from model import loop, params, sequence


# -----------------------------------------------------------------------------
# Whole-cycle law
# -----------------------------------------------------------------------------
def whole_cycle(**changes):
    """A law measured at eight points from -0.45 to +0.45 cycle of a zero
    at +0.05, strong on the retard side and turning over on the advance
    side: the jump rises through zero between -0.25 and -0.15 from it."""
    offsets = (-0.45, -0.35, -0.25, -0.15, 0.15, 0.25, 0.35, 0.45)
    jumps = (-0.02, -0.03, -0.01, 0.01, -0.06, -0.08, -0.07, -0.04)
    values = dict(beta=0.25, zero_work=0.05,
                  transfer_phase=tuple(0.05 + x for x in offsets), transfer_jump=jumps)
    values.update(changes)
    return params.typical().with_values(**values)


def test_law_on_each_side_of_the_zero():
    p = whole_cycle()
    # linear within 0.05 cycle: -beta times the offset
    assert loop.realign_jump(p, 0.05 + 0.04) == pytest.approx(-0.01)
    assert loop.realign_jump(p, 0.05 - 0.04) == pytest.approx(0.01)
    # retard side, halfway between the points at +0.25 and +0.35
    assert loop.realign_jump(p, 0.05 + 0.30) == pytest.approx(-0.075)
    # advance side, halfway from the linear edge (+0.0125 at -0.05) to -0.15
    assert loop.realign_jump(p, 0.05 - 0.1) == pytest.approx(0.01125)
    # across the far side: -0.45 and +0.45 are a tenth of a cycle apart
    assert loop.realign_jump(p, 0.05 + 0.48) == pytest.approx(-0.034)
    assert loop.realign_jump(p, 0.05 - 0.48) == pytest.approx(-0.026)
    # one cycle on, the same jump
    assert loop.realign_jump(p, 1.05 - 0.1) == pytest.approx(0.01125)


def test_law_changes_sign_where_the_points_cross():
    p = whole_cycle()
    # -0.01 at -0.25 and +0.01 at -0.15: zero halfway, at -0.2 from the zero,
    # the only rise, so the lead side slips there a cycle on
    assert loop.realign_jump(p, 0.05 - 0.2) == pytest.approx(0.0, abs=1e-12)
    lag, lead = loop.slip_phases(p)
    assert lag == pytest.approx(-0.2, abs=1e-3)
    assert lead == pytest.approx(0.8, abs=1e-3)


def test_slip_phases_on_each_side():
    # a law that repeats every half cycle, as a pulse acting on both edges
    # of the differential ring gives: rises at -0.2 and +0.3 from the zero
    offsets = (-0.45, -0.35, -0.25, -0.15, 0.15, 0.25, 0.35, 0.45)
    jumps = (0.01, -0.06, -0.04, 0.02, -0.06, -0.04, 0.02, 0.01)
    p = whole_cycle(transfer_phase=tuple(0.05 + x for x in offsets), transfer_jump=jumps)
    lag, lead = loop.slip_phases(p)
    assert lag == pytest.approx(-0.25 + 0.1 * 0.04 / 0.06, abs=1e-3)
    assert lead == pytest.approx(0.25 + 0.1 * 0.04 / 0.06, abs=1e-3)
    # a law that only retards away from the zero rises at the linear edge
    retarding = whole_cycle(transfer_jump=(-0.02,) * 4 + (-0.06,) * 4)
    lag, lead = loop.slip_phases(retarding)
    assert lag == pytest.approx(-0.05 - 0.1 * 0.0125 / 0.0325, abs=1e-3)
    assert lead == pytest.approx(1 + lag, abs=1e-3)


def test_linear_law_slips_half_a_cycle_away():
    linear = params.typical().with_values(beta=0.25, zero_work=0.05)
    lag, lead = loop.slip_phases(linear)
    assert lag == pytest.approx(-0.5, abs=1e-3) and lead == pytest.approx(0.5, abs=1e-3)


def test_hold_ranges_are_the_largest_jump_of_each_sign():
    p = whole_cycle()
    advance, retard = loop.hold_range(p)
    # +0.0125 cycle at the linear edge on the lag side, -0.08 at +0.25
    assert advance == pytest.approx(0.0125 * p.fref, rel=1e-3)
    assert retard == pytest.approx(0.08 * p.fref, rel=1e-3)
    swapped = whole_cycle(transfer_jump=(-0.02, -0.03, 0.06, 0.01, -0.01, -0.02, -0.07, -0.04))
    advance, retard = loop.hold_range(swapped)
    assert advance == pytest.approx(0.06 * p.fref, rel=1e-3)
    assert retard == pytest.approx(0.07 * p.fref, rel=1e-3)


def test_measured_rows_wrap_to_within_half_a_cycle_of_the_zero():
    rows = [(0.48, -0.02, 0, 0), (-0.2, 0.01, 0, 0), (0.1, -0.05, 0, 0)]
    wrapped = model_bench.whole_cycle(rows, -0.07)
    assert [round(r[0], 9) for r in wrapped] == [-0.52, -0.2, 0.1]
    assert [r[1] for r in wrapped] == [-0.02, 0.01, -0.05]
    assert model_bench.whole_cycle(rows[::-1], -0.07) == wrapped


@pytest.mark.parametrize("flip", [False, True])
def test_law_takes_near_rows_outside_the_span_and_apart_from_wide_ones(flip):
    zero = -0.04
    near = [(-0.14, 0.02, 0, 0), (-0.04, 0.0, 0, 0), (0.06, -0.03, 0, 0), (0.46, 0.01, 0, 0)]
    wide = [(0.065, -0.031, 0, 0), (-0.54, 0.012, 0, 0)]
    if flip:
        near, wide = near[::-1], wide[::-1]
    # -0.04 is the zero itself, +0.06 lies 0.005 from a wide row, and +0.46
    # lies 0.0 from -0.54 a cycle on; only -0.14 is taken
    assert model_bench.law_rows(near, wide, zero) == [(-0.14, 0.02, 0, 0)]


def test_wide_points_cover_both_sides_out_to_045():
    offsets = np.array(model_bench.REALIGN_WIDE)
    assert len(offsets) >= 8
    assert offsets.min() == pytest.approx(-0.45) and offsets.max() == pytest.approx(0.45)
    assert np.all(np.abs(offsets) > params.LINEAR_SPAN)


# -----------------------------------------------------------------------------
# Handover
# -----------------------------------------------------------------------------
def still_pump(p):
    """TRACK with a pump too weak to move vctrl, so the ring runs free at the
    preset and the phase walks by its frequency error each edge."""
    return p.with_values(zero_work=0.0, icp_track=1e-30)


def offset_scale(p, cycles_per_edge):
    """Ring speed that runs the chosen band at the preset that many output
    cycles a reference period away from N x fref."""
    return (p.fout + cycles_per_edge * p.fref) / loop.band_frequency(p, p.band)


def test_handover_of_a_known_sequence():
    # 0.001 cycle an edge stays within the 10 ps wide threshold (0.048
    # cycle) for 48 edges, so TRACK hands over after its 32 and the phase
    # there is 0.032 cycle, the frequency error 0.4 MHz
    p = still_pump(params.typical())
    phase, frequency = sequence.handover_errors(p, [offset_scale(p, 0.001)], phases=1)
    assert phase[0] == pytest.approx(0.032, rel=1e-9)
    assert frequency[0] == pytest.approx(0.4e6, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_handover_worst_of_each_side(order, monkeypatch):
    p = still_pump(params.typical())
    scales = [offset_scale(p, 0.001), offset_scale(p, -0.0005)][::order]
    monkeypatch.setattr(sequence, "target_scales", lambda params, positions: np.array(scales))
    found = sequence.handover(p, phases=1)
    assert found.phase_lead == pytest.approx(0.032, rel=1e-9)
    assert found.phase_lag == pytest.approx(-0.016, rel=1e-9)
    assert found.fast == pytest.approx(0.4e6, rel=1e-6)
    assert found.slow == pytest.approx(0.2e6, rel=1e-6)


def test_large_signal_margins():
    p = whole_cycle()
    values = model_bench.large_signal(p)
    advance, retard = loop.hold_range(p)
    assert values["hold_advance_mhz"] == pytest.approx(advance / 1e6)
    assert values["handover_slow_margin_mhz"] == pytest.approx(
        values["hold_advance_mhz"] - values["handover_slow_mhz"])
    assert values["slip_lag_deg"] == pytest.approx(-0.2 * 360, abs=0.5)
    assert values["handover_lag_margin_deg"] == pytest.approx(
        values["handover_lag_deg"] - 0.05 * 360 - values["slip_lag_deg"])


@pytest.mark.parametrize("pfd_zero", [0.05, 0.08, 0.02])
def test_step_hold_from_the_settled_phase(pfd_zero):
    # The law rises through zero at -0.2 cycle from its zero (+0.05), which
    # the linear part reaches at -0.15; the lead side's point lies past +0.45.
    p = whole_cycle(pfd_zero=pfd_zero)
    values = model_bench.large_signal(p)
    lag, lead = loop.slip_phases(p)
    settled = model_bench.settled_phase(p)
    assert settled == pytest.approx(pfd_zero)
    assert values["step_hold_late_deg"] == pytest.approx((pfd_zero - 0.05 - lag) * 360)
    assert values["step_hold_early_deg"] == pytest.approx((lead - pfd_zero + 0.05) * 360)
    assert values["step_hold_late_deg"] == pytest.approx((0.2 + pfd_zero - 0.05) * 360, abs=0.5)
    # a PFD that parks the ring on the lead side widens the late side by as much
    assert values["step_hold_late_deg"] + values["step_hold_early_deg"] == pytest.approx(
        (lead - lag) * 360)
