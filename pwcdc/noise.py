# ============================================================================
# noise.py             noise integration and referral to capacitance
# ============================================================================

import numpy as np

BOLTZMANN = 1.380649e-23
POINTS_PER_DECADE = 200


def _fine(freq, density, f_low, f_high):
    """Density resampled on a fine log grid by log-log interpolation."""
    freq = np.asarray(freq, float)
    density = np.asarray(density, float)
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise ValueError("noise spectrum needs two or more rising frequencies")
    if np.any(~np.isfinite(density)) or np.any(density < 0):
        raise ValueError("noise spectrum holds a negative or non-finite density")
    if f_low < freq[0] * (1 - 1e-9) or f_high > freq[-1] * (1 + 1e-9):
        raise ValueError(f"band {f_low:g} to {f_high:g} Hz lies outside the spectrum")
    decades = np.log10(f_high / f_low)
    grid = np.logspace(np.log10(f_low), np.log10(f_high), max(int(decades * POINTS_PER_DECADE), 2))
    floor = np.maximum(density, 1e-300)
    return grid, 10 ** np.interp(np.log10(grid), np.log10(freq), np.log10(floor))


def band_rms(freq, density, f_low, f_high):
    """rms of a one-sided density (unit per root hertz) over a band."""
    grid, fine = _fine(freq, density, f_low, f_high)
    return float(np.sqrt(np.trapezoid(fine ** 2, grid)))


def integrated_rms(freq, density, window, f_low=1.0):
    """rms of the time integral over a window of a noise of one-sided density
    (A/rtHz gives coulombs), from f_low to the top of the spectrum."""
    grid, fine = _fine(freq, density, f_low, freq[-1])
    weight = (window * np.sinc(grid * window)) ** 2
    return float(np.sqrt(np.trapezoid(fine ** 2 * weight, grid)))


def ktc_rms(capacitance, kelvin):
    return float(np.sqrt(BOLTZMANN * kelvin / capacitance))
