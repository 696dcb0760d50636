# =============================================================================
# deck_checks.py         shared checks of the benches' plain decks
# =============================================================================
import re
from pathlib import Path

import sim

ANALYSES = ("tran", "op", "dc", "ac", "noise", "pz", "tf", "sens", "disto", "pss")
DEFAULT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")
NUMBER = re.compile(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}


# -----------------------------------------------------------------------------
# Reading a deck
# -----------------------------------------------------------------------------
def statements(text):
    """Statements of a deck after its title line."""
    return sim.statements(text.partition("\n")[2])


def analyses(text):
    """Analyses of a deck in order: dot lines outside .control, commands inside."""
    found, inside = [], False
    for line in statements(text):
        word = line.split()[0].lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif inside and word in ANALYSES:
            found.append(word)
        elif not inside and word.startswith(".") and word[1:] in ANALYSES:
            found.append(word[1:])
    return found


def defaults(text):
    """Default of every .param as written, by lower-case name."""
    found = {}
    for line in sim.statements(text):
        words = line.split(None, 1)
        if len(words) == 2 and words[0].lower() == ".param":
            for name, value in DEFAULT.findall(words[1]):
                found[name.lower()] = value
    return found


def numbers(text):
    """Defaults that are plain numbers, with their scale suffix applied.
    Expressions are left out."""
    values = {}
    for name, value in defaults(text).items():
        number = NUMBER.fullmatch(value.lower())
        if number:
            values[name] = float(number.group(1)) * SUFFIX.get(number.group(2), 1)
    return values


def settings(deck):
    """Values of the .param lines that sim.render puts after a deck's body,
    ahead of an appended control block."""
    lines = deck.rstrip().splitlines()[:-1]
    if lines and lines[-1].lower() == ".endc":
        lines = lines[:max(i for i, line in enumerate(lines) if line.lower() == ".control")]
    found = []
    for line in reversed(lines):
        match = re.fullmatch(r"\.param (\w+) = (\S+)", line)
        if not match:
            break
        found.append(match.groups())
    return dict(reversed(found))


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------
def check_deck(path, title, analysis):
    """Title line, banner naming the file, the deck's analyses and its .end."""
    text = sim.deck_text(path)
    lines = text.splitlines()
    assert lines[0] == title
    assert lines[1].startswith("* ====") and lines[2].split()[:2] == ["*", Path(path).name]
    assert lines[-1].lower() == ".end"
    assert analyses(text) == analysis
    return text


def without(text, param):
    """A deck's text without the .param line of param, which must be one line."""
    pattern = re.compile(rf"\.param\s+{param}\s*=", re.IGNORECASE)
    lines = text.splitlines()
    kept = [line for line in lines if not pattern.match(line)]
    assert len(kept) == len(lines) - 1
    return "\n".join(kept) + "\n"


def without_param(folder, monkeypatch, name, param):
    """Copies of the decks in folder, where the deck name has lost its .param
    line for param, in place of benches/."""
    for path in sim.DECK_DIR.glob("*.sp"):
        (folder / path.name).write_text(path.read_text())
    (folder / name).write_text(without(sim.deck_text(name), param))
    monkeypatch.setattr(sim, "DECK_DIR", folder)


# -----------------------------------------------------------------------------
# Crossing stages on the ring
# -----------------------------------------------------------------------------
# tap index: the ring phases on its inputs (inp, inn)
RING_TAPS = {0: (0, 4), 2: (2, 6), 1: (1, 5), 3: (3, 7), 5: (5, 1), 7: (7, 3)}
OUTPUT_TAPS = {"ck_i": 1, "ck_q": 3, "ck_ib": 5, "ck_qb": 7}
RING_NODES = 18             # vtop inj start band0..band5 ph0..ph7 vss


def instances(lines):
    """(name, nodes, cell) of every subcircuit instance among statements."""
    found = []
    for line in lines:
        words = line.split()
        if words[0][0].lower() != "x":
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        if len(nodes) < 2:
            raise ValueError(f"instance without nodes: {line!r}")
        found.append((words[0], nodes[:-1], nodes[-1].lower()))
    return found


def ring_taps(lines):
    """Crossing stages on the phases of each ring instance: one dict per
    ring, {(inp phase, inn phase): [(instance, output node), ...]}. A
    crossing stage with one input on a ring phase and the other elsewhere
    raises, and so does a ring instance with the wrong node count."""
    found = instances(lines)
    rings = []
    for name, nodes, cell in found:
        if cell == "ring":
            if len(nodes) != RING_NODES:
                raise ValueError(f"{name}: {len(nodes)} ring nodes, {RING_NODES} expected")
            rings.append({node: k for k, node in enumerate(nodes[9:17])})
    taps = [{} for _ in rings]
    for name, nodes, cell in found:
        if cell != "tapstage":
            continue
        for phases, pairs in zip(rings, taps):
            on = [node in phases for node in nodes[:2]]
            if any(on) and not all(on):
                raise ValueError(f"{name}: one input on a ring phase, one elsewhere")
            if all(on):
                pair = (phases[nodes[0]], phases[nodes[1]])
                pairs.setdefault(pair, []).append((name, nodes[2]))
    return taps


def ring_tap_errors(lines):
    """What departs from the six crossing stages of RING_TAPS on every ring:
    a missing or doubled pair, a pair that is not in the table, or a phase
    that carries other than two inputs (odd) or one (even)."""
    errors = []
    expected = set(RING_TAPS.values())
    for index, pairs in enumerate(ring_taps(lines)):
        named = lambda pair: f"ph{pair[0]} over ph{pair[1]}"
        for pair in sorted(expected - set(pairs)):
            errors.append(f"ring {index}: no crossing stage on {named(pair)}")
        for pair, stages in sorted(pairs.items()):
            if pair not in expected:
                errors.append(f"ring {index}: {stages[0][0]} on {named(pair)}")
            elif len(stages) > 1:
                errors.append(f"ring {index}: {len(stages)} stages on {named(pair)}")
        inputs = [0] * 8
        for pair, stages in pairs.items():
            for phase in pair:
                inputs[phase] += len(stages)
        for phase, count in enumerate(inputs):
            if count != (2 if phase % 2 else 1):
                errors.append(f"ring {index}: ph{phase} carries {count} crossing-stage inputs")
    return errors


def node_loads(lines, node, driver):
    """What hangs on a node besides its driver: ('c', value) for a capacitor
    to ground, (cell,) for an instance input, and (cell, output) for an
    outbuf, sorted."""
    loads = []
    for line in lines:
        words = line.split()
        if words[0] == driver:
            continue
        if words[0][0].lower() == "c" and len(words) >= 4 and node in words[1:3]:
            other = words[2] if words[1] == node else words[1]
            if other not in ("0", "vss"):
                raise ValueError(f"{words[0]}: capacitor between {node} and {other}")
            loads.append(("c", words[3]))
    for name, nodes, cell in instances(lines):
        if name != driver and node in nodes:
            loads.append((cell, nodes[1]) if cell == "outbuf" else (cell,))
    return sorted(loads)


def tap_loads(lines):
    """Loads of the ring taps of each ring instance, by tap index."""
    index = {pair: k for k, pair in RING_TAPS.items()}
    found = []
    for pairs in ring_taps(lines):
        loads = {}
        for pair, stages in pairs.items():
            if pair in index and len(stages) == 1:
                name, out = stages[0]
                loads[index[pair]] = node_loads(lines, out, name)
        found.append(loads)
    return found


def replica_tap_loads(lines):
    """Loads of every crossing stage on the replica pair (rep over repb), by
    instance."""
    return {name: node_loads(lines, nodes[2], name)
            for name, nodes, cell in instances(lines)
            if cell == "tapstage" and nodes[0].startswith("rep") and nodes[1].startswith("repb")}
