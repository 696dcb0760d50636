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
