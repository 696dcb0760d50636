# =============================================================================
# test_loop_deck.py      plain decks of the loop bench
# =============================================================================
import pytest

import loop
import sim
from deck_checks import check_deck, settings, without_param


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def test_ring_deck():
    text = check_deck("loop_ring.sp", "loop bench free ring at one band and control voltage",
                      ["tran"])
    declared = sim.deck_params(text)
    assert set(loop.ring_params(11, 0.35, 3.6e-9, 0.5)) <= declared
    assert set(loop.ring_params(11, 0.35, 3.6e-9)) <= declared


def test_top_deck():
    text = check_deck("loop_top.sp", "loop bench whole multiplier with its logic inputs in LOCKED",
                      ["tran"])
    params = loop.top_params(8, 26, 0.34, 10e-9, 3e-9, 1e-9, 15e-9, 3e-12, 0.5)
    assert set(params) <= sim.deck_params(text)


def test_preset_deck():
    check_deck("loop_preset.sp", "loop bench preset tap of the filter", ["tran"])


def test_ring_params_of_a_band():
    params = loop.ring_params(11, 0.347254, 7.2e-9, 0.50312)
    assert [params[f"band{bit}"] for bit in range(6)] == [1, 1, 0, 1, 0, 0]
    assert (params["vctrl"], params["stop"], params["vrep0"]) == ("0.34725", "7.2000e-09", "0.5031")
    assert params["vrep_set"] == 1
    # no vrep: the replica supply starts at the held ring's operating point
    assert loop.ring_params(11, 0.35, 3.6e-9)["vrep_set"] == 0


def test_top_params_enable_the_pump_after_its_time():
    params = loop.top_params(12, 11, 0.35, 10e-9, 3e-9, 1e-9, 2e-9)
    assert params["cp_on"] == "2.00000e-09"
    assert (params["n_sel0"], params["n_sel1"]) == (0, 1)
    # the pilots keep the pump off, which the deck takes from cp_on = 0
    assert loop.top_params(12, 11, 0.35, 10e-9, 3e-9, 1e-9, None)["cp_on"] == 0
    text = sim.deck_text("loop_top.sp")
    assert ".if (cp_on > 0)" in text
    assert "pwl(0 0 {cp_on} 0 {cp_on+20p} {vdd})" in text


def test_render_sets_params_after_the_deck():
    deck = loop.ring_deck(11, 0.35, 3.6e-9, 0.5031)
    lines = deck.splitlines()
    assert lines[0] == "loop bench free ring at one band and control voltage"
    assert lines[-1] == ".end"
    default = lines.index(".param vrep0    = 0.5031")
    assert lines.index(".param vrep0 = 0.5031") > default
    first = lines.index(".param vrep_set = 1")
    assert lines.index(".param vrep_set = 1", first + 1) > first
    assert "wrdata out.txt v(ph0) v(ph4) v(vtop)" in deck
    assert "jacamar_done" in deck


def test_missing_param_fails(tmp_path, monkeypatch):
    without_param(tmp_path, monkeypatch, "loop_ring.sp", "vrep0")
    with pytest.raises(sim.SimError, match="vrep0"):
        loop.ring_deck(11, 0.35, 3.6e-9, 0.5031)


def test_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "DECK_DIR", tmp_path)
    with pytest.raises(sim.SimError, match="missing deck"):
        loop.ring_deck(11, 0.35, 3.6e-9)


# -----------------------------------------------------------------------------
# Renderer
# -----------------------------------------------------------------------------
def test_deck_params_reads_every_name():
    text = "title\n.param a=1 b = {a*2}\n.param  c_d   = 3p\nv1 a 0 {a}\n.if (a == 1)\n.endif\n"
    assert sim.deck_params(text) == {"a", "b", "c_d"}
    # continuations join, comments and names inside expressions do not count
    text = "title\n.PARAM a=1\n* .param b=2\n+ c = 3\n.param d={a==1 ? e : 2}\n"
    assert sim.deck_params(text) == {"a", "c", "d"}


def test_render_writes_numbers_to_12_digits_and_strings_as_given(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param a=1 b=2 c=3\nr1 x 0 {a}\n.op\n.end\n")
    text = sim.render(deck, {"a": 1 / 3, "B": "0.5000", "c": 7}, "")
    assert settings(text) == {"a": "0.333333333333", "B": "0.5000", "c": "7"}


@pytest.mark.parametrize("text", [
    "title\n.param a=1\n.op\n",
    "title\n.param a=1\n.end\n.op\n.end\n",
    ".end\n",
])
def test_render_needs_one_end_at_the_end(tmp_path, text):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    with pytest.raises(sim.SimError, match=".end"):
        sim.render(deck, {}, "")


# -----------------------------------------------------------------------------
# Reference step
# -----------------------------------------------------------------------------
def test_reference_steps_early_from_its_edge():
    early = loop.late_step(-45.0, 1 / 4.8e9)
    params = loop.top_params(12, 11, 0.35, 110e-9, 3e-9, 1e-9, 15e-9, 4e-12, 0.5,
                             late_edge=20, late_early=early)
    assert params["ref_steps"] == 20
    assert float(params["ref_late"]) == pytest.approx(3e-9 + 20 * loop.TREF - early, abs=1e-15)
    edges = loop.reference_edges(3e-9, 22, 20, early)
    assert edges[19] == pytest.approx(3e-9 + 19 * loop.TREF)
    assert edges[20] == pytest.approx(float(params["ref_late"]), abs=1e-15)
    assert edges[21] - edges[20] == pytest.approx(loop.TREF)


def test_pilot_reference_has_no_step_before_its_stop():
    params = loop.top_params(12, 11, 0.35, 4.6e-9, 4.2e-9, 1e-9, None)
    assert float(params["ref_late"]) > 4.6e-9 + loop.TREF


def test_reference_step_too_large_fails():
    with pytest.raises(ValueError):
        loop.top_params(12, 11, 0.35, 110e-9, 3e-9, 1e-9, 15e-9, late_edge=20,
                        late_early=loop.TREF / 2)
    with pytest.raises(ValueError):
        loop.top_params(12, 11, 0.35, 110e-9, 3e-9, 1e-9, 15e-9, late_edge=0,
                        late_early=20e-12)


def test_reference_source_is_split_at_the_step():
    text = sim.deck_text("loop_top.sp")
    assert "pulse(0 {vdd} {ref_first} 30p 30p {tref/2-30p} {tref} {ref_steps})" in text
    assert "pulse(0 {vdd} {ref_late} 30p 30p {tref/2-30p} {tref})" in text
    # both sources in series between ref_src and ground, then 50 ohm
    lines = [line.split() for line in text.splitlines() if line.startswith(("vref", "rref"))]
    nodes = {line[0]: (line[1], line[2]) for line in lines}
    assert nodes["vref"] == ("ref_src", "ref_mid")
    assert nodes["vref_late"] == ("ref_mid", "0")
    assert nodes["rref"] == ("ref_src", "ref_in")


def test_top_deck_leaves_out_the_idle_readout():
    deck = loop.top_deck(12, 11, 0.35, 10e-9, 3e-9, 1e-9, 2e-9, step=4e-12)
    instances = [line.split()[0].lower() for line in sim.statements(deck)]
    assert "xdac" not in instances and "xcmp" not in instances
    for kept in ("xring", "xpulse", "xdiv", "xpfd", "xcp", "xfilter", "xmon"):
        assert kept in instances
    assert "dac.sp" not in deck and "comparator.sp" not in deck


def test_monitor_load_deck():
    text = check_deck("monitor_load.sp",
                      "monitor load bench: idle monitor on the four output clocks", ["tran"])
    lines = [line.split() for line in sim.statements(text)]
    # gated off, on its own supply, each pin behind a 0 V probe from its clock
    assert ["ven", "mon_en", "0", "0"] in lines
    monitor = next(words for words in lines if words[0] == "xmon")
    assert monitor[1:] == ["pin_i", "pin_q", "pin_ib", "pin_qb", "mon_en", "avg", "vddmon",
                           "0", "monitor"]
    for pin, probe in loop.MONITOR_PROBES.items():
        assert [probe, pin, "pin_" + pin[3:], "0"] in lines
        assert any(words[0].startswith("xbuf") and words[2] == pin for words in lines)
    assert set(loop.MONITOR_PROBES) == set(loop.MONITOR_PINS)


def test_top_deck_puts_capacitors_in_place_of_the_idle_monitor():
    load = {"ck_i": 0.42e-15, "ck_q": 0.43e-15, "ck_ib": 0.44e-15, "ck_qb": 0.45e-15}
    deck = loop.top_deck(12, 11, 0.35, 10e-9, 3e-9, 1e-9, 2e-9, step=4e-12,
                         monitor_load=load)
    lines = [line.split() for line in sim.statements(deck)]
    instances = [words[0].lower() for words in lines]
    assert "xmon" not in instances and "monitor.sp" not in deck
    caps = {words[1]: float(words[3]) for words in lines if words[0].startswith("Cmon_")}
    assert caps == pytest.approx(load, rel=1e-4)
    # inside the top level, on its vss
    top = deck.index(".subckt jacamar")
    assert top < deck.index("Cmon_ck_i") < deck.index(".ends", top)


def test_monitor_stand_in_needs_every_pin_and_a_gate_sized_value():
    with pytest.raises(ValueError, match="pins"):
        loop.monitor_stand_in({"ck_i": 0.4e-15})
    with pytest.raises(ValueError):
        loop.monitor_stand_in({pin: 4e-12 for pin in loop.MONITOR_PINS})
    with pytest.raises(ValueError):
        loop.monitor_stand_in({pin: -0.4e-15 for pin in loop.MONITOR_PINS})


def test_stand_in_for_a_kept_instance_fails():
    with pytest.raises(sim.SimError, match="kept"):
        sim.top_level(("xdac",), {"xmon": "Cx ck_i vss 1f"})


def test_top_level_without_an_unknown_instance_fails():
    with pytest.raises(sim.SimError, match="xnone"):
        sim.top_level(("xnone",))


def test_top_level_drops_continuation_lines():
    text = sim.top_level(("xring",))
    lines = sim.statements(text)
    assert not any(line.lower().startswith("xring") for line in lines)
    # the ring instance's continuation carried its phase nodes
    assert not any("ph5 ph6 ph7 vss ring" in line for line in lines)
    assert any(line.lower().startswith("xbias") for line in lines)


def test_aimed_control_stops_before_the_step_and_alters_its_source():
    text = loop.aimed_control(50.3e-9, 0.665)
    lines = text.splitlines()
    assert lines[0] == ".control" and lines[-1] == ".endc"
    assert "stop when time > 5.030000e-08" in lines
    # the run resumes only after the aim has been loaded and the source altered
    order = [next(i for i, line in enumerate(lines) if line.startswith(word))
             for word in ("run", "wrdata part.txt", "shell", "load aim.raw", "alter", "resume",
                          "wrdata out.txt", "echo jacamar_done")]
    assert order == sorted(order)
    alter = next(line for line in lines if line.startswith("alter"))
    values = alter.split("= [")[1].split("]")[0].split()
    # the same seven PULSE values as the deck's vref_late, the delay from the aim
    assert values == ["0", "0.665", "$late_at", "3e-11", "3e-11", "1.22e-09", "2.5e-09"]
    deck = sim.deck_text("loop_top.sp")
    source = next(line for line in deck.splitlines() if line.startswith("vref_late"))
    assert "pulse(0 {vdd} {ref_late} 30p 30p {tref/2-30p} {tref})" in source
    assert "late_aim.py" in next(line for line in lines if line.startswith("shell"))
