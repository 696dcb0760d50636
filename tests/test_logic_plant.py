# =============================================================================
# test_logic_plant.py      known answers of the plant around the logic
# =============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import params as model_params  # noqa: E402
from model.plant import (Plant, PlantError, dac_voltage, ideal_reading,  # noqa: E402
                         xor_average)

TREF = 2.5e-9
VDD = 0.7

# controls of each mode, N = 12, pw = 00
FREE = dict(ring_en=1, start=0, div_rst=0, band=8, n_sel=0b10, pw=0b00, inj_en=0,
            cp_en=0, cp_hi=0, locked=0, preset=1, mon_en=0, swap=0, cmp_clk=0, code=0)
TRACK = dict(FREE, preset=0, cp_en=1)
LOCKED = dict(TRACK, inj_en=1, cp_hi=1, locked=1)


def law(ratio):
    """Every call gives Params in which band 8 runs at ratio x 4.8 GHz."""
    def params_for(n):
        base = model_params.typical(n)
        return base.with_values(band_codes=(8, 9),
                                band_freqs=(base.fout * ratio, base.fout * ratio / 1.025))
    return params_for


def rising(events, signal="div_clk"):
    return [time for time, name, level in events if name == signal and level == 1]


def run(plant, values, periods):
    edges = []
    for period in range(periods):
        edges += [period * TREF + t for t in rising(plant.advance(values))]
    return edges


# -----------------------------------------------------------------------------
# Divider
# -----------------------------------------------------------------------------
def test_edge_at_target_leads_by_the_release_phase():
    plant = Plant(1, params_for=law(1.0), release_phase=0.5)
    edges = rising(plant.advance(FREE))
    # half an output cycle early: 2.5 ns - 0.5 / 4.8 GHz
    assert edges == [pytest.approx(TREF - 0.5 / 4.8e9, abs=0.2e-12)]
    assert rising(plant.advance(FREE)) == [pytest.approx(TREF - 0.5 / 4.8e9, abs=0.2e-12)]


@pytest.mark.parametrize("ratio, count", [(1.05, 67.2), (0.95, 60.8)])
def test_edges_in_64_periods_follow_the_ring(ratio, count):
    plant = Plant(2, params_for=law(ratio))
    assert abs(len(run(plant, FREE, 64)) - count) <= 1


@pytest.mark.parametrize("ratio", [0.5, 2.3])
def test_forced_ratio_counts(ratio):
    plant = Plant(3, forced_ratio=ratio)
    edges = run(plant, dict(FREE, div_rst=1), 64)
    assert abs(len(edges) - 64 * ratio) <= 1


def test_no_edges_while_held():
    for held in (dict(FREE, div_rst=1), dict(FREE, start=1), dict(FREE, ring_en=0)):
        assert run(Plant(4, params_for=law(1.0)), held, 8) == []
    assert run(Plant(4, forced_ratio=0), FREE, 8) == []


def test_release_restarts_the_count():
    plant = Plant(5, params_for=law(1.0), release_phase=0.25)
    run(plant, FREE, 3)
    assert run(plant, dict(FREE, div_rst=1), 2) == []
    # first edge on the N-th ring edge after release
    assert rising(plant.advance(FREE)) == [pytest.approx(TREF - 0.25 / 4.8e9, abs=0.2e-12)]


# -----------------------------------------------------------------------------
# Wide flag
# -----------------------------------------------------------------------------
def wide_after(phase, values):
    plant = Plant(6, params_for=law(1.0), release_phase=phase)
    events = plant.advance(values)
    return [level for _, name, level in events if name == "wide"]


def test_wide_flag_against_its_threshold():
    # 0.5 cycle is 104 ps, 0.01 cycle is 2 ps, threshold 10 ps
    assert wide_after(0.5, TRACK) == [1]
    assert wide_after(0.01, TRACK) == [0]


def test_injection_shrinks_the_error():
    plant = Plant(7, params_for=law(1.0), release_phase=0.3)
    plant.advance(LOCKED)
    first = abs(float(plant.state.phase))
    plant.advance(LOCKED)
    assert abs(float(plant.state.phase)) < 0.8 * first


# -----------------------------------------------------------------------------
# Comparator and monitor
# -----------------------------------------------------------------------------
def decide(plant, code, swap):
    events = plant.advance(dict(FREE, mon_en=1, code=code, swap=swap, cmp_clk=1))
    plant.advance(dict(FREE, mon_en=1, code=code, swap=swap, cmp_clk=0))
    return plant.cmp_out, events


def test_string_and_average_known_values():
    assert dac_voltage(0, VDD) == pytest.approx(0.35 - 31.5 * 0.0039375)
    assert dac_voltage(63, VDD) == pytest.approx(0.35 + 31.5 * 0.0039375)
    assert xor_average(10.0, VDD) == pytest.approx(0.7 * 100 / 180)
    assert ideal_reading(0.0, VDD) == pytest.approx(62.0)


def test_comparator_offset_flips_with_swap():
    # average 0.3889 V against taps 44 (0.3992 V) and 36 (0.3677 V), offset 12 mV
    plant = Plant(8, params_for=law(1.0), skew_deg=10.0, offset_v=12e-3)
    for _ in range(40):
        plant.advance(dict(FREE, mon_en=1))
    assert decide(plant, 44, 0)[0] == 1
    assert decide(plant, 44, 1)[0] == 0
    assert decide(plant, 36, 1)[0] == 1


def test_comparator_output_follows_swap_at_once():
    plant = Plant(9, params_for=law(1.0), skew_deg=0.0)
    for _ in range(40):
        plant.advance(dict(FREE, mon_en=1))
    assert decide(plant, 10, 0)[0] == 1
    events = plant.advance(dict(FREE, mon_en=1, code=10, swap=1))
    assert [level for _, name, level in events if name == "cmp_out"] == [0]


def test_unsettled_average_reads_low():
    plant = Plant(10, params_for=law(1.0), skew_deg=0.0)
    assert decide(plant, 0, 0)[0] == 0


# -----------------------------------------------------------------------------
# Bad inputs
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("change", [{"band": None}, {"band": 64}, {"n_sel": 0b11},
                                    {"pw": 0b10}, {"swap": 2}, {"code": -1},
                                    {"cmp_clk": True}])
def test_unknown_or_out_of_range_outputs_fail(change):
    with pytest.raises(PlantError):
        Plant(11).advance(dict(FREE, **change))


def test_missing_output_fails():
    values = dict(FREE)
    del values["div_rst"]
    with pytest.raises(PlantError):
        Plant(12).advance(values)


@pytest.mark.parametrize("values", [dict(FREE, cp_en=1), dict(TRACK, inj_en=1),
                                    dict(LOCKED, cp_hi=0), dict(TRACK, cp_en=0)])
def test_mode_mixtures_fail(values):
    with pytest.raises(PlantError):
        Plant(13).advance(values)
