# =============================================================================
# test_model_noise.py    known-answer cases for phase noise and jitter
# =============================================================================
import numpy as np
import pytest

from model import noise, params


def test_flat_spectrum_integrates_to_known_jitter():
    # -100 dBc/Hz over 10 kHz to 200 MHz: sqrt(2e-10 x 2e8) = 0.2 rad at 4.8 GHz
    freq = np.logspace(4, np.log10(2e8), 50)
    sigma = noise.integrated_jitter(freq, np.full_like(freq, -100.0), 4.8e9)
    assert sigma == pytest.approx(0.2 / (2 * np.pi * 4.8e9), rel=1e-3)
    assert sigma * 1e12 == pytest.approx(6.63, abs=0.01)


def test_six_db_doubles_jitter():
    freq = np.logspace(4, np.log10(2e8), 50)
    low = noise.integrated_jitter(freq, np.full_like(freq, -106.0206), 4.8e9)
    high = noise.integrated_jitter(freq, np.full_like(freq, -100.0), 4.8e9)
    assert high / low == pytest.approx(2.0, rel=1e-4)


def test_integration_band_is_respected():
    # power outside 10 kHz .. 200 MHz must not count
    freq = np.array([1e3, 1e4, 2e8, 1e9])
    dbc = np.array([0.0, -100.0, -100.0, 0.0])
    inside = noise.integrated_jitter(freq, dbc, 4.8e9)
    assert inside * 1e12 == pytest.approx(6.63, abs=0.01)


@pytest.mark.parametrize("freq, dbc", [
    (np.array([1e5, 2e8]), np.array([-100.0, -100.0])),          # starts too late
    (np.array([1e4, 1e8]), np.array([-100.0, -100.0])),          # stops too early
    (np.array([1e4, 2e8]), np.array([-100.0, np.nan])),
    (np.array([2e8, 1e4]), np.array([-100.0, -100.0])),
    (np.array([1e4, 1e6, 2e8]), np.array([-100.0, -100.0])),
])
def test_garbled_spectrum_fails(freq, dbc):
    with pytest.raises(ValueError):
        noise.integrated_jitter(freq, dbc, 4.8e9)


def test_reference_in_band_is_floor_plus_20_log_n():
    p = params.typical()
    spectra = noise.phase_noise(p, np.array([1e4, 1e5]))
    assert spectra["reference"] == pytest.approx(-150 + 20 * np.log10(12), abs=0.05)


def test_ring_noise_is_suppressed_in_band_and_returns_beyond_the_pole():
    # free ring at -81 dBc/Hz at 1 MHz, 1/f^2
    p = params.typical().with_values(ring_white=2 * 10 ** -8.1 * 1e12)
    freq = np.array([1e5, 1e6, 2e8])
    locked = noise.phase_noise(p, freq)["ring"]
    free = 10 * np.log10(p.ring_white / freq ** 2 / 2)
    assert locked[0] < free[0] - 40
    assert locked[1] < free[1] - 20

    # injection alone, at fref / 2: the phase after the pulse keeps
    # (1 - beta)^2 x |1 - 1/z|^2 / |z - (1 - beta)|^2 with z = -1
    alone = p.with_values(icp_locked=1e-18)
    locked = noise.phase_noise(alone, freq)["ring"]
    kept = 10 * np.log10((1 - p.beta) ** 2 * 4 / (2 - p.beta) ** 2)
    assert locked[2] - free[2] == pytest.approx(kept, abs=0.05)


def test_buffer_floor_adds_flat():
    p = params.typical().with_values(buffer_floor=2e-14)
    spectra = noise.phase_noise(p, np.array([1e4, 1e8]))
    assert spectra["buffers"] == pytest.approx([-140.0, -140.0], abs=1e-6)


def test_pump_noise_in_band_is_cancelled_by_the_pump():
    # well inside the loop the pump's mean current cancels the noise current,
    # so the phase before the pulse is e = i_n Tref fout / (slope charge Icp),
    # and the pulse leaves (1 - beta) of it at the output
    p = params.typical().with_values(cp_white=1e-24, pfd_slope=0.9, pump_charge=0.8)
    spectra = noise.phase_noise(p, np.array([1e4, 1.9e8]))["charge pump"]
    cycles = 1e-24 * ((1 - p.beta) * p.tref * p.fout / (0.72 * p.icp_locked)) ** 2
    expected = 10 * np.log10((2 * np.pi) ** 2 * cycles / 2)
    assert spectra[0] == pytest.approx(expected, abs=0.1)
    assert spectra[1] < spectra[0] - 20
