# =============================================================================
# measure.py             edge, phase, spur and power measurements
# =============================================================================
"""Measurements on ngspice waveforms and edge trains.

Times are in seconds, frequencies in hertz. Phase is counted in output
cycles through the interpolated edge count c(t), the number of output
edges at or before t plus the linear fraction of the way to the next edge.
A positive phase or correction means that the output is early (leads).

Every function raises ValueError on input that it cannot measure: NaN or
infinite values, arrays of unequal length, times that do not strictly
increase, or too few edges for the requested window.
"""

import math

import numpy as np


# -----------------------------------------------------------------------------
# Input checks
# -----------------------------------------------------------------------------
def _finite(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a one-dimensional array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: NaN or infinite value")
    return array


def _times(values, name):
    array = _finite(values, name)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name}: times do not strictly increase")
    return array


def _same_length(**arrays):
    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) != 1:
        raise ValueError(f"unequal lengths {lengths}")


def _wrap(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


# -----------------------------------------------------------------------------
# Crossings and frequency
# -----------------------------------------------------------------------------
def crossings(t, v, level, rising=True):
    """Times at which v crosses level, linearly interpolated.

    A rising crossing lies between samples with v[i] < level <= v[i+1], a
    falling one between v[i] > level >= v[i+1].
    """
    t = _times(t, "t")
    v = _finite(v, "v")
    _same_length(t=t, v=v)
    x = v - level if rising else level - v
    k = np.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
    return t[k] - x[k] * (t[k + 1] - t[k]) / (x[k + 1] - x[k])


def diff_crossings(t, a, b, rising=True):
    """Times at which a - b crosses zero, linearly interpolated."""
    a = _finite(a, "a")
    b = _finite(b, "b")
    _same_length(t=np.asarray(t), a=a, b=b)
    return crossings(t, a - b, 0.0, rising)


def frequency(t_crossings, last=None):
    """Mean frequency over the last `last` periods of a crossing train.

    f = last / (t[-1] - t[-1 - last]), using every period when last is None.
    """
    edges = _times(t_crossings, "t_crossings")
    last = len(edges) - 1 if last is None else last
    if last < 1 or len(edges) < last + 1:
        raise ValueError(f"{len(edges)} crossings cannot give {last} periods")
    return last / (edges[-1] - edges[-1 - last])


# -----------------------------------------------------------------------------
# Phase and lock
# -----------------------------------------------------------------------------
def edge_count(out_times, at):
    """Interpolated output edge count c(t) at each time in `at`.

    c(t) = j + (t - e[j-1]) / (e[j] - e[j-1]) where j edges lie at or
    before t. t must lie within the edge train.
    """
    edges = _times(out_times, "out_times")
    at = _finite(np.atleast_1d(at), "at")
    if len(edges) < 2 or np.any(at < edges[0]) or np.any(at >= edges[-1]):
        raise ValueError("time outside the output edge train")
    return np.interp(at, edges, np.arange(1, len(edges) + 1))


def phase_error_deg(ref_times, out_times, n):
    """Output phase at each reference edge t_k, in output degrees.

    phi_k = 360 (c(t_k) - c(t_0) - n k) + wrap(360 frac(c(t_0))), where wrap
    maps to -180..180. The count is unwrapped by edges, so a slipped output
    cycle moves phi by 360. A positive phi means the output leads.
    """
    ref = _times(ref_times, "ref_times")
    count = edge_count(out_times, ref)
    start = _wrap(360.0 * (count[0] % 1.0))
    return 360.0 * (count - count[0] - n * np.arange(len(ref))) + start


def phase_drift_deg(ref_times, out_times, n, last=10):
    """Peak-to-peak phase error over the last `last` reference periods.

    The window holds the last last + 1 reference edges.
    """
    phase = phase_error_deg(ref_times, out_times, n)
    if len(phase) < last + 1:
        raise ValueError(f"{len(phase)} reference edges cannot span {last} periods")
    return float(np.ptp(phase[-(last + 1):]))


def cycles_per_ref(ref_times, out_times, last=10):
    """Output cycles per reference cycle over the last `last` reference periods.

    round(c(t_K) - c(t_K-last)) / last, with t_K the last reference edge.
    Rounding the interpolated count to whole edges keeps an output edge that
    sits on a window boundary from being counted or missed by jitter.
    """
    ref = _times(ref_times, "ref_times")
    if len(ref) < last + 1:
        raise ValueError(f"{len(ref)} reference edges cannot span {last} periods")
    count = edge_count(out_times, ref[[-(last + 1), -1]])
    return float(np.rint(count[1] - count[0])) / last


def initial_error_deg(ref_times, out_times, n, last=None):
    """Phase error at the first reference edge, wrapped to -180..180.

    With last given, the error is taken against the settled phase, the mean
    of phase_error_deg over the last last + 1 reference edges, so a fixed
    delay from the reference to the measured output drops out.
    """
    phase = phase_error_deg(ref_times, out_times, n)
    settled = 0.0
    if last is not None:
        if len(phase) < last + 1:
            raise ValueError(f"{len(phase)} reference edges cannot span {last} periods")
        settled = float(np.mean(phase[-(last + 1):]))
    return float(_wrap(phase[0] - settled))


# -----------------------------------------------------------------------------
# Injection corrections
# -----------------------------------------------------------------------------
def corrections(ref_times, out_times, pulse_width, fit_edges=3):
    """Phase jump of the output at each injection, in output cycles.

    For each reference edge t_k, a line of edge index against time is fitted
    through the fit_edges output edges before t_k - pulse_width and another
    through the fit_edges edges after t_k + pulse_width. The correction is
    the after line minus the before line at t_k (positive: output advanced).
    Pass the pulse centres as ref_times where they lag the reference.
    """
    ref = _times(ref_times, "ref_times")
    edges = _times(out_times, "out_times")
    if fit_edges < 2:
        raise ValueError("a line needs at least two edges")
    index = np.arange(len(edges), dtype=float)
    jumps = np.empty(len(ref))

    for k, t in enumerate(ref):
        stop = np.searchsorted(edges, t - pulse_width, side="left")
        start = np.searchsorted(edges, t + pulse_width, side="right")
        if stop < fit_edges or start + fit_edges > len(edges):
            raise ValueError(f"too few output edges around reference edge {k}")
        before = slice(stop - fit_edges, stop)
        after = slice(start, start + fit_edges)

        # fit windows must not reach the neighbouring pulses
        if k > 0 and edges[before.start] <= ref[k - 1] + pulse_width:
            raise ValueError(f"fit before reference edge {k} reaches the previous pulse")
        if k + 1 < len(ref) and edges[after.stop - 1] >= ref[k + 1] - pulse_width:
            raise ValueError(f"fit after reference edge {k} reaches the next pulse")

        line_before = np.polyfit(edges[before], index[before], 1)
        line_after = np.polyfit(edges[after], index[after], 1)
        jumps[k] = np.polyval(line_after, t) - np.polyval(line_before, t)
    return jumps


def phase_before(ref_times, out_times, pulse_width, fit_edges=3):
    """Free-running phase of the output at each reference edge, in cycles.

    A line of edge index against time is fitted through the fit_edges output
    edges before t_k - pulse_width and read at t_k. The fraction of the count
    there, wrapped to -0.5..0.5, is the phase (positive: the output leads,
    its edge came before t_k). The pulse does not enter the fit, so the
    first value is the starting error of an injection-locked loop.
    """
    ref = _times(ref_times, "ref_times")
    edges = _times(out_times, "out_times")
    if fit_edges < 2:
        raise ValueError("a line needs at least two edges")
    index = np.arange(len(edges), dtype=float)
    phase = np.empty(len(ref))
    for k, t in enumerate(ref):
        stop = np.searchsorted(edges, t - pulse_width, side="left")
        if stop < fit_edges:
            raise ValueError(f"too few output edges before reference edge {k}")
        before = slice(stop - fit_edges, stop)
        if k > 0 and edges[before.start] <= ref[k - 1] + pulse_width:
            raise ValueError(f"fit before reference edge {k} reaches the previous pulse")
        count = np.polyval(np.polyfit(edges[before], index[before], 1), t)
        phase[k] = count - np.round(count)
    return phase


def correction_sign(initial_error_cycles, corrections, first=3):
    """+1 if the first corrections reduce the initial error, else -1.

    The net of the first `first` corrections must be opposite in sign to the
    initial error (both positive when the output leads). A zero initial
    error or a zero net correction cannot be judged and raises.
    """
    jumps = _finite(corrections, "corrections")
    if len(jumps) < first:
        raise ValueError(f"{len(jumps)} corrections, {first} needed")
    net = float(np.sum(jumps[:first]))
    if not math.isfinite(initial_error_cycles) or initial_error_cycles == 0 or net == 0:
        raise ValueError("correction sign undecidable")
    return 1 if math.copysign(1, net) != math.copysign(1, initial_error_cycles) else -1


# -----------------------------------------------------------------------------
# Spur and power
# -----------------------------------------------------------------------------
def spur_dbc(out_times, fref, n, periods=None):
    """Reference spur in dBc from an output edge train.

    The last periods x n edges e_i are fitted by least squares to
    e_i = a + b i + A cos(2 pi fref e_i) + B sin(2 pi fref e_i). The line is
    the ideal clock, and theta = 2 pi n fref sqrt(A^2 + B^2) is the peak
    phase modulation at fref in radians. The spur is 20 log10(theta / 2).
    periods defaults to every whole reference period in the train, so the
    caller trims any settling transient.
    """
    edges = _times(out_times, "out_times")
    periods = len(edges) // n if periods is None else periods
    if periods < 1 or len(edges) < periods * n:
        raise ValueError(f"{len(edges)} edges cannot span {periods} reference periods")
    edges = edges[-periods * n:]

    index = np.arange(len(edges), dtype=float)
    angle = 2 * np.pi * fref * edges
    basis = np.column_stack([np.ones_like(edges), index, np.cos(angle), np.sin(angle)])
    fit = np.linalg.lstsq(basis, edges, rcond=None)[0]
    theta = 2 * np.pi * n * fref * math.hypot(fit[2], fit[3])
    if theta == 0:
        return -math.inf
    return 20 * math.log10(theta / 2)


def worst_spur_dbc(clocks, fref, n, periods, before=None):
    """Worst reference spur over several edge trains, and its train's name.
    clocks maps a name (an output and its edge) to its edge times; each
    train's last periods x n edges before `before` go to spur_dbc."""
    if not clocks:
        raise ValueError("no edge trains")
    spurs = {}
    for name, edges in clocks.items():
        edges = _times(edges, name)
        if before is not None:
            edges = edges[edges < before]
        spurs[name] = spur_dbc(edges, fref, n, periods=periods)
    worst = max(spurs, key=spurs.get)
    return spurs[worst], worst, spurs


def edge_pattern(ref_times, out_times, n):
    """Mean deviation (s) of each of the n output edges of a reference period
    from the ideal clock, position 0 being the first edge after the
    reference time. The ideal clock keeps each period's mean edge time and
    spaces its edges by the mean period's n-th part, read from a line
    through the period means; the periods run from each reference time but
    the last. A single edge displaced by d in every period reads d (1 - 1/n)
    there and -d / n elsewhere."""
    ref = _times(ref_times, "ref_times")
    edges = _times(out_times, "out_times")
    if n < 2 or len(ref) < 2:
        raise ValueError("an edge pattern needs n >= 2 and two reference times")
    rows = []
    for start, stop in zip(ref[:-1], ref[1:]):
        period = edges[(edges >= start) & (edges < stop)]
        if len(period) != n:
            raise ValueError(f"{len(period)} output edges between reference times, {n} expected")
        rows.append(period)
    rows = np.array(rows)
    means = rows.mean(axis=1)
    spacing = (np.polyfit(np.arange(len(means)), means, 1)[0] if len(means) > 1
               else stop - start) / n
    ideal = means[:, None] + (np.arange(n) - (n - 1) / 2) * spacing
    return (rows - ideal).mean(axis=0)


def power_mw(t, i, vdd, t_start, t_stop):
    """Mean supply power in mW from t_start to t_stop.

    P = -vdd / (t_stop - t_start) x integral of i dt, by trapezoids, with i
    the current of the supply source (negative when it delivers).
    """
    t = _times(t, "t")
    i = _finite(i, "i")
    _same_length(t=t, i=i)
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(f"window {t_start:.4g} to {t_stop:.4g} s outside the waveform")
    return -vdd * _charge(t, i, t_start, t_stop) / (t_stop - t_start) * 1e3


def _charge(t, i, t_start, t_stop):
    inside = (t > t_start) & (t < t_stop)
    grid = np.concatenate(([t_start], t[inside], [t_stop]))
    current = np.interp(grid, t, i)
    return float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(grid)))


def pin_capacitance(t, v, i, vdd, half_window, edges=2):
    """Capacitance that takes the same charge as a gate pin on its clock's
    swing: the charge into the pin (i positive into it) over half_window
    either side of each of the last `edges` rising and falling crossings of
    vdd / 2, rising minus falling, over twice the swing. Raises unless every
    rise charges the pin and every fall discharges it."""
    t = _times(t, "t")
    v = _finite(v, "v")
    i = _finite(i, "i")
    _same_length(t=t, v=v, i=i)
    if not vdd > 0 or not half_window > 0:
        raise ValueError("vdd and half_window must be positive")
    charges = {}
    for rising in (True, False):
        times = crossings(t, v, vdd / 2, rising)
        times = times[(times - half_window >= t[0]) & (times + half_window <= t[-1])]
        if len(times) < edges:
            raise ValueError(f"{len(times)} whole {'rising' if rising else 'falling'} "
                             f"edges, {edges} needed")
        charges[rising] = np.array([_charge(t, i, c - half_window, c + half_window)
                                    for c in times[-edges:]])
    if np.any(charges[True] <= 0) or np.any(charges[False] >= 0):
        raise ValueError("pin charge of the wrong sign on a rising or falling edge")
    return float(np.mean(charges[True]) - np.mean(charges[False])) / (2 * vdd)


# -----------------------------------------------------------------------------
# Corner summary
# -----------------------------------------------------------------------------
def worst(values, kind):
    """The largest (kind "max") or smallest ("min") value and its key."""
    if kind not in ("max", "min"):
        raise ValueError(f"kind must be 'max' or 'min', not {kind!r}")
    if not values:
        raise ValueError("no values")
    for key, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"{key}: NaN or infinite value")
    pick = max if kind == "max" else min
    key = pick(values, key=values.get)
    return values[key], key
