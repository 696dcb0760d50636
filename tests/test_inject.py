# =============================================================================
# test_inject.py         known-answer cases for the realignment transfer
# =============================================================================
import numpy as np
import pytest

import inject
import sim


def rows_for(beta, zero, count=8, span=0.5):
    phases = np.linspace(-span / 2, span / 2, count) + zero
    return sorted((p, -beta * (p - zero), 0.0, 45e-12) for p in phases)


@pytest.mark.parametrize("beta, zero", [(0.4, -0.025), (0.25, 0.03)])
def test_zero_work_of_linear_transfer(beta, zero):
    found = inject.zero_work(rows_for(beta, zero))
    assert found[0] == pytest.approx(zero, abs=1e-9)
    assert found[1] == pytest.approx(beta, rel=1e-6)


def test_zero_work_ignores_unstable_crossing():
    # a transfer that grows the error has no stable zero
    rows = [(p, 0.3 * p, 0.0, 45e-12) for p in np.linspace(-0.2, 0.2, 8)]
    assert inject.zero_work(sorted(rows)) is None


def test_zero_work_picks_the_crossing_nearest_zero():
    # period of half a cycle: crossings at -0.02 and 0.48
    phases = np.linspace(-0.45, 0.45, 10)
    rows = sorted((p, -0.1 * np.sin(2 * np.pi * 2 * (p + 0.02)), 0.0, 45e-12) for p in phases)
    found = inject.zero_work(rows, periodic=True)
    assert found[0] == pytest.approx(-0.02, abs=0.01)
    assert found[1] > 0


def synthetic_table(shift_cycles, period=1 / 4.8e9, copies=inject.COPIES, stop=3.4e-9):
    """Free and injected rings as sine pairs; copy j jumps by shift_cycles[j]
    200 ps after its reference edge, and its replica crosses 80 ps after it."""
    t = np.arange(0, stop, 0.5e-12)
    table = {"time": t}
    times = [inject.FIRST + period * j / copies for j in range(copies)]
    for j in range(copies + 1):
        phase = 2 * np.pi * t / period
        if j < copies:
            phase = phase + 2 * np.pi * shift_cycles[j] * (t > times[j] + 200e-12)
        table[f"v(ph0_{j})"] = np.sin(phase)
        table[f"v(ph4_{j})"] = -np.sin(phase)
        at = times[j] if j < copies else 10.0
        centre = at + 80e-12
        ramp = np.clip((t - centre) / 20e-12 + 0.5, 0, 1)
        table[f"v(rep_{j})"] = ramp
        table[f"v(repb_{j})"] = 1 - ramp
        pulse = ((t > centre - 22e-12) & (t < centre + 22e-12)).astype(float) * 0.7
        table[f"v(inj_{j})"] = pulse
        table[f"v(rt_{j})"] = 0.7 * np.clip((t - centre - 30e-12) / 10e-12 + 0.5, 0, 1)
    # free ring's crossing stage: rises 25 ps after each rising ph0 crossing
    free = np.sin(2 * np.pi * (t - 25e-12) / period)
    table[f"v(tap0_{copies})"] = 0.7 * (free > 0)
    return table, times


def test_transfer_reads_known_jumps_with_sign():
    shifts = np.linspace(-0.05, 0.05, inject.COPIES)
    table, times = synthetic_table(shifts)
    rows = inject.transfer(table, 0.7, 1 / 4.8e9, times)
    got = sorted(r[1] for r in rows)
    assert got == pytest.approx(sorted(shifts), abs=2e-3)


def test_transfer_reads_phase_at_the_replica_crossing():
    # the free ring's rising crossings sit at whole periods, so a replica
    # crossing 80 ps after FIRST + j T/8 lies that far after an edge: the
    # ring leads by (FIRST + 80 ps) / T + j / 8 cycles, wrapped
    period = 1 / 4.8e9
    table, times = synthetic_table(np.zeros(inject.COPIES), period)
    rows = inject.transfer(table, 0.7, period, times)
    expected = [((at + 80e-12) / period + 0.5) % 1 - 0.5 for at in times]
    assert sorted(r[0] for r in rows) == pytest.approx(sorted(expected), abs=2e-3)
    assert all(r[2] == pytest.approx(0.0, abs=1e-12) for r in rows)
    assert all(r[3] == pytest.approx(44e-12, abs=1e-12) for r in rows)


def test_transfer_reads_the_jump_where_asked():
    # every copy jumps 0.02 cycle at 200 ps and a further 0.01 at 1.6 ns
    # after its edge, so two periods after the pulse read 0.02 and eight
    # periods read 0.03
    period = 1 / 4.8e9
    table, times = synthetic_table(np.full(inject.COPIES, 0.02), period, stop=5.2e-9)
    for j, at in enumerate(times):
        t = table["time"]
        phase = 2 * np.pi * (t / period + 0.02 * (t > at + 200e-12) + 0.01 * (t > at + 1.6e-9))
        table[f"v(ph0_{j})"], table[f"v(ph4_{j})"] = np.sin(phase), -np.sin(phase)
    early = inject.transfer(table, 0.7, period, times)
    later = inject.transfer(table, 0.7, period, times, settle=8)
    assert [r[1] for r in early] == pytest.approx([0.02] * inject.COPIES, abs=2e-3)
    assert [r[1] for r in later] == pytest.approx([0.03] * inject.COPIES, abs=2e-3)


def test_transfer_fails_without_ring_edges():
    table, times = synthetic_table(np.zeros(inject.COPIES))
    table["v(ph0_0)"] = np.zeros_like(table["time"])
    table["v(ph4_0)"] = np.ones_like(table["time"])
    with pytest.raises(Exception):
        inject.transfer(table, 0.7, 1 / 4.8e9, times)


def test_transfer_fails_on_a_run_cut_before_its_edges():
    # the last copy's pulse ends at 1.48 ns; settling and four edges reach
    # about 1.48 + 6 x 0.208 = 2.73 ns, so a run stopped at 2.6 ns is short
    table, times = synthetic_table(np.zeros(inject.COPIES))
    keep = table["time"] < 2.6e-9
    short = {name: values[keep] for name, values in table.items()}
    with pytest.raises(sim.SimError, match="fewer than"):
        inject.transfer(short, 0.7, 1 / 4.8e9, times)
    assert len(inject.transfer(table, 0.7, 1 / 4.8e9, times)) == inject.COPIES
    # read before the next reference edge, the whole run is short
    with pytest.raises(sim.SimError, match="fewer than"):
        inject.transfer(table, 0.7, 1 / 4.8e9, times, settle=8)


def test_transfer_fails_without_a_pulse():
    table, times = synthetic_table(np.zeros(inject.COPIES))
    table["v(inj_3)"] = np.zeros_like(table["time"])
    with pytest.raises(Exception):
        inject.transfer(table, 0.7, 1 / 4.8e9, times)


def test_stage_delays_known_answer():
    table, times = synthetic_table(np.zeros(inject.COPIES))
    replica, ring = inject.stage_delays(table, 0.7, times)
    assert replica == pytest.approx(30e-12, abs=0.5e-12)
    assert ring == pytest.approx(25e-12, abs=0.5e-12)


def test_stage_delays_dead_replica_stage_fails():
    table, times = synthetic_table(np.zeros(inject.COPIES))
    table["v(rt_2)"] = np.zeros_like(table["time"])
    with pytest.raises(Exception):
        inject.stage_delays(table, 0.7, times)


# -----------------------------------------------------------------------------
# Placement of the reference edges
# -----------------------------------------------------------------------------
def test_placement_puts_crossings_at_the_asked_phase():
    period = 250e-12
    edges = 0.1e-9 + period * np.arange(12)
    times, found = inject.placement(edges, 120e-12, [-0.25, 0.0, 0.25], 1.0e-9)
    assert found == pytest.approx(period)
    crossings = np.array(times) + 120e-12
    # phase: how far after a ring edge the crossing falls, in cycles
    lead = ((crossings - 0.1e-9) / period + 0.5) % 1 - 0.5
    assert lead == pytest.approx([-0.25, 0.0, 0.25], abs=1e-9)
    assert min(times) > 1.0e-9


def test_placement_needs_ring_edges():
    with pytest.raises(ValueError):
        inject.placement([1e-9, 1.2e-9], 100e-12, [0.0], 1e-9)
