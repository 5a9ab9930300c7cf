# ============================================================================
# fit.py               straight-line fits, gain error and INL
# ============================================================================

import numpy as np


def line(x, y):
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if len(x) != len(y) or len(x) < 2:
        raise ValueError("a line needs two or more paired points")
    if np.ptp(x) == 0:
        raise ValueError("a line needs at least two distinct x values")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def gain_error_pct(measured, expected):
    return 100.0 * (measured / expected - 1.0)


def inl_pct(x, y, full_scale):
    """Largest distance of y from its least-squares line, in % of full_scale."""
    slope, intercept = line(x, y)
    residual = np.asarray(y, float) - (slope * np.asarray(x, float) + intercept)
    return 100.0 * float(np.max(np.abs(residual))) / abs(full_scale)
