# =============================================================================
# sim.py                 ngspice runs, corner headers and waveform reading
# =============================================================================
"""Runs ngspice decks for the jacamar benches.

Under signoff the header and cell netlist come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. Outside it (make targets, block development) the header is
built from the corners of signoff/jacamar.limits.toml and the cells are read
from spice/.
"""

import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "jacamar.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

LEAF_CELLS = ["refbuf", "pulsegen", "ring", "bias", "tapstage", "outbuf", "divbuf",
              "divider", "pfd", "chargepump", "filter", "monitor", "dac",
              "comparator"]


class SimError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {c["name"]: c for c in table["corner"]}


def corner():
    """The corner of this run: signoff's environment, else CORNER (default tt)."""
    name = os.environ.get("SIGNOFF_CORNER") or os.environ.get("CORNER", "tt")
    table = corners()
    if name not in table:
        raise SimError(f"unknown corner {name!r}")
    entry = dict(table[name])
    if os.environ.get("SIGNOFF_TEMP"):
        entry["temp"] = float(os.environ["SIGNOFF_TEMP"])
    if os.environ.get("SIGNOFF_VDD"):
        entry["vdd"] = float(os.environ["SIGNOFF_VDD"])

    # passive overrides for crossing runs; signoff's own header always wins
    if not os.environ.get("SIGNOFF_HEADER"):
        params = dict(entry.get("params", {}))
        for key, variable in (("rscale", "JACAMAR_RSCALE"), ("cscale", "JACAMAR_CSCALE")):
            if variable in os.environ:
                params[key] = scale_value(variable, os.environ[variable])
        entry["params"] = params
    return entry


def scale_value(variable, text):
    """A passive scale factor from the environment. Raises unless it is a
    plain positive finite number."""
    try:
        value = float(text)
    except ValueError:
        raise SimError(f"{variable}={text!r} is not a number") from None
    if not np.isfinite(value) or value <= 0:
        raise SimError(f"{variable}={text!r} is not a positive scale")
    return value


def header(temp=None, wire=None):
    """SPICE lines for models, temperature, supply and passive scaling."""
    wire = float(os.environ.get("WIRE", "1")) if wire is None else wire
    lines = []
    if os.environ.get("SIGNOFF_HEADER"):
        lines.append(f".include {os.environ['SIGNOFF_HEADER']}")
        if temp is not None:
            lines.append(f".temp {temp}")
    else:
        entry = corner()
        model = PDK_ROOT / "asap7" / "models" / "ngspice" / MODELS[entry["process"]]
        lines += [f"* {entry['name']}",
                  f".include {model}",
                  f".temp {entry['temp'] if temp is None else temp}",
                  f".param vdd={entry['vdd']}"]
        for key, value in entry.get("params", {}).items():
            lines.append(f".param {key}={value}")
    lines.append(f".param wire={wire}")
    return "\n".join(lines) + "\n"


CELL_DIR = ROOT / "spice"


def snapshot(workdir):
    """Copy spice/ into workdir so that every run of one bench reads the same
    netlists, even while the sources are being edited."""
    global CELL_DIR
    target = Path(workdir).resolve() / "cells"
    target.mkdir(parents=True, exist_ok=True)
    for path in (ROOT / "spice").glob("*.sp"):
        (target / path.name).write_text(path.read_text())
    CELL_DIR = target
    return target


def netlist(cells=None):
    """The leaf cells: signoff's netlist where given, else spice/*.sp."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return f".include {os.environ['SIGNOFF_NETLIST']}\n"
    cells = LEAF_CELLS if cells is None else cells
    return "".join(f".include {CELL_DIR / (c + '.sp')}\n" for c in cells)


def top_level(idle=(), stand_in=None):
    """The top level as an include, or, with instance names in idle, as text
    without those instances (with their continuation lines). stand_in maps
    a dropped instance to the lines that take its place."""
    path = CELL_DIR / "jacamar.sp"
    stand_in = {name.lower(): text for name, text in (stand_in or {}).items()}
    wanted = {name.lower() for name in idle}
    if set(stand_in) - wanted:
        raise SimError(f"stand-in for an instance that is kept: {sorted(set(stand_in) - wanted)}")
    if not idle:
        return f".include {path}\n"
    kept, found, dropping = [], set(), False
    for line in path.read_text().splitlines():
        words = line.split()
        if line.startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        dropping = bool(words) and words[0].lower() in wanted
        if dropping:
            found.add(words[0].lower())
            if words[0].lower() in stand_in:
                kept.extend(stand_in[words[0].lower()].rstrip().splitlines())
        else:
            kept.append(line)
    missing = wanted - found
    if missing:
        raise SimError(f"jacamar.sp holds no instance {', '.join(sorted(missing))}")
    return (f"* jacamar.sp without {', '.join(sorted(wanted))}\n"
            + "\n".join(kept) + "\n")


def supply():
    return float(corner()["vdd"])


# -----------------------------------------------------------------------------
# Plain decks
# -----------------------------------------------------------------------------
DECK_DIR = ROOT / "benches"
PARAM_NAME = re.compile(r"([A-Za-z_]\w*)\s*=(?!=)")


def statements(text):
    """Lines of a SPICE text as ngspice reads them: blank and comment lines
    dropped, '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def deck_text(path):
    """A deck's text. A relative path is taken in benches/."""
    path = DECK_DIR / path
    if not path.exists():
        raise SimError(f"missing deck {path}")
    return path.read_text()


def deck_params(text):
    """Lower-case names that the .param lines of a deck define."""
    names = set()
    for line in statements(text):
        words = line.split(None, 1)
        if len(words) == 2 and words[0].lower() == ".param":
            names.update(n.lower() for n in PARAM_NAME.findall(words[1]))
    return names


def render(path, params, cells, control="", temp=None):
    """A deck ready to run: its title, the corner's header, the cells, its
    body, one .param line for each of params and the control block.

    ngspice takes the last value of a .param, so the deck's own defaults give
    way. A string value is written as given, a number to 12 digits. A name
    that no .param of the deck defines raises, and so does a deck that does
    not end in its one .end.
    """
    name = Path(path).name
    text = deck_text(path)
    unknown = sorted(set(key.lower() for key in params) - deck_params(text))
    if unknown:
        raise SimError(f"{name}: no .param for {unknown}")
    lines = text.rstrip().splitlines()
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".end"]
    if len(lines) < 2 or ends != [len(lines) - 1]:
        raise SimError(f"{name}: deck does not end in its one .end")
    values = {key: value if isinstance(value, str) else f"{value:.12g}"
              for key, value in params.items()}
    settings = "".join(f".param {key} = {value}\n" for key, value in values.items())
    return (lines[0] + "\n" + header(temp=temp) + cells + "\n".join(lines[1:-1]) + "\n"
            + settings + control + ".end\n")


# -----------------------------------------------------------------------------
# Running
# -----------------------------------------------------------------------------
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}
"""


def run(deck, workdir, name, timeout=3600):
    """Run one deck in batch mode. Returns the log text and the CPU seconds.

    Raises SimError on a non-zero exit, an ngspice error line, a time-out, or a
    missing 'jacamar_done' marker (an aborted transient can exit with code 0).
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT.format(osdi=OSDI))
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    before = os.times()
    try:
        proc = subprocess.run(["ngspice", "-b", path.name], cwd=workdir,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimError(f"{name}: time-out after {timeout} s") from exc
    after = os.times()
    cpu = (after.children_user - before.children_user
           + after.children_system - before.children_system)
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    if proc.returncode != 0:
        raise SimError(f"{name}: ngspice exit {proc.returncode}\n{log[-2000:]}")
    for line in log.splitlines():
        low = line.lower()
        if low.startswith("error") or "timestep too small" in low:
            raise SimError(f"{name}: {line.strip()}")
    if "jacamar_done" not in log:
        raise SimError(f"{name}: run did not reach its end marker\n{log[-2000:]}")
    return log, cpu


def read_operating_point(path):
    """Node voltages of an op written by wrdata: {name: volts}."""
    path = Path(path)
    if not path.exists():
        raise SimError(f"missing output {path}")
    lines = path.read_text().splitlines()
    if len(lines) != 2:
        raise SimError(f"{path}: expected a header and one row")
    names, values = lines[0].split(), lines[1].split()
    if len(names) != len(values):
        raise SimError(f"{path}: {len(names)} names, {len(values)} values")
    try:
        point = {name: float(value) for name, value in zip(names, values)}
    except ValueError as exc:
        raise SimError(f"{path}: unparsed value") from exc
    if not all(math.isfinite(value) for value in point.values()):
        raise SimError(f"{path}: NaN or infinite value")
    return point


def control(analysis, vectors, outfile="out.txt", extra=""):
    """A .control block that runs one analysis, writes vectors and marks the end."""
    vecs = " ".join(vectors)
    return (".control\nset wr_singlescale\nset wr_vecnames\n"
            f"{analysis}\n{extra}\nwrdata {outfile} {vecs}\n"
            "echo jacamar_done\n.endc\n")


def read_table(path, stop=None):
    """Read a wrdata file into a dict of arrays. Checks the run's stop time."""
    path = Path(path)
    if not path.exists():
        raise SimError(f"missing output {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimError(f"{path}: too few lines")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as exc:
        raise SimError(f"{path}: unparsed line") from exc
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimError(f"{path}: ragged table")
    if not np.all(np.isfinite(data)):
        raise SimError(f"{path}: NaN or infinite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SimError(f"{path}: time does not increase")
    table = {n: data[:, i] for i, n in enumerate(names)}
    if stop is not None:
        end = data[-1, 0]
        if end < stop - max(1e-12, 1e-4 * stop):
            raise SimError(f"{path}: run stopped at {end:.4g} s before {stop:.4g} s")
    return table


MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)")


def read_meas(log, names):
    """Values of .meas lines. A missing or failed measure raises."""
    found = {}
    for line in log.splitlines():
        match = MEAS.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise SimError(f"measures missing or failed: {missing}")
    return {n: found[n.lower()] for n in names}
