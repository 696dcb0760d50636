# =============================================================================
# noise.py                 phase noise of the locked loop and its jitter
# =============================================================================
"""Phase noise at the output in LOCKED, by source, and integrated jitter.

The locked loop is linearised about its lock point and written as a map
from one reference edge to the next, so every source reaches the output
phase (after the pulse) through an exact discrete-time transfer. The
sources are the reference (its floor plus 20 log N in band), the free
ring's phase noise from its ISF and device noise, the charge pump's and
filter's current noise into vctrl, and the crossing stages and buffers as a
white floor at the output. Every figure is an estimate from simulated
sensitivities and device noise.
"""

import numpy as np

from . import loop

JITTER_LOW = 10e3
JITTER_HIGH = 200e6
SOURCES = ("reference", "ring", "charge pump", "filter", "buffers")


# -----------------------------------------------------------------------------
# One edge as a linear map
# -----------------------------------------------------------------------------
def edge_map(params):
    """A, B of x[k+1] = A x[k] + B u[k] about the lock point.

    x = (phase after the pulse in cycles, vctrl, vzero), u = (reference
    phase at the next edge in output cycles, free-ring phase gained in the
    period in cycles, noise charge into vctrl over the period).
    """
    kv = float(loop.tuning_gain(params, params.vlock))
    total = params.c1 + params.c2
    tau = params.r_locked * params.c1 * params.c2 / total
    decay = np.exp(-params.tref / tau)
    area = tau * (1 - decay)

    def advance(x, u):
        phase, vctrl, vzero = x
        reference, ring, charge = u
        mean = (params.c1 * vzero + params.c2 * vctrl) / total
        difference = vctrl - vzero
        gained = kv * (mean * params.tref + params.c1 / total * difference * area)
        before = phase + gained + ring
        after = before - params.beta * (before - reference)
        vctrl = mean + params.c1 / total * difference * decay
        vzero = mean - params.c2 / total * difference * decay
        width = -params.pfd_slope * (before - reference) / params.fout
        vctrl = vctrl + (params.pump_charge * params.icp_locked * width + charge) / params.c2
        return np.array([after, vctrl, vzero])

    zero = np.zeros(3)
    a = np.column_stack([advance(e, zero) for e in np.eye(3)])
    b = np.column_stack([advance(zero, e) for e in np.eye(3)])
    return a, b


def transfers(params, freq):
    """Output phase per unit of each input at freq (rows: reference, ring
    increment, charge)."""
    a, b = edge_map(params)
    z = np.exp(2j * np.pi * np.asarray(freq, dtype=float) * params.tref)
    out = np.empty((3, len(z)), dtype=complex)
    for i, zi in enumerate(z):
        response = np.linalg.solve(zi * np.eye(3) - a, b)[0]
        out[:, i] = response
    # the reference input is the phase at the edge that closes the period
    out[0] *= z
    return out


# -----------------------------------------------------------------------------
# Source spectra
# -----------------------------------------------------------------------------
def reference_psd(params, freq):
    """Reference phase in output cycles^2/Hz: floor plus 20 log N."""
    floor = 2 * 10 ** (params.ref_floor_dbc / 10)
    return np.full_like(np.asarray(freq, dtype=float), floor * params.n ** 2 / (2 * np.pi) ** 2)


def ring_psd(params, freq):
    """Free-ring phase in cycles^2/Hz from the ISF coefficients."""
    freq = np.asarray(freq, dtype=float)
    return (params.ring_white / freq ** 2 + params.ring_flicker / freq ** 3) / (2 * np.pi) ** 2


def current_psd(params, freq):
    """Charge-pump and filter current noise into vctrl (A^2/Hz)."""
    freq = np.asarray(freq, dtype=float)
    pump = params.cp_white + params.cp_flicker / freq
    branch = params.r_locked + 1 / (2j * np.pi * freq * params.c1)
    filt = params.filter_white / np.abs(branch) ** 2
    return pump, filt


def phase_noise(params, freq):
    """Single-sideband phase noise (dBc/Hz) at the output, by source."""
    if not params.has_noise:
        raise ValueError(f"{params.source}: noise not measured, no phase noise or jitter")
    freq = np.asarray(freq, dtype=float)
    gain = np.abs(transfers(params, freq)) ** 2
    z = np.exp(2j * np.pi * freq * params.tref)
    increment = np.abs(1 - 1 / z) ** 2
    pump, filt = current_psd(params, freq)
    cycles = {
        "reference": gain[0] * reference_psd(params, freq),
        "ring": gain[1] * increment * ring_psd(params, freq),
        "charge pump": gain[2] * params.tref ** 2 * pump,
        "filter": gain[2] * params.tref ** 2 * filt,
    }
    rad = {name: (2 * np.pi) ** 2 * value for name, value in cycles.items()}
    rad["buffers"] = np.full_like(freq, params.buffer_floor)
    return {name: 10 * np.log10(np.maximum(value / 2, 1e-300)) for name, value in rad.items()}


# -----------------------------------------------------------------------------
# Jitter
# -----------------------------------------------------------------------------
def integrated_jitter(freq, dbc, fout, low=JITTER_LOW, high=JITTER_HIGH):
    """rms jitter (s) of a single-sideband spectrum from low to high.

    sigma = sqrt(2 x integral of 10^(L/10) df) / (2 pi fout), by trapezoids
    on a log grid. The grid must cover low..high.
    """
    freq = np.asarray(freq, dtype=float)
    dbc = np.asarray(dbc, dtype=float)
    if freq.shape != dbc.shape or freq.ndim != 1 or len(freq) < 2:
        raise ValueError("frequency and spectrum must be equal 1-D arrays")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(dbc))):
        raise ValueError("non-finite spectrum")
    if np.any(np.diff(freq) <= 0) or freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise ValueError("spectrum does not cover the integration band")
    keep = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    f, power = freq[keep], 10 ** (dbc[keep] / 10)
    variance = 2 * np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(f))
    return float(np.sqrt(variance) / (2 * np.pi * fout))


def total_noise(spectra):
    power = sum(10 ** (value / 10) for value in spectra.values())
    return 10 * np.log10(power)


def grid(points=600):
    return np.logspace(np.log10(JITTER_LOW), np.log10(JITTER_HIGH), points)


def jitter(params):
    freq = grid()
    return integrated_jitter(freq, total_noise(phase_noise(params, freq)), params.fout)


def jitter_by_source(params):
    freq = grid()
    spectra = phase_noise(params, freq)
    return {name: integrated_jitter(freq, value, params.fout) for name, value in spectra.items()}


# -----------------------------------------------------------------------------
# Plot
# -----------------------------------------------------------------------------
def plot(params, path, title=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = grid()
    spectra = phase_noise(params, freq)
    shares = jitter_by_source(params)
    figure, axes = plt.subplots(figsize=(7, 4.5))
    for name in SOURCES:
        axes.semilogx(freq, spectra[name], label=f"{name} ({shares[name] * 1e12:.2f} ps)")
    total = total_noise(spectra)
    axes.semilogx(freq, total, "k", linewidth=2,
                  label=f"total ({integrated_jitter(freq, total, params.fout) * 1e12:.2f} ps rms)")
    pole = loop.injection_pole(params.beta, params.fref)
    axes.axvline(pole, color="grey", linestyle=":", linewidth=1)
    axes.text(pole, axes.get_ylim()[0] + 5, " injection pole", color="grey", fontsize=8)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_ylim(max(np.min(total) - 60, -200), np.max(total) + 10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    axes.set_title(title or f"Phase noise at {params.fout / 1e9:.1f} GHz, "
                   f"{params.source} (estimate from ISF and .noise)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)
