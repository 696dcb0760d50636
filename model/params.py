# =============================================================================
# params.py                loop and noise parameters of one corner
# =============================================================================
"""Parameters of the loop model.

Phases are in output cycles and positive when the ring leads the reference.
Frequencies are in hertz, charge-pump currents in amperes, noise densities
one-sided. A Params from typical() holds the plan's first-cut values; the
model bench fills one from the block simulations of its corner.
"""

import ast
from dataclasses import dataclass, field, fields, replace
from pathlib import Path

import numpy as np

FREF = 400e6
BANDS = 64
# cycles either side of zero_work where the law is beta's line; further out
# the measured points, which at 0.1 cycle read 11 to 19 % off the line
LINEAR_SPAN = 0.05
# NaN in every one of these marks a corner measured without its noise runs
NOISE_FIELDS = ("ring_white", "ring_flicker", "cp_white", "cp_flicker", "filter_white",
                "filter_flicker", "buffer_floor")


@dataclass
class Params:
    # reference and division
    fref:           float = FREF
    n:              int = 12
    vdd:            float = 0.7
    temp:           float = 25.0

    # realignment
    beta:           float = 0.34        # fraction of the phase error removed per pulse
    zero_work:      float = 0.0         # cycles, ring phase at which a pulse does no work
    # measured jump of one pulse (cycles) at phases well away from zero_work
    transfer_phase: tuple = ()
    transfer_jump:  tuple = ()

    # ring: band law at the preset voltage and tuning of the chosen band
    band:           int = 8
    band_codes:     tuple = (0, 63)
    band_freqs:     tuple = (6.0e9, 2.0e9)
    tuning_v:       tuple = (0.2, 0.5)
    tuning_f:       tuple = (4.4e9, 5.228e9)
    kv:             float = 2.76e9      # Hz/V at the locked control voltage
    preset:         float = 0.35
    vlock:          float = 0.35

    # charge pump and filter, scaled by rscale and cscale
    icp_track:      float = 5e-6
    icp_locked:     float = 22e-6
    r_track:        float = 115e3
    r_locked:       float = 115e3 / 8
    c1:             float = 0.46e-12
    c2:             float = 0.05e-12
    vctrl_min:      float = 0.1         # V, charge-pump compliance
    vctrl_max:      float = 0.6

    # PFD
    wide_threshold: float = 10e-12      # s, design value of the wide flag
    # cycles, ring phase before the pulse at which the PFD's pulses are equal
    pfd_zero:       float = 0.0
    # LOCKED: excess up width (output periods) per cycle of phase before the
    # pulse, and the pump's net charge per second of excess width as a share
    # of icp_locked
    pfd_slope:      float = 1.0
    pump_charge:    float = 1.0
    # C, the LOCKED pump's net charge onto vctrl at each edge with equal
    # PFD pulses (positive raises vctrl)
    pump_offset:    float = 0.0

    # noise: ring phase noise S(f) = ring_white / f^2 + ring_flicker / f^3 (rad^2/Hz)
    ref_floor_dbc:  float = -150.0
    ring_white:     float = 0.0
    ring_flicker:   float = 0.0
    # current noise into vctrl, time-averaged: S(f) = white + flicker / f (A^2/Hz)
    cp_white:       float = 0.0
    cp_flicker:     float = 0.0
    filter_white:   float = 0.0
    filter_flicker: float = 0.0
    # output path, white phase noise floor at the output (rad^2/Hz)
    buffer_floor:   float = 0.0

    # where the values came from
    source:         str = "typical"
    notes:          dict = field(default_factory=dict)

    @property
    def fout(self):
        return self.n * self.fref

    @property
    def tref(self):
        return 1.0 / self.fref

    @property
    def has_noise(self):
        return not any(np.isnan(getattr(self, name)) for name in NOISE_FIELDS)

    def check(self):
        """Raise ValueError on a value the model cannot use."""
        unmeasured = [name for name in NOISE_FIELDS if np.isnan(getattr(self, name))]
        if unmeasured and len(unmeasured) < len(NOISE_FIELDS):
            raise ValueError(f"noise measured in part: {', '.join(unmeasured)} missing")
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name in unmeasured:
                continue
            if isinstance(value, float) and not np.isfinite(value):
                raise ValueError(f"{item.name} is not finite")
        positive = ["fref", "kv", "icp_track", "icp_locked", "r_track",
                    "r_locked", "c1", "c2", "vdd", "pfd_slope", "pump_charge"]
        for name in positive:
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive")
        if not 0 < self.beta < 1:
            raise ValueError("beta must lie between 0 and 1")
        phase = np.asarray(self.transfer_phase, dtype=float)
        jump = np.asarray(self.transfer_jump, dtype=float)
        if phase.shape != jump.shape or phase.ndim != 1:
            raise ValueError("transfer needs one jump for each phase")
        if np.any(np.diff(phase) <= 0) or not np.all(np.isfinite(jump)):
            raise ValueError("transfer phases must rise and jumps be finite")
        if np.any(np.abs(phase - self.zero_work) <= LINEAR_SPAN):
            raise ValueError("transfer points must lie outside the linear span")
        if self.n not in (8, 10, 12):
            raise ValueError("n must be 8, 10 or 12")
        if not 0 <= self.band < BANDS:
            raise ValueError("band out of range")
        codes = np.asarray(self.band_codes, dtype=float)
        freqs = np.asarray(self.band_freqs, dtype=float)
        if len(codes) < 2 or codes.shape != freqs.shape:
            raise ValueError("band law needs two or more points")
        if np.any(np.diff(codes) <= 0) or np.any(np.diff(freqs) >= 0):
            raise ValueError("band law must slow down with the code")
        volts = np.asarray(self.tuning_v, dtype=float)
        tuned = np.asarray(self.tuning_f, dtype=float)
        if len(volts) < 2 or volts.shape != tuned.shape:
            raise ValueError("tuning law needs two or more points")
        if np.any(np.diff(volts) <= 0) or np.any(np.diff(tuned) <= 0):
            raise ValueError("ring frequency must rise with vctrl")
        return self

    def with_values(self, **changes):
        return replace(self, **changes).check()

    def without_noise(self):
        """The same corner with its noise marked as not measured."""
        return replace(self, **{name: float("nan") for name in NOISE_FIELDS})


def typical(n=12):
    """The plan's first-cut values, with Kv as the last loop run measured at tt.

    The band law is linear in period from 6 GHz at code 0 to 2 GHz at code 63,
    and the chosen band is the one nearest n x fref at the preset.
    """
    base = Params(n=n)
    codes = np.arange(BANDS)
    periods = 1 / 6.0e9 + (1 / 2.0e9 - 1 / 6.0e9) * codes / (BANDS - 1)
    band = int(np.argmin(np.abs(1 / periods - base.fout)))
    centre = 1 / periods[band]
    volts = (0.2, base.vdd - 0.2)
    tuned = tuple(float(centre + base.kv * (v - base.preset)) for v in volts)
    vlock = float(base.preset + (base.fout - centre) / base.kv)
    return replace(base, band=band, tuning_v=volts, tuning_f=tuned,
                   vlock=vlock).check()


# -----------------------------------------------------------------------------
# Measured plants of the corners
# -----------------------------------------------------------------------------
# written by benches/plants.py from a sign-off run's model parameters
CORNER_PLANTS = Path(__file__).resolve().with_name("corner_plants.py")


def _literal(node):
    """Value of a literal in the corner file. float("nan") and float("inf")
    stand for the two values that have no literal."""
    if isinstance(node, ast.Constant) and type(node.value) in (int, float, str):
        return node.value
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
        value = _literal(node.operand)
        if type(value) in (int, float):
            return -value
    if isinstance(node, ast.Tuple):
        return tuple(_literal(item) for item in node.elts)
    if isinstance(node, ast.Dict):
        keys = [_literal(key) if key is not None else None for key in node.keys]
        if not all(isinstance(key, str) for key in keys) or len(set(keys)) != len(keys):
            raise ValueError(f"line {node.lineno}: keys must be distinct names")
        return dict(zip(keys, (_literal(value) for value in node.values)))
    if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
            and node.func.id == "float" and not node.keywords and len(node.args) == 1
            and isinstance(node.args[0], ast.Constant)
            and node.args[0].value in ("nan", "inf", "-inf")):
        return float(node.args[0].value)
    raise ValueError(f"line {getattr(node, 'lineno', '?')}: not a literal value")


def _field_types():
    """Type of every stored field of Params; notes is not stored."""
    return {item.name: item.type for item in fields(Params) if item.name != "notes"}


def _fits(value, kind):
    if kind is float:
        return type(value) in (int, float)
    if isinstance(kind, type):
        return type(value) is kind
    return True


def corner_plant(corner, path=CORNER_PLANTS):
    """Params of one corner's measured plant from the generated corner file.

    Raises ValueError for a missing or garbled file, a corner that the file
    lacks, a field that Params lacks or that the file lacks (a file older
    than Params), a value of the wrong type, and values that fail check().
    """
    path = Path(path)
    try:
        tree = ast.parse(path.read_text(), filename=str(path))
    except (OSError, SyntaxError, ValueError) as exc:
        raise ValueError(f"{path}: no readable corner plants: {exc}") from exc
    found = [node.value for node in tree.body if isinstance(node, ast.Assign)
             and [ast.unparse(target) for target in node.targets] == ["PLANTS"]]
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} PLANTS assignments, expected one")
    try:
        plants = _literal(found[0])
    except ValueError as exc:
        raise ValueError(f"{path}: {exc}") from exc
    if not isinstance(plants, dict) or not all(isinstance(v, dict) for v in plants.values()):
        raise ValueError(f"{path}: PLANTS is not a table of corners")
    if corner not in plants:
        raise ValueError(f"{path}: no {corner} plant, only {', '.join(plants) or 'none'}")
    values = plants[corner]
    types = _field_types()
    unknown = [name for name in values if name not in types]
    if unknown:
        raise ValueError(f"{path}: {corner}: {', '.join(unknown)} not fields of Params")
    missing = [name for name in types if name not in values]
    if missing:
        raise ValueError(f"{path}: {corner}: {', '.join(missing)} missing, "
                         "the file is older than Params and must be regenerated")
    wrong = [name for name, kind in types.items() if not _fits(values[name], kind)]
    if wrong:
        raise ValueError(f"{path}: {corner}: {', '.join(wrong)} of the wrong type")
    try:
        return Params(**values).check()
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{path}: {corner}: {exc}") from exc
