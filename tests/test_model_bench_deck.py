# =============================================================================
# test_model_bench_deck.py  plain decks of the model bench
# =============================================================================
import re

import pytest

import inject
import model_bench
import sim
from deck_checks import check_deck, settings, statements, without_param

VOLTAGES = [0.216, -0.006, 0.003, 0.013, 0.216, 0.509, 0.496, 0.468]
PATH_VALUES = {"ph0": 0.466, "ph4": 0.016, "xtap0.swing": 0.489, "xtap0.mid": 0.074,
               "tap0": 0.351, "xout.mid": 0.708, "ck": 0.0002, "xtap0.diode": 0.272,
               "xtap0.tail": 0.502}


def test_pump_deck():
    check_deck("model_pump.sp", "model bench charge-pump currents at the locked control voltage",
               ["op"])
    deck = model_bench.pump_deck(0.3472537)
    assert settings(deck)["vctrl"] == "0.34725"
    for case in model_bench.PUMP_CASES:
        assert f"print i(vo_{case})" in deck


def test_pump_charge_deck():
    check_deck("model_pump_charge.sp",
               "model bench charge-pump charge against the PFD's excess width", ["tran"])
    deck = model_bench.pump_charge_deck(0.3472537, 10e-12, 0.0)
    found = settings(deck)
    assert (found["vctrl"], found["up_extra"], found["dn_extra"]) == ("0.34725", "1e-11", "0")
    for name in ("v(up)", "v(dn)", "i(vout)"):
        assert name in deck
    # both pulses end together, each starting its extra width early
    text = sim.deck_text("model_pump_charge.sp")
    assert "pulse({vdd} 0 {t_pulse-up_extra} {edge} {edge} {width+up_extra} 1)" in text
    assert "pulse({vdd} 0 {t_pulse-dn_extra} {edge} {edge} {width+dn_extra} 1)" in text


def test_filter_deck():
    check_deck("model_filter.sp", "model bench loop filter charge kick in both modes", ["tran"])
    found = settings(model_bench.filter_deck(0.35))
    assert found["kick_i"] == "4e-05" and found["stop"] == "4.5e-08"


def test_isf_deck_kicks():
    text = check_deck("model_isf.sp", "model bench ring ISF from charge kicks on ph0", ["tran"])
    period = 1 / 4.8e9
    deck, kicks, stop = model_bench.isf_deck(11, 0.35, period)
    found = settings(deck)
    assert float(found["spacing"]) == pytest.approx((model_bench.ISF_GAP + 1 / 24) * period,
                                                     rel=1e-15)
    assert stop == pytest.approx(kicks[-1] + 4 * period)
    # one triangle for every kick the bench reads
    source = [line for line in statements(text) if line.lower().startswith("ikick")][0]
    assert len(re.findall(r"\{2\*charge/base\}", source)) == model_bench.ISF_KICKS == len(kicks)


def test_ring_noise_deck():
    check_deck("model_ring_noise.sp", "model bench ring device noise at one point of the cycle",
               ["op"] + ["noise"] * 8)
    found = settings(model_bench.ring_noise_deck(11, VOLTAGES, 0.5012))
    assert found["ph5_v"] == "0.509000" and found["gain"] == "1e+06"


def test_pump_noise_deck():
    check_deck("model_pump_noise.sp",
               "model bench charge-pump and filter noise at the locked control voltage",
               ["op", "noise", "noise"])
    found = settings(model_bench.pump_noise_deck(0.3472537))
    assert (found["vctrl"], found["vhold"]) == ("0.34725", "0.347254")


def test_path_deck(tmp_path):
    check_deck("model_path.sp", "model bench crossing stage and output buffer held at one instant",
               ["op"] + ["noise"] * 5)
    deck, tags = model_bench.output_path_deck(PATH_VALUES, tmp_path)
    assert tags == ["tp_swing", "tp_mid", "tap0", "ob_mid", "ck"]
    assert settings(deck)["diode_v"] == "0.27200"
    cells = (tmp_path / "path_cells.sp").read_text()
    assert "tp_swing" in cells and "ob_mid" in cells
    for tag in tags:
        assert f"noise v(no_{tag})" in deck


def test_realign_deck():
    check_deck("model_realign.sp",
               "model bench realignment transfer of three pulsed copies and a free one", ["tran"])
    times = [1.14e-9, 1.16e-9, 1.18e-9]
    deck = model_bench.inject.deck(model_bench.REALIGN_DECK, 11, 0.35, (0, 0), 3e-9, times, 0.5)
    assert settings(deck)["ref2"] == "1.180000e-09"
    # one pulsed copy for each phase the bench places
    assert len(times) == len(model_bench.REALIGN_PHASES)
    with pytest.raises(sim.SimError, match="pulsed copies"):
        model_bench.inject.deck(model_bench.REALIGN_DECK, 11, 0.35, (0, 0), 3e-9, times[:2], 0.5)


def test_whole_cycle_deck():
    times = [1.2e-9 + 0.02e-9 * k for k in range(len(model_bench.REALIGN_WIDE))]
    deck = model_bench.inject.deck(model_bench.WIDE_DECK, 11, 0.35, (0, 0), 3e-9, times, 0.5,
                                   step=model_bench.REALIGN_STEP)
    found = settings(deck)
    assert found["ref7"] == "1.340000e-09" and found["step"] == "4.000e-12"
    # the free copy is the last, and every copy starts at the ring's vtop
    assert "v(ph0_8)" in deck and "v(vtop_8)" in deck
    assert deck.count("{vtop0}") == len(times) + 1
    with pytest.raises(sim.SimError, match="pulsed copies"):
        model_bench.inject.deck(model_bench.WIDE_DECK, 11, 0.35, (0, 0), 3e-9, times[:7], 0.5)


@pytest.mark.parametrize("start_deck", ["model_realign.sp", "inject_transfer.sp",
                                        "model_realign_step.sp"])
def test_every_copy_starts_through_its_own_resistor(start_deck):
    # a shared 1 kohm into every ring's start input delays the release with
    # the number of copies, and the pulses then land off their aimed phases
    text = sim.deck_text(start_deck)
    rings = re.findall(r"^xring_(\d+) \S+ \S+ (\S+) ", text, re.M)
    assert rings and all(node == f"start_{j}" for j, node in rings)
    for j, _ in rings:
        assert re.search(rf"^rst_{j}\s+sts\s+start_{j}\s+1k$", text, re.M)


@pytest.mark.parametrize("name, param, build", [
    ("model_pump.sp", "vctrl", lambda: model_bench.pump_deck(0.35)),
    ("model_filter.sp", "kick_width", lambda: model_bench.filter_deck(0.35)),
    ("model_isf.sp", "spacing", lambda: model_bench.isf_deck(11, 0.35, 2e-10)),
    ("model_ring_noise.sp", "ph7_v", lambda: model_bench.ring_noise_deck(11, VOLTAGES, 0.5)),
    ("model_pump_noise.sp", "vhold", lambda: model_bench.pump_noise_deck(0.35)),
])
def test_missing_param_fails(tmp_path, monkeypatch, name, param, build):
    without_param(tmp_path, monkeypatch, name, param)
    with pytest.raises(sim.SimError, match=param):
        build()


def test_path_deck_missing_param_fails(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    deck_dir = tmp_path / "decks"
    deck_dir.mkdir()
    without_param(deck_dir, monkeypatch, "model_path.sp", "tail_v")
    with pytest.raises(sim.SimError, match="tail_v"):
        model_bench.output_path_deck(PATH_VALUES, folder)


def test_step_deck_holds_a_pulsed_copy_for_each_step_point():
    check_deck("model_realign_step.sp",
               "model bench realignment transfer of four pulsed copies and a free one", ["tran"])
    times = [1.0e-9 + 50e-12 * j for j in range(len(model_bench.STEP_WIDE))]
    deck = inject.deck(model_bench.STEP_DECK, 11, 0.35, (0, 0), 4e-9, times, 0.5, step=4e-12)
    found = settings(deck)
    assert found["ref3"] == "1.150000e-09" and found["step"] == "4.000e-12"
    assert "v(tap0_4)" in deck and deck.count("{vtop0}") == len(times) + 1
    with pytest.raises(sim.SimError, match="pulsed copies"):
        inject.deck(model_bench.STEP_DECK, 11, 0.35, (0, 0), 4e-9, times * 2, 0.5)


def test_pfd_deck():
    check_deck("model_realign_pfd.sp",
               "model bench PFD zero of one pulsed copy behind the divider and pump", ["tran"])
    deck = model_bench.pfd_deck(12, 11, 0.3472537, 0.5012, 3.05e-9, 0.76e-9, 3.5e-9)
    found = settings(deck)
    assert (found["n_sel0"], found["n_sel1"]) == ("0", "1")
    assert (found["ref_at"], found["release"], found["stop"]) == ("3.050000e-09",
                                                                 "7.600000e-10", "3.5000e-09")
    assert (found["vtop0"], found["vrep0"], found["vctrl"]) == ("0.5012", "0.4992", "0.34725")
    for name in ("v(up)", "v(dn)", "v(rep)", "v(repb)", "v(ph0)", "v(ph4)"):
        assert name in deck


def test_pfd_deck_missing_param_fails(tmp_path, monkeypatch):
    without_param(tmp_path, monkeypatch, "model_realign_pfd.sp", "release")
    with pytest.raises(sim.SimError, match="release"):
        model_bench.pfd_deck(12, 11, 0.35, 0.5, 3.05e-9, 0.76e-9, 3.5e-9)
