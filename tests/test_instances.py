# =============================================================================
# test_instances.py        instance nodes against subcircuit ports
# =============================================================================
from pathlib import Path

import pytest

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
