# ============================================================================
# test_interp.py  count and interpolated code from a transient
# ============================================================================
import numpy as np
import pytest

from tsense import interp

PERIOD = 1e-6
VDD = 1.8


def transient(trip_time, ramp_start=20e-6, cycles=300, step=5e-9):
    """Clock with falling edges at k + 0.5 us, ramp released at ramp_start,
    preamplifier crossing zero at trip_time, comparator deciding at the falling edges."""
    time = np.arange(0, cycles * PERIOD, step)
    clk = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    reset = np.where(time < ramp_start, VDD, 0.0)
    preamp = (time - trip_time) * 1e3
    falling = np.arange(ramp_start + PERIOD / 2, cycles * PERIOD, PERIOD)
    decided = falling[falling > trip_time][0] if np.any(falling > trip_time) else np.inf
    comparator = np.where(time > decided + 50e-9, VDD, 0.0)
    return time, clk, reset, comparator, preamp


def test_count_and_fraction():
    # Ramp released at 20 us, first decision at 20.5 us, trip between decisions 99 and 100
    time, clk, reset, comparator, preamp = transient(20e-6 + 99.8e-6)
    assert interp.count(time, clk, reset, comparator, VDD / 2) == 100
    value = interp.interpolated(time, clk, reset, comparator, preamp, VDD / 2)
    assert value == pytest.approx(100 - 0.7, abs=0.01)


def test_fraction_is_not_doubled_or_reversed():
    time, clk, reset, comparator, preamp = transient(20e-6 + 49.6e-6)
    value = interp.interpolated(time, clk, reset, comparator, preamp, VDD / 2)
    assert value == pytest.approx(50 - 0.9, abs=0.01)
    early = interp.interpolated(*transient(20e-6 + 49.1e-6), VDD / 2)
    assert early < value


def test_over_range_saturates():
    time, clk, reset, comparator, preamp = transient(1.0)
    assert interp.count(time, clk, reset, comparator, VDD / 2) == 256
    with pytest.raises(interp.ConversionError):
        interp.interpolated(time, clk, reset, comparator, preamp, VDD / 2)


def test_short_run_fails():
    time, clk, reset, comparator, preamp = transient(1.0, cycles=200)
    with pytest.raises(interp.ConversionError):
        interp.count(time, clk, reset, comparator, VDD / 2)


def test_ramp_never_released_fails():
    time, clk, reset, comparator, preamp = transient(50e-6, ramp_start=1.0)
    with pytest.raises(interp.ConversionError):
        interp.count(time, clk, reset, comparator, VDD / 2)


def kicked(preamp, time, size=-1.0, width=30e-9):
    """preamp with a kickback glitch of size mV after every rising clock edge."""
    since_rise = time % PERIOD
    return preamp + np.where(since_rise < width, size, 0.0)


def test_kickback_glitch_is_not_taken_for_the_crossing():
    # A 1 mV glitch at each rising edge, 0.5 us before each deciding edge,
    # ends in a zero crossing of its own; the crossing is still 0.7 periods back.
    time, clk, reset, comparator, preamp = transient(20e-6 + 99.8e-6)
    value = interp.interpolated(time, clk, reset, comparator, kicked(preamp, time), VDD / 2)
    assert value == pytest.approx(100 - 0.7, abs=0.01)


def test_kickback_glitch_the_other_way():
    time, clk, reset, comparator, preamp = transient(20e-6 + 49.6e-6)
    value = interp.interpolated(time, clk, reset, comparator, kicked(preamp, time, size=+1.0), VDD / 2)
    assert value == pytest.approx(50 - 0.9, abs=0.01)


def test_preamp_that_does_not_rise_fails():
    time, clk, reset, comparator, preamp = transient(20e-6 + 99.8e-6)
    with pytest.raises(interp.ConversionError):
        interp.interpolated(time, clk, reset, comparator, -preamp, VDD / 2)


def shifted_decision(trip_time, periods):
    """As transient, with the comparator deciding the given number of periods late (negative: early)."""
    time, clk, reset, _, preamp = transient(trip_time)
    falling = np.arange(20e-6 + PERIOD / 2, 300 * PERIOD, PERIOD)
    decided = falling[falling > trip_time][0] + periods * PERIOD
    comparator = np.where(time > decided + 50e-9, VDD, 0.0)
    return time, clk, reset, comparator, preamp


def test_wrong_decision_fails():
    for periods in (-3, -1, 2):
        with pytest.raises(interp.ConversionError):
            interp.interpolated(*shifted_decision(20e-6 + 99.8e-6, periods), VDD / 2)
    assert interp.interpolated(*shifted_decision(20e-6 + 99.8e-6, 0), VDD / 2) == pytest.approx(99.3, abs=0.01)
