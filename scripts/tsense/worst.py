# ============================================================================
# worst.py  worst figure over corners
# ============================================================================
import math


def margin(value, low=None, high=None):
    """Distance inside the limits (negative when outside)."""
    sides = []
    if low is not None:
        sides.append(value - low)
    if high is not None:
        sides.append(high - value)
    if not sides:
        raise ValueError("a margin needs a low or a high limit")
    return min(sides)


def worst(figures, low=None, high=None):
    """(corner, value) with the least margin, from {corner: value or list of values}."""
    if not figures:
        raise ValueError("no figures to choose from")
    if low is None and high is None:
        raise ValueError("a worst figure needs a low or a high limit")
    found = None
    for corner, values in figures.items():
        for value in values if isinstance(values, (list, tuple)) else [values]:
            if value is None or not math.isfinite(value):
                raise ValueError(f"corner {corner} has no finite figure")
            if found is None or margin(value, low, high) < margin(found[1], low, high):
                found = (corner, value)
    return found
