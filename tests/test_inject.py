# =============================================================================
# test_inject.py         known-answer cases for the realignment transfer
# =============================================================================
import numpy as np
import pytest

import inject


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


def synthetic_table(shift_cycles, period=1 / 4.8e9, copies=inject.COPIES):
    """Free and injected rings as sine pairs; copy j jumps by shift_cycles[j]
    at 200 ps after its pulse."""
    t = np.arange(0, 3.4e-9, 0.5e-12)
    table = {"time": t}
    for j in range(copies + 1):
        at = inject.FIRST + period * j / copies if j < copies else inject.FIRST
        phase = 2 * np.pi * t / period
        if j < copies:
            phase = phase + 2 * np.pi * shift_cycles[j] * (t > at + 200e-12)
        table[f"v(ph0_{j})"] = np.sin(phase)
        table[f"v(ph4_{j})"] = -np.sin(phase)
        centre = at + 80e-12
        ramp = np.clip((t - centre) / 20e-12 + 0.5, 0, 1)
        table[f"v(rep_{j})"] = ramp
        table[f"v(repb_{j})"] = 1 - ramp
        pulse = ((t > centre - 22e-12) & (t < centre + 22e-12)).astype(float) * 0.7
        table[f"v(inj_{j})"] = pulse
    return table


def test_transfer_reads_known_jumps_with_sign():
    shifts = np.linspace(-0.05, 0.05, inject.COPIES)
    rows = inject.transfer(synthetic_table(shifts), 0.7, 1 / 4.8e9)
    got = sorted(r[1] for r in rows)
    assert got == pytest.approx(sorted(shifts), abs=2e-3)


def test_transfer_fails_without_ring_edges():
    table = synthetic_table(np.zeros(inject.COPIES))
    table["v(ph0_0)"] = np.zeros_like(table["time"])
    table["v(ph4_0)"] = np.ones_like(table["time"])
    with pytest.raises(Exception):
        inject.transfer(table, 0.7, 1 / 4.8e9)
