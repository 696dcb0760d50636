# =============================================================================
# test_late_aim.py       known-answer cases for the aimed reference step
# =============================================================================
import json

import numpy as np
import pytest

import late_aim
import sim

PERIOD = 1 / 4.8e9
TREF = 2.5e-9
LARGEST = TREF / 2 - 60e-12


def settling_ring(settled_deg, residual_deg, decay, count=20, first=3e-9):
    """Pulse centres one reference period apart and the ring's crossings,
    with the ring's phase before pulse k at settled + residual x decay^k
    (positive: the ring leads). Returns the pulses, the crossings and the
    phase of each edge in cycles."""
    pulses = first + TREF * np.arange(count)
    phases = (settled_deg + residual_deg * decay ** np.arange(count)) / 360
    ring = []
    for k, (pulse, phase) in enumerate(zip(pulses, phases)):
        start = pulse - phase * PERIOD - 11 * PERIOD
        ring.extend(start + PERIOD * np.arange(12))
    return pulses, np.array(ring), phases


@pytest.mark.parametrize("settled, residual", [(-20.0, -19.0), (-5.0, 25.0)])
def test_aim_lands_the_step_from_the_settled_estimate(settled, residual):
    pulses, ring, _ = settling_ring(settled, residual, 0.85, count=21)
    shape = 0.85 ** np.arange(21)
    found = late_aim.aim(pulses[:20], ring, shape, 20, -45 / 360, PERIOD, 2, 60e-12,
                         LARGEST)
    assert found["settled_cycles"] * 360 == pytest.approx(settled, abs=0.05)
    predicted = settled + residual * 0.85 ** 20
    assert found["predicted_cycles"] * 360 == pytest.approx(predicted, abs=0.05)
    # the step takes the ring from its predicted phase to 45 deg behind settled
    assert found["early_s"] == pytest.approx((predicted - settled + 45) / 360 * PERIOD,
                                             abs=0.1e-12)


def test_aim_of_a_settled_ring_is_the_whole_step():
    pulses, ring, _ = settling_ring(-12.0, 0.0, 0.85, count=20)
    shape = 0.85 ** np.arange(21)
    found = late_aim.aim(pulses, ring, shape, 20, -45 / 360, PERIOD, 2, 60e-12, LARGEST)
    assert found["early_s"] == pytest.approx(PERIOD / 8, abs=0.1e-12)


def test_aim_fails_on_a_run_off_its_count_or_a_wrong_step():
    pulses, ring, _ = settling_ring(-12.0, 10.0, 0.85, count=20)
    shape = 0.85 ** np.arange(21)
    with pytest.raises(ValueError, match="pulses before the step"):
        late_aim.aim(pulses[:19], ring, shape, 20, -45 / 360, PERIOD, 2, 60e-12, LARGEST)
    with pytest.raises(ValueError, match="late"):
        late_aim.aim(pulses, ring, shape, 20, 45 / 360, PERIOD, 2, 60e-12, LARGEST)
    with pytest.raises(ValueError, match="model response"):
        late_aim.aim(pulses, ring, shape[:20], 20, -45 / 360, PERIOD, 2, 60e-12, LARGEST)
    # a ring already 200 deg behind would need the reference stepped late
    far, ring_far, _ = settling_ring(-12.0, -400.0, 0.999, count=20)
    with pytest.raises(ValueError, match="outside"):
        late_aim.aim(far, ring_far, 0.999 ** np.arange(21), 20, -45 / 360, PERIOD, 2,
                     60e-12, LARGEST)


def test_settled_estimate_of_a_settled_model_or_an_unlike_run():
    phases = np.array([0.2, 0.1, 0.05, -0.02, -0.03, -0.031, -0.029])
    # the model has settled: the last three phases stand for the settled phase
    flat = np.full(8, 1e-4)
    assert late_aim.settled_estimate(phases, flat, 0) == pytest.approx((-0.03, 0.0))
    # a response of a hundredth of the run's moves fits a scale far outside
    small = phases / 100
    small = np.append(small, small[-1])
    assert late_aim.settled_estimate(phases, small, 0) == pytest.approx((-0.03, 0.0))


def test_settled_estimate_needs_three_edges_and_finite_values():
    with pytest.raises(ValueError, match="3 or more"):
        late_aim.settled_estimate([0.1, 0.2, 0.3], [1.0, 0.5, 0.25], 1)
    with pytest.raises(ValueError, match="finite"):
        late_aim.settled_estimate([0.1, np.nan, 0.3, 0.2], [1.0, 0.5, 0.25, 0.1], 0)


def test_raw_text_is_read_back_as_one_vector():
    text = late_aim.raw_text("ref_late", 52.96875e-9)
    lines = text.splitlines()
    assert "No. Variables: 2" in lines and "No. Points: 1" in lines
    assert float(lines[-1].split()[-1]) == pytest.approx(52.96875e-9, rel=1e-12)


def write_run(tmp_path, settled, residual, decay):
    """A wrdata table of a settling ring and its pulses, as the loop run
    leaves it at the step's stop: differential signals crossing at the
    ring's crossings and at the pulses."""
    pulses, ring, _ = settling_ring(settled, residual, decay, count=20)
    t = np.arange(1.0e-9, pulses[-1] + 0.3e-9, 0.5e-12)
    ring_wave = np.sin(2 * np.pi * np.interp(t, ring, np.arange(len(ring))))
    pulse_wave = np.sin(2 * np.pi * (t - pulses[0]) / TREF)
    table = tmp_path / "part.txt"
    header = "time v(xdut.ph0) v(xdut.ph4) v(xdut.rep) v(xdut.repb)"
    np.savetxt(table, np.column_stack([t, ring_wave, -ring_wave, pulse_wave, -pulse_wave]),
               header=header, comments="")
    return table


def aim_args(tmp_path, table, decay):
    """late_aim.main's arguments for a request on a response of the given
    decay, the step on edge 20 aimed 45 deg late."""
    request = {"late_edge": 20, "aim_cycles": -45 / 360, "period": PERIOD, "pump_start": 2,
               "pulse_fit": 60e-12, "largest": LARGEST, "first_pulse_after": 1e-9,
               "ref_step_edge": 53e-9, "shape": (decay ** np.arange(21)).tolist()}
    (tmp_path / "request.json").write_text(json.dumps(request))
    return [str(table), str(tmp_path / "request.json"), str(tmp_path / "aim.raw"),
            str(tmp_path / "result.json")]


def test_main_writes_the_aim_and_fails_on_a_garbled_table(tmp_path):
    table = write_run(tmp_path, -10.0, 8.0, 0.85)
    header = "time v(xdut.ph0) v(xdut.ph4) v(xdut.rep) v(xdut.repb)"
    args = aim_args(tmp_path, table, 0.85)
    assert late_aim.main(args) == 0
    result = json.loads((tmp_path / "result.json").read_text())
    assert result["ref_late"] == pytest.approx(53e-9 - result["early_s"], abs=1e-18)
    assert 0 < result["early_s"] < LARGEST

    table.write_text(header + "\n1e-9 0.1 x 0.2 0.3 0.4\n2e-9 0.1 0.1 0.2 0.3 0.4\n")
    (tmp_path / "aim.raw").unlink()
    with pytest.raises(sim.SimError):
        late_aim.main(args)
    assert not (tmp_path / "aim.raw").exists()


def test_main_writes_its_reason_when_the_aim_cannot_be_placed(tmp_path):
    # a ring 150 deg behind its settled phase at the step needs the
    # reference stepped late, which the aim refuses
    table = write_run(tmp_path, -12.0, -300.0, 0.999)
    args = aim_args(tmp_path, table, 0.999)
    assert late_aim.refusal(tmp_path) is None
    assert late_aim.main(args) == 1
    assert not (tmp_path / "aim.raw").exists()
    reason = late_aim.refusal(tmp_path)
    assert reason.startswith("aimed step of -") and "outside 0 to" in reason
