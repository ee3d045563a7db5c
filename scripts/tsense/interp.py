# ============================================================================
# interp.py  interpolated code from a conversion transient
# ============================================================================
"""The comparator decides at each falling clock edge of the ramp. The
integer count is the number of decisions before the first trip. The
interpolated code subtracts the fraction of the clock period by which the
preamplifier's output crossed zero before the deciding edge.

The crossing is found between two samples of the preamplifier output, taken
a short time ahead of the deciding edge and of the edge before it, where the
output has settled from the clock's kickback. The latch resets at the rising
edge and its kickback moves the preamplifier output by more than it moves in
a period near the trip, so the first zero of the raw waveform is often the
end of a kickback glitch rather than the crossing."""

import numpy as np


class ConversionError(ValueError):
    pass


# A decision more than a quarter period away from the preamplifier's crossing
# is a wrong decision of the latch, not a fraction.
SLIP = 0.25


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


def interpolated(time, clk, ramp_reset, comparator, preamp, threshold, limit=256, ahead=50e-9):
    """Count less the fraction of a period by which preamp crossed zero before the deciding edge.

    preamp is sampled ahead seconds before the deciding edge and the edge
    before it; the crossing is linear between the two samples."""
    falling, outcome = decisions(time, clk, ramp_reset, comparator, threshold)
    tripped = np.nonzero(outcome[:limit])[0]
    if tripped.size == 0:
        raise ConversionError("no trip, so there is nothing to interpolate (over range)")
    decided = int(tripped[0])
    if decided == 0:
        raise ConversionError("tripped at the first decision, so there is nothing to interpolate (under range)")
    period = falling[decided] - falling[decided - 1]
    if not 0 < ahead < period / 2:
        raise ConversionError(f"the sample {ahead:g} s ahead of the edge is not within the half period {period / 2:g} s")

    before, at = np.interp([falling[decided - 1] - ahead, falling[decided] - ahead], time, np.asarray(preamp))
    if not at > before:
        raise ConversionError("the preamplifier output did not rise over the deciding period")
    crossing = falling[decided] - ahead - period * at / (at - before)
    fraction = (falling[decided] - crossing) / period
    if not -SLIP <= fraction <= 1 + SLIP:
        raise ConversionError(f"the comparator decided at decision {decided} while the preamplifier crossed zero "
                              f"{fraction:.2f} periods earlier, so the decision and the crossing disagree")
    return decided - fraction
