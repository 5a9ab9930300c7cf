# ============================================================================
# test_noise.py        noise integration known answers
# ============================================================================

import numpy as np
import pytest

from pwcdc.noise import band_rms, integrated_rms, ktc_rms

FREQ = np.logspace(0, 10, 201)


def test_white_band():
    density = np.full_like(FREQ, 40e-9)
    assert band_rms(FREQ, density, 1.0, 10e6) == pytest.approx(40e-9 * np.sqrt(10e6), rel=1e-3)


def test_flicker_band():
    # 1/f power: v^2 = K ln(f2/f1)
    density = np.sqrt(1e-12 / FREQ)
    expected = np.sqrt(1e-12 * np.log(1e6))
    assert band_rms(FREQ, density, 1.0, 1e6) == pytest.approx(expected, rel=1e-3)


def test_white_current_over_a_window():
    # integral of S T^2 sinc^2(fT) df from 0 to infinity is S T / 2
    density = np.full_like(FREQ, 1e-13)
    window = 2e-6
    expected = np.sqrt(1e-26 * window / 2)
    assert integrated_rms(FREQ, density, window) == pytest.approx(expected, rel=0.02)


def test_ktc():
    assert ktc_rms(1e-12, 300) == pytest.approx(64.4e-6, rel=1e-3)


@pytest.mark.parametrize("density", [
    np.full(201, -1e-9),
    np.concatenate([np.full(200, 1e-9), [np.nan]]),
])
def test_garbled_spectrum_fails(density):
    with pytest.raises(ValueError):
        band_rms(FREQ, density, 1.0, 1e6)


def test_band_outside_spectrum_fails():
    with pytest.raises(ValueError, match="outside"):
        band_rms(FREQ, np.full_like(FREQ, 1e-9), 0.1, 1e6)
