# ============================================================================
# interp.py  interpolated code from a conversion transient
# ============================================================================
"""The comparator decides at each falling clock edge of the ramp. The
integer count is the number of decisions before the first trip. The
interpolated code subtracts the fraction of the clock period by which the
preamplifier's output crossed zero before the deciding edge."""

import numpy as np


class ConversionError(ValueError):
    pass


def edges(time, signal, threshold, direction):
    """Times at which signal crosses threshold (direction +1 rising, -1 falling)."""
    above = np.asarray(signal) > threshold
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    return np.array([_between(time, signal, i, threshold) for i in index])


def _between(time, signal, index, level):
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 if v1 == v0 else t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def decisions(time, clk, ramp_reset, comparator, threshold, settle=0.4e-6):
    """(deciding edge times, outcome of each) for the ramp's decisions."""
    released = edges(time, ramp_reset, threshold, -1)
    if released.size == 0:
        raise ConversionError("the ramp is never released")
    start = released[-1]
    falling = edges(time, clk, threshold, -1)
    falling = falling[falling > start]
    if falling.size == 0:
        raise ConversionError("no clock edge after the ramp is released")
    outcome = np.interp(falling + settle, time, comparator) > threshold
    return falling, outcome


def count(time, clk, ramp_reset, comparator, threshold, limit=256):
    """Decisions before the first trip, saturating at limit."""
    falling, outcome = decisions(time, clk, ramp_reset, comparator, threshold)
    tripped = np.nonzero(outcome[:limit])[0]
    if tripped.size:
        return int(tripped[0])
    if falling.size < limit:
        raise ConversionError(f"the run ends after {falling.size} of {limit} decisions with no trip")
    return limit


def interpolated(time, clk, ramp_reset, comparator, preamp, threshold, limit=256):
    """Count less the fraction of a period by which preamp crossed zero before the deciding edge."""
    falling, outcome = decisions(time, clk, ramp_reset, comparator, threshold)
    tripped = np.nonzero(outcome[:limit])[0]
    if tripped.size == 0:
        raise ConversionError("no trip, so there is nothing to interpolate (over range)")
    decided = int(tripped[0])
    if decided == 0:
        raise ConversionError("tripped at the first decision, so there is nothing to interpolate (under range)")
    period = float(np.median(np.diff(falling[: decided + 2]))) if falling.size > 2 else None
    if not period or period <= 0:
        raise ConversionError("the clock period can't be found")

    deciding = falling[decided]
    window = (time > deciding - period) & (time <= deciding)
    rising = edges(time[window], np.asarray(preamp)[window], 0.0, +1)
    if rising.size == 0:
        raise ConversionError("the preamplifier output did not cross zero in the deciding period")
    return decided - (deciding - rising[-1]) / period
