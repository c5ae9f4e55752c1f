"""Code error of a set of DC levels against their best-fit line."""

import numpy as np


def best_fit_error(levels, values):
    """Residuals of code values from their least-squares line against the levels, in LSB.

    Returns (residuals, slope, offset). Gain and offset errors are taken out by the line.
    """
    x = np.asarray(levels, dtype=float)
    y = np.asarray(values, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise ValueError("levels and code values must be two lists of equal length")
    if x.size < 3:
        raise ValueError(f"a line fit needs at least 3 levels, got {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("levels and code values must be finite")
    if np.ptp(x) == 0:
        raise ValueError("the levels must differ")
    slope, offset = np.polyfit(x, y, 1)
    return y - (slope * x + offset), slope, offset


def worst_error(levels, values):
    """Largest distance of a code value from the best-fit line, in LSB, unrounded."""
    residuals, _, _ = best_fit_error(levels, values)
    return float(np.max(np.abs(residuals)))
