# =============================================================================
# test_instances.py        instance nodes against subcircuit ports
# =============================================================================
from pathlib import Path

import pytest

import deck_checks
import sim

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = sorted((ROOT / "spice").glob("*.sp"))
DECKS = sorted((ROOT / "benches").glob("*.sp"))


def body(path):
    """A file's statements, less the title line of a bench deck."""
    text = path.read_text()
    if path.parent.name == "benches":
        text = text.partition("\n")[2]
    return sim.statements(text)


def nodes_of(words):
    """Words up to a params: keyword, less name=value pairs."""
    lower = [w.lower() for w in words]
    if "params:" in lower:
        words = words[:lower.index("params:")]
    return [w for w in words if "=" not in w]


def subckt_ports(lines):
    """Port count of every .subckt in lines, by lower-case name."""
    ports = {}
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            if len(words) < 2:
                raise ValueError(f"unnamed subcircuit: {line!r}")
            ports[words[1].lower()] = len(nodes_of(words[2:]))
    return ports


def instance_errors(lines, ports):
    """Instances whose node count differs from their subcircuit's ports.
    An instance of a subcircuit that is not defined raises."""
    errors = []
    for line in lines:
        words = line.split()
        if words[0][0].lower() != "x":
            continue
        nodes = nodes_of(words[1:])
        if not nodes:
            raise ValueError(f"instance without a subcircuit: {line!r}")
        cell = nodes[-1].lower()
        if cell not in ports:
            raise ValueError(f"instance of an undefined subcircuit: {line!r}")
        if len(nodes) - 1 != ports[cell]:
            errors.append(words[0])
    return errors


PROJECT = {}
for block in BLOCKS:
    PROJECT.update(subckt_ports(body(block)))


def test_known_instances():
    lines = [".subckt pair a b vdd vss params: ratio=1", ".ends",
             "xgood n1 n2 vdd 0 pair", "xshort n1 vdd 0 pair",
             "xlong n1 n2 n3 vdd 0 pair", "xparam n1 n2 vdd 0 pair ratio=2"]
    ports = subckt_ports(lines)
    assert ports == {"pair": 4}
    assert instance_errors(lines, ports) == ["xshort", "xlong"]


def test_pump_and_bias_ports():
    assert PROJECT["chargepump"] == 9
    assert PROJECT["bias"] == 6


@pytest.mark.parametrize("lines", [["xlost n1 n2 vdd 0 nowhere"], ["xbare"]])
def test_garbled_instance_fails(lines):
    with pytest.raises(ValueError):
        instance_errors(lines, {"pair": 4})


def test_unnamed_subckt_fails():
    with pytest.raises(ValueError):
        subckt_ports([".subckt"])


@pytest.mark.parametrize("path", BLOCKS + DECKS, ids=lambda p: p.name)
def test_instances_match_ports(path):
    lines = body(path)
    assert instance_errors(lines, {**PROJECT, **subckt_ports(lines)}) == []


# -----------------------------------------------------------------------------
# Crossing stages on the ring
# -----------------------------------------------------------------------------
# Every bench deck with a ring carries the top level's six crossing stages,
# except the noise deck, whose phases are held by sources.
TAPPED_RING_DECKS = ["inject_probe.sp", "inject_transfer.sp", "loop_ring.sp", "model_isf.sp",
                     "model_realign.sp", "model_realign_pfd.sp", "model_realign_step.sp",
                     "quadrature.sp", "ring_band.sp", "ring_startup_tran.sp"]
HELD_RING_DECKS = ["model_ring_noise.sp"]
# decks that load each tap with one capacitor, and what it is
LUMPED_TAPS = {"inject_probe.sp": "3f", "inject_transfer.sp": "3f", "loop_ring.sp": "3f",
               "model_realign.sp": "3f", "model_realign_step.sp": "3f",
               "ring_band.sp": "{2.5f*cscale}", "ring_startup_tran.sp": "{2.5f*cscale}"}
TOP = ROOT / "spice" / "jacamar.sp"

RING = "xring vtop inj start b0 b1 b2 b3 b4 b5 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vss ring\n"
OLD_TOP = RING + """xtap0 ph0 ph4 tap0 vdd vss tapstage
xtap2 ph2 ph6 tap2 vdd vss tapstage
xtap4 ph4 ph0 tap4 vdd vss tapstage
xtap6 ph6 ph2 tap6 vdd vss tapstage
xtapref rep repb ref_tap vdd vss tapstage
xoutI tap0 ck_i vdd vss outbuf
xoutref ref_tap ref_dum vdd vss outbuf
xdivbref ref_tap ref_pfd vdd vss divbuf
cref_dum ref_dum vss 25f
"""
NEW_TAPS = """xtap0 ph0 ph4 tap0 vdd vss tapstage
xtap2 ph2 ph6 tap2 vdd vss tapstage
xtap1 ph1 ph5 tap1 vdd vss tapstage
xtap3 ph3 ph7 tap3 vdd vss tapstage
xtap5 ph5 ph1 tap5 vdd vss tapstage
xtap7 ph7 ph3 tap7 vdd vss tapstage
"""


def test_old_top_level_taps_are_caught():
    errors = deck_checks.ring_tap_errors(sim.statements(OLD_TOP))
    missing = [f"ring 0: no crossing stage on {pair}"
               for pair in ("ph1 over ph5", "ph3 over ph7", "ph5 over ph1", "ph7 over ph3")]
    counts = [f"ring 0: ph{k} carries {0 if k % 2 else 2} crossing-stage inputs" for k in range(8)]
    stray = ["ring 0: xtap4 on ph4 over ph0", "ring 0: xtap6 on ph6 over ph2"]
    assert errors == missing + stray + counts
    # the old replica tap carried a whole outbuf
    loads = deck_checks.replica_tap_loads(sim.statements(OLD_TOP))
    assert loads == {"xtapref": [("divbuf",), ("outbuf", "ref_dum")]}


def test_six_taps_pass_and_a_swapped_or_doubled_one_fails():
    assert deck_checks.ring_tap_errors(sim.statements(RING + NEW_TAPS)) == []
    swapped = NEW_TAPS.replace("xtap5 ph5 ph1", "xtap5 ph1 ph5")
    errors = deck_checks.ring_tap_errors(sim.statements(RING + swapped))
    assert "ring 0: 2 stages on ph1 over ph5" in errors
    assert "ring 0: no crossing stage on ph5 over ph1" in errors
    doubled = NEW_TAPS + "xtap9 ph3 ph7 tap9 vdd vss tapstage\n"
    errors = deck_checks.ring_tap_errors(sim.statements(RING + doubled))
    assert errors == ["ring 0: 2 stages on ph3 over ph7",
                      "ring 0: ph3 carries 3 crossing-stage inputs",
                      "ring 0: ph7 carries 3 crossing-stage inputs"]
    # a second ring without its stages is caught on its own
    second = RING.replace("ph", "qh").replace("xring", "xring2")
    errors = deck_checks.ring_tap_errors(sim.statements(RING + NEW_TAPS + second))
    assert errors and all(e.startswith("ring 1:") for e in errors)


@pytest.mark.parametrize("text", [
    RING + "xtapx ph0 other tapx vdd vss tapstage\n",
    "xring vtop inj start ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vss ring\n",
])
def test_garbled_ring_or_tap_fails(text):
    with pytest.raises(ValueError):
        deck_checks.ring_taps(sim.statements(text))


def test_capacitor_between_two_taps_fails():
    with pytest.raises(ValueError):
        deck_checks.tap_loads(sim.statements(RING + NEW_TAPS + "cbad tap1 tap3 1f\n"))


def test_tap_loads_known_answer():
    text = (RING + NEW_TAPS + "xoutQ tap3 ck_q vdd vss outbuf\nct3 tap3 0 3f\n"
            "xdivb3 tap3 d3 vdd vss divbuf\n")
    loads = deck_checks.tap_loads(sim.statements(text))
    assert loads[0][3] == [("c", "3f"), ("divbuf",), ("outbuf", "ck_q")]
    assert loads[0][1] == [] and sorted(loads[0]) == [0, 1, 2, 3, 5, 7]


def test_every_ring_deck_is_classified():
    with_ring = sorted(path.name for path in DECKS
                       if any(cell == "ring" for _, _, cell in deck_checks.instances(body(path))))
    assert with_ring == sorted(TAPPED_RING_DECKS + HELD_RING_DECKS)


@pytest.mark.parametrize("name", ["jacamar.sp"] + TAPPED_RING_DECKS)
def test_ring_carries_the_six_crossing_stages(name):
    path = TOP if name == "jacamar.sp" else ROOT / "benches" / name
    lines = body(path)
    assert deck_checks.ring_taps(lines)
    assert deck_checks.ring_tap_errors(lines) == []


def test_top_level_tap_loads():
    lines = body(TOP)
    (loads,) = deck_checks.tap_loads(lines)
    outputs = {tap: ck for ck, tap in deck_checks.OUTPUT_TAPS.items()}
    for tap in deck_checks.RING_TAPS:
        expected = [("divbuf",)] + ([("outbuf", outputs[tap])] if tap in outputs else [])
        assert loads[tap] == expected
    assert deck_checks.replica_tap_loads(lines) == {"xtapref": [("divbuf",)]}


@pytest.mark.parametrize("name", ["quadrature.sp", "model_realign_pfd.sp"])
def test_real_next_stages_follow_the_top_level(name):
    lines = body(ROOT / "benches" / name)
    top = body(TOP)
    assert deck_checks.tap_loads(lines) == deck_checks.tap_loads(top)
    assert deck_checks.replica_tap_loads(lines) == {"xtapref": [("divbuf",)]}
    assert "ref_dum" not in " ".join(lines)


@pytest.mark.parametrize("name", sorted(LUMPED_TAPS))
def test_lumped_decks_load_every_tap_alike(name):
    lines = body(ROOT / "benches" / name)
    for loads in deck_checks.tap_loads(lines):
        assert loads == {tap: [("c", LUMPED_TAPS[name])] for tap in deck_checks.RING_TAPS}
    for loads in deck_checks.replica_tap_loads(lines).values():
        assert loads == [("c", LUMPED_TAPS[name])]


def test_isf_deck_output_path_on_tap0():
    (loads,) = deck_checks.tap_loads(body(ROOT / "benches" / "model_isf.sp"))
    assert loads.pop(0) == [("outbuf", "ck")]
    assert loads == {tap: [("c", "3f")] for tap in (1, 2, 3, 5, 7)}


@pytest.mark.parametrize("path", DECKS, ids=lambda p: p.name)
def test_no_outbuf_on_a_replica_tap(path):
    for loads in deck_checks.replica_tap_loads(body(path)).values():
        assert all(load[0] != "outbuf" for load in loads)
