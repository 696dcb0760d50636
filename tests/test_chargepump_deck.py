# =============================================================================
# test_chargepump_deck.py  plain decks of the charge pump and filter bench
# =============================================================================
import pytest

import chargepump_bench as bench
import sim
from deck_checks import check_deck, settings, without_param

DECKS = {
    "chargepump_dc.sp":      ("charge pump bench: pump current against held output voltage", "dc"),
    "chargepump_reset.sp":   ("charge pump bench: reset pulse on both switches at a held output", "tran"),
    "chargepump_startup.sp": ("charge pump bench: start-up from a supply ramp with the filter on out", "tran"),
    "chargepump_leak.sp":    ("charge pump bench: filter drift with the pump disabled", "tran"),
    "filter_ac.sp":          ("filter bench: impedance at the control node", "ac"),
    "filter_step.sp":        ("filter bench: current step into the control node", "tran"),
    "filter_hold.sp":        ("filter bench: preset hold under a load current", "op"),
}

# each run kind, its deck and the .param it must not lose
RUNS = [
    ("dc",      "chargepump_dc.sp",      "sweep_stop", lambda w: bench.pump_sweep(w, "up", 1)),
    ("reset",   "chargepump_reset.sp",   "vout",       lambda w: bench.reset_runs(w, 0, [0.2, 0.5])),
    ("startup", "chargepump_startup.sp", "ramp",       lambda w: bench.startup(w, 0.35)),
    ("leak",    "chargepump_leak.sp",    "vstart",     lambda w: bench.leakage_drift(w, 0.2)),
    ("ac",      "filter_ac.sp",          "freq",       lambda w: bench.lock_switch(w, 0.3)),
    ("step",    "filter_step.sp",        "istep",      lambda w: bench.lock_resistance(w, 0.35)),
    ("hold",    "filter_hold.sp",        "iload",      lambda w: bench.preset_hold(w, 7e-6)),
]


class Rendered(Exception):
    pass


def no_ngspice(*args, **kwargs):
    raise AssertionError("a deck test must not start ngspice")


def capture(monkeypatch, call, workdir):
    """The decks a bench function renders, stopped before the first run."""
    decks = []

    def record(deck, workdir, name, timeout=3600):
        decks.append(deck)
        raise Rendered

    monkeypatch.setattr(sim, "run", record)
    with pytest.raises(Rendered):
        call(workdir)
    return decks


@pytest.mark.parametrize("name", sorted(DECKS))
def test_deck_title_analysis_and_end(name):
    title, analysis = DECKS[name]
    text = check_deck(name, title, [analysis])
    assert "echo jacamar_done" in text
    assert ".options method=trap rshunt=1e12" in text


@pytest.mark.parametrize("kind, name, param, call", RUNS)
def test_script_params_are_in_the_deck(tmp_path, monkeypatch, kind, name, param, call):
    deck = capture(monkeypatch, call, tmp_path)[0]
    assert deck.splitlines()[0] == DECKS[name][0]
    found = settings(deck)
    assert param in found
    assert set(found) <= sim.deck_params(sim.deck_text(name))


def test_values_reach_the_deck(tmp_path, monkeypatch):
    vdd = sim.supply()
    found = settings(capture(monkeypatch, lambda w: bench.pump_sweep(w, "dn", 0), tmp_path)[0])
    assert (found["up_on"], found["dn_on"], found["hi_on"]) == ("0", "1", "0")
    assert found["sweep_stop"] == f"{vdd - 0.1:.4f}"

    found = settings(capture(monkeypatch, lambda w: bench.reset_runs(w, 1, [0.275]), tmp_path)[0])
    assert (found["vout"], found["tstop"], found["tstep"]) == ("0.2750", "7e-10", "5e-13")
    assert float(found["t_pulse"]) == bench.PULSE_AT

    found = settings(capture(monkeypatch, lambda w: bench.leakage_drift(w, 0.5), tmp_path)[0])
    assert (found["en_on"], found["vstart"], found["tstop"]) == ("0", "0.5", "1e-07")


def test_stale_table_is_never_read(tmp_path, monkeypatch):
    (tmp_path / "cp_dc.txt").write_text("v-sweep i(vout)\n0.1 1e-6\n0.2 1e-6\n")
    (tmp_path / "cp_dc_up_1.txt").write_text("v-sweep i(vout)\n0.1 1e-6\n0.2 1e-6\n")
    monkeypatch.setattr(sim, "run", lambda *args, **kwargs: ("jacamar_done", 0.0))
    with pytest.raises(sim.SimError, match="no cp_dc.txt"):
        bench.pump_sweep(tmp_path, "up", 1)
    assert not (tmp_path / "cp_dc_up_1.txt").exists()


@pytest.mark.parametrize("kind, name, param, call", RUNS)
def test_missing_param_fails(tmp_path, monkeypatch, kind, name, param, call):
    folder = tmp_path / "decks"
    folder.mkdir()
    without_param(folder, monkeypatch, name, param)
    monkeypatch.setattr(sim, "run", no_ngspice)
    with pytest.raises(sim.SimError, match=param):
        call(tmp_path)


def test_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "DECK_DIR", tmp_path)
    monkeypatch.setattr(sim, "run", no_ngspice)
    with pytest.raises(sim.SimError, match="missing deck"):
        bench.startup(tmp_path, 0.35)
