# =============================================================================
# test_divider_deck.py     the divider bench's deck
# =============================================================================
import re

import pytest

import divider_bench as vb
import sim
from deck_checks import check_deck, numbers


def test_deck_title_analysis_and_end():
    text = check_deck(vb.DECK, "divider bench: three TSPC dividers (N = 8, 10, 12) from reset",
                      ["tran"])
    assert re.search(r"^\.tran .* uic$", text, re.MULTILINE)
    assert "wrdata out.txt v(rst)" in text and "echo jacamar_done" in text


def test_select_inputs_match_ratios():
    lines = {line.split()[0]: line.split() for line in vb.DECK.read_text().splitlines()
             if line.startswith("vsel")}
    level = {"0": 0, "{vdd}": 1}
    for ratio, (sel0, sel1) in vb.RATIOS.items():
        assert level[lines[f"vsel0_{ratio}"][3]] == sel0
        assert level[lines[f"vsel1_{ratio}"][3]] == sel1
        assert f"v(clk{ratio}) v(div_pfd{ratio}) v(div_clk{ratio}) i(vsup{ratio})" in vb.DECK.read_text()


def test_script_params_are_in_the_deck():
    text = vb.DECK.read_text()
    params = vb.params(7e9, phase=0.25)
    assert set(params) <= sim.deck_params(text)
    assert params["release"] == pytest.approx(50e-12 + 3.25 / 7e9)
    assert params["stop"] == pytest.approx(params["release"] + 26 / 7e9)
    found = numbers(text)
    literal = {k: v for k, v in vb.params(3.2e9).items() if k not in ("release", "stop")}
    assert {k: found[k] for k in literal} == pytest.approx(literal, rel=1e-12)
    deck, stop, release = vb.deck(7e9, phase=0.25)
    assert (stop, release) == (params["stop"], params["release"])
    assert ".param freq = 7000000000\n" in deck


def test_missing_param_fails(tmp_path):
    with pytest.raises(sim.SimError):
        sim.render(vb.DECK, dict(vb.params(3.2e9), ratio=8), sim.netlist(vb.CELLS))
    cut = tmp_path / "divider_tran.sp"
    cut.write_text(vb.DECK.read_text().replace(".param release = {delay+(3+phase)*period}\n", ""))
    with pytest.raises(sim.SimError):
        sim.render(cut, vb.params(3.2e9), sim.netlist(vb.CELLS))
