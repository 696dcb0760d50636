# =============================================================================
# test_comparator_deck.py  the comparator bench's deck
# =============================================================================
import re

import pytest

import comparator_bench as cb
import sim
from deck_checks import check_deck, numbers


def test_deck_title_analysis_and_end():
    text = check_deck(cb.DECK, "comparator bench: input ramps at three common modes, both swaps",
                      ["tran"])
    assert "wrdata ramps.txt" in text and "echo jacamar_done" in text


def test_ramp_has_every_level():
    text = cb.DECK.read_text()
    body = text[text.index(".subckt ramp"):text.index(".ends")]
    # two points a level, up and back down
    assert len(re.findall(r"\{at\(\d+\)", body)) == 2 * 2 * cb.STEPS
    assert numbers(text)["steps"] == cb.STEPS
    for a in range(len(cb.COMMON)):
        for swap in cb.SWAPS:
            assert f"v(out{a}{swap}) v(xcmp{a}{swap}.outp)" in text


def test_script_params_are_in_the_deck():
    text = cb.DECK.read_text()
    for stiff in (False, True):
        params = cb.params(stiff)
        assert set(params) <= sim.deck_params(text)
        assert params["stiff"] == int(stiff)
    found = numbers(text)
    literal = {k: v for k, v in cb.params(False).items() if k != "stop"}
    assert {k: found[k] for k in literal} == pytest.approx(literal, rel=1e-12)
    deck, stop = cb.deck(None, True)
    assert stop == pytest.approx((4 * cb.STEPS / 2 + 0.75) * cb.CLOCK)
    assert ".param stiff = 1\n" in deck.split(".endc")[-1]
    assert ".temp 85" in cb.deck(85.0, False)[0]


def test_missing_param_fails(tmp_path):
    with pytest.raises(sim.SimError):
        sim.render(cb.DECK, dict(cb.params(False), cm3=0.8), sim.netlist(cb.CELLS))
    cut = tmp_path / "comparator_ramps.sp"
    cut.write_text(cb.DECK.read_text().replace(".param stiff = 0\n", ""))
    with pytest.raises(sim.SimError):
        sim.render(cut, cb.params(True), sim.netlist(cb.CELLS))
