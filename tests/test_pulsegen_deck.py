# =============================================================================
# test_pulsegen_deck.py    the pulse generator bench's deck
# =============================================================================
import re

import pytest

import pulsegen_bench as pb
import sim
from deck_checks import check_deck, numbers, replica_tap_loads, statements


def test_deck_title_analysis_and_end():
    text = check_deck(pb.DECK, "pulsegen bench: reference buffer and pulse generator in nine cases",
                      ["tran"])
    assert "wrdata out.txt" in text and "echo jacamar_done" in text


def test_script_params_are_in_the_deck():
    text = pb.DECK.read_text()
    params = pb.params()
    assert set(params) <= sim.deck_params(text)
    # one copy in the deck for each case, and none more
    copies = {n for n in sim.deck_params(text) if re.match(r"c\d+_", n)}
    assert copies == {n for n in params if re.match(r"c\d+_", n)}
    assert len(copies) == 4 * len(pb.CASES)
    for index in range(len(pb.CASES)):
        assert f"v(inj{index}) v(rep{index}) v(repb{index})" in text
    found = numbers(text)
    literal = {k: v for k, v in params.items() if k != "stop"}
    assert {k: found[k] for k in literal} == pytest.approx(literal, rel=1e-12)
    deck = pb.deck()
    assert deck.splitlines()[0] == text.splitlines()[0]
    assert deck.rstrip().endswith(f".param c8_en = {pb.CASES[8][3]}\n.end")


def test_missing_param_fails(tmp_path):
    with pytest.raises(sim.SimError):
        sim.render(pb.DECK, dict(pb.params(), c9_vtop=0.45), sim.netlist(pb.CELLS))
    cut = tmp_path / "pulsegen_tran.sp"
    cut.write_text(pb.DECK.read_text().replace("  c4_vtop = 0.35", ""))
    with pytest.raises(sim.SimError):
        sim.render(cut, pb.params(), sim.netlist(pb.CELLS))


def test_replica_taps_carry_the_pfd_input_only():
    # the outbuf that hung on ref_tap is gone from the top level
    loads = replica_tap_loads(statements(pb.DECK.read_text()))
    assert loads == {f"xtap{k}": [("c", "{1.5f*cscale}")] for k in range(len(pb.CASES))}
