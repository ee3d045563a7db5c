# ============================================================================
# fit.py  best-fit line and residual
# ============================================================================
import numpy as np


def line(temperatures, values):
    """Least-squares line; returns (slope, intercept)."""
    temperatures = np.asarray(temperatures, dtype=float)
    values = np.asarray(values, dtype=float)
    if temperatures.shape != values.shape or temperatures.size < 3:
        raise ValueError("a fit needs at least three points, as many values as temperatures")
    if not (np.all(np.isfinite(temperatures)) and np.all(np.isfinite(values))):
        raise ValueError("a fit needs finite values")
    slope, intercept = np.polyfit(temperatures, values, 1)
    return float(slope), float(intercept)


def residual_pct(temperatures, values):
    """Peak deviation from the best-fit line, as a percentage of the line's span."""
    temperatures = np.asarray(temperatures, dtype=float)
    slope, intercept = line(temperatures, values)
    span = abs(slope) * (temperatures.max() - temperatures.min())
    if span <= 1e-12 * max(1.0, float(np.max(np.abs(values)))):
        raise ValueError("the fitted line is flat, so it has no span")
    deviation = np.asarray(values, dtype=float) - (slope * temperatures + intercept)
    return float(np.max(np.abs(deviation)) / span * 100.0)
