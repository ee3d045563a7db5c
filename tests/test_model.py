# ============================================================================
# test_model.py  block figures, model runs and INL of the channel model
# ============================================================================
import dataclasses
import pathlib
import re
import shutil

import numpy as np
import pytest

from test_rawfile import write_binary
from tsense import model, rawfile, worst

CASES = pathlib.Path(__file__).resolve().parent / "cases"

VDD = 1.8
RELEASE = 68.0027e-6
RUN_END = 326e-6
EDGE = 5e-9
NAMES = ["time", "v(vramp)", "v(vstart)", "v(lat)", "v(rrst)"]

# Ramp of the known bend, in V/us and V/us^2
SLOPE = 1.25e-3
BEND = 5e-8

TRIP_HELD = (0.05, 0.16, 0.30)
INL_LIMIT = 1.0

# Five inputs a code place each transition within a tenth of a code, so an
# INL (three transitions) is good to two tenths. The end points' own
# placement moves the LSB by under a thousandth of one.
RESOLUTION = 0.1
INL_RESOLUTION = 2 * RESOLUTION + 1e-3


# ============================================================================
# Known ramps and transfers
# ============================================================================
def bent_ramp(since_us, slope=SLOPE, bend=BEND):
    """Ramp above its start level, in V, against microseconds from release."""
    since_us = np.maximum(np.asarray(since_us, dtype=float), 0.0)
    return slope * since_us + bend * since_us**2


def decision_levels(slope=SLOPE, bend=BEND):
    """Ramp at the decisions that set transitions 1 to 255."""
    return bent_ramp(0.5 + np.arange(model.FULL_COUNT - 1), slope, bend)


def bend_inl(slope=SLOPE, bend=BEND):
    # Decision k sits 0.5 + k us after release, where the ramp is a constant
    # plus (slope + bend) k + bend k^2.
    k = np.arange(model.FULL_COUNT - 1)
    last = k[-1]
    return bend * k * (k - last) / (slope + bend + last * bend)


def end_point_inl(levels):
    levels = np.asarray(levels)
    return (levels - levels[0]) * (levels.size - 1) / (levels[-1] - levels[0]) - np.arange(levels.size)


def table_times_us():
    return np.arange(model.RAMP_POINTS) * model.RAMP_STEP_NS * 1e-3


def figures_with(ramp, **changes):
    """Block figures with an ideal comparator and a settled gain stage."""
    figures = model.Figures(corner="tt", centre=16, gain_wide=0.5, offset_wide=-0.002, gain_fine=5.5,
                            centring=0.9, settling=0.0, trips=[(held, 0.0) for held in TRIP_HELD],
                            delay_ns=12.5, ramp=np.asarray(ramp, dtype=float))
    return dataclasses.replace(figures, **changes)


def straight_figures(**changes):
    return figures_with(bent_ramp(table_times_us(), bend=0.0), **changes)


def input_levels(figures, held, fine):
    """Sensor difference that holds each given voltage."""
    if fine:
        return (held + figures.centring) / figures.gain_fine
    return (held - figures.offset_wide) / figures.gain_wide


# ============================================================================
# Ramp bench waveforms
# ============================================================================
def wave(time, start, changes):
    """start, then an EDGE-long edge centred on each (instant, level) of changes."""
    instants, values, level = [0.0], [start], start
    for instant, new in changes:
        instants += [instant - EDGE / 2, instant + EDGE / 2]
        values += [level, new]
        level = new
    return np.interp(time, instants, values)


def write_ramp_raw(path, end=RUN_END, reset_start=VDD, resets=((RELEASE, 0.0),), latches=True, names=NAMES):
    # Latch edges follow the falling clock edges after the release
    latch_changes = []
    if latches:
        for k in range(int((end - RELEASE) * 1e6) + 1):
            latch_changes += [(RELEASE + (k + 0.5) * 1e-6, VDD), (RELEASE + (k + 1.0) * 1e-6, 0.0)]
        latch_changes = [change for change in latch_changes if change[0] + EDGE < end]

    # Every edge corner is a time point, so the linear interpolation of the
    # reader finds each edge where it was drawn.
    corners = [instant + side * EDGE / 2 for instant, _ in list(resets) + latch_changes for side in (-1, 1)]
    rng = np.random.default_rng(7)
    grid = np.arange(0.0, end, 40e-9)
    grid = grid + rng.uniform(-10e-9, 10e-9, grid.size)
    time = np.unique(np.clip(np.concatenate([grid, corners, [0.0, RELEASE, end]]), 0.0, end))

    start_level = 0.42 + 0.5e-3 * np.sin(2 * np.pi * time / 200e-6)
    ramp = start_level + bent_ramp((time - RELEASE) * 1e6)
    latch = wave(time, 0.0, latch_changes)
    reset = wave(time, reset_start, resets)
    write_binary(path, names, np.column_stack([time, ramp, start_level, latch, reset]))
    return path


# ============================================================================
# Ramp table
# ============================================================================
def test_ramp_table_recovers_the_bend(tmp_path):
    table = model.ramp_table(write_ramp_raw(tmp_path / "model_ramp.raw"))
    assert table.shape == (model.RAMP_POINTS,)

    # The release point itself is bridged across the reset's kick window
    assert np.max(np.abs(table[1:] - bent_ramp(table_times_us()[1:]))) < 1e-9
    assert table[0] == pytest.approx(bent_ramp(0.0), abs=1e-5)

    # First and last decisions, 0.5 us and 255.5 us after release
    assert table[5] == pytest.approx(bent_ramp(0.5), abs=1e-9)
    assert table[2555] == pytest.approx(bent_ramp(255.5), abs=1e-9)
    assert figures_with(table).ramp_step_v == pytest.approx(SLOPE + 256 * BEND, rel=1e-6)


def test_truncated_ramp_raw_fails(tmp_path):
    path = write_ramp_raw(tmp_path / "model_ramp.raw")
    path.write_bytes(path.read_bytes()[:-1000])
    with pytest.raises(model.ModelError, match="truncated"):
        model.ramp_table(path)


@pytest.mark.parametrize("changes, match", [
    (dict(end=RELEASE + 257.2e-6), "before the last ramp point"),
    (dict(resets=((RELEASE, 0.0), (150e-6, VDD), (151e-6, 0.0))), "falls 2 times"),
    (dict(resets=()), "falls 0 times"),
    (dict(reset_start=0.0, resets=()), "falls 0 times"),
    (dict(latches=False), "latch edges"),
    (dict(names=["time", "v(ramp)", "v(vstart)", "v(lat)", "v(rrst)"]), "no vector v\\(vramp\\)"),
], ids=["ends_early", "falls_twice", "never_falls", "never_asserted", "no_latch_edges", "no_ramp_vector"])
def test_bad_ramp_run_fails(tmp_path, changes, match):
    path = write_ramp_raw(tmp_path / "model_ramp.raw", **changes)
    with pytest.raises(model.ModelError, match=match):
        model.ramp_table(path)


def test_reset_asserted_again_fails(tmp_path):
    path = write_ramp_raw(tmp_path / "model_ramp.raw", resets=((RELEASE, 0.0), (200e-6, VDD)))
    with pytest.raises(model.ModelError):
        model.ramp_table(path)


# ============================================================================
# Comparator and gain stage logs
# ============================================================================
def without(text, name):
    return "".join(line for line in text.splitlines(keepends=True) if line.split("=")[0].strip() != name)


def with_value(text, name, value):
    lines = text.splitlines(keepends=True)
    return "".join(f"{name} = {value}\n" if line.split("=")[0].strip() == name else line for line in lines)


COMPARATOR = (CASES / "model_comparator.log").read_text()
GAIN = (CASES / "model_gain.log").read_text()
COMPARATOR_NAMES = ["held_050_v", "trip_050_v", "held_160_v", "trip_160_v", "held_300_v", "trip_300_v", "delay_ns"]
GAIN_NAMES = ["centre_code", "input_wa", "input_wb", "input_fa", "input_fb",
              "wa17", "wa25", "wb17", "wb25", "fa17", "fa25", "fb17", "fb25"]


def test_comparator_figures():
    trips, delay_ns = model.comparator_figures(COMPARATOR, "model_comparator.log")
    assert [held for held, _ in trips] == pytest.approx(list(TRIP_HELD))
    assert [error for _, error in trips] == pytest.approx([0.3e-3, 0.1e-3, -0.5e-3], abs=1e-12)
    assert delay_ns == pytest.approx(12.5)


def test_gain_figures():
    found = model.gain_figures(GAIN, 16, "model_gain.log")
    assert found["gain_wide"] == pytest.approx(0.5, rel=1e-9)
    assert found["offset_wide"] == pytest.approx(-0.002, abs=1e-12)
    assert found["gain_fine"] == pytest.approx(5.5, rel=1e-9)
    assert found["centring"] == pytest.approx(0.9, rel=1e-9)
    assert found["settling"] == pytest.approx(1e-4, rel=1e-6)


@pytest.mark.parametrize("name", COMPARATOR_NAMES)
def test_comparator_figure_missing_fails(name):
    with pytest.raises(model.ModelError, match=f"{name} is not printed"):
        model.comparator_figures(without(COMPARATOR, name), "model_comparator.log")


@pytest.mark.parametrize("value", ["nan", "-nan", "inf", "1.000000e+999"])
def test_comparator_figure_not_finite_fails(value):
    with pytest.raises(model.ModelError, match="trip_160_v"):
        model.comparator_figures(with_value(COMPARATOR, "trip_160_v", value), "model_comparator.log")


def test_comparator_log_cut_short_fails():
    text = COMPARATOR[:COMPARATOR.index("trip_300_v")]
    with pytest.raises(model.ModelError):
        model.comparator_figures(text, "model_comparator.log")


def test_figure_printed_again_as_nan_fails():
    text = COMPARATOR + "trip_160_v = nan\n"
    with pytest.raises(model.ModelError):
        model.comparator_figures(text, "model_comparator.log")


@pytest.mark.parametrize("name", GAIN_NAMES)
def test_gain_figure_missing_fails(name):
    with pytest.raises(model.ModelError, match=f"{name} is not printed"):
        model.gain_figures(without(GAIN, name), 16, "model_gain.log")


def test_gain_figure_not_finite_fails():
    with pytest.raises(model.ModelError, match="wa17"):
        model.gain_figures(with_value(GAIN, "wa17", "nan"), 16, "model_gain.log")


def test_gain_log_at_another_centring_code_fails():
    with pytest.raises(model.ModelError, match="centring code"):
        model.gain_figures(GAIN, 12, "model_gain.log")


# ============================================================================
# Transfer and INL
# ============================================================================
def staircase(transition_codes, per_code=50):
    """Inputs between grid points from two codes below the range to two above, and the count at each."""
    inputs = (np.arange(-2 * per_code, (model.FULL_COUNT + 2) * per_code) + 0.5) / per_code
    return inputs, np.searchsorted(transition_codes, inputs, side="right")


CODES = np.arange(1, model.FULL_COUNT, dtype=float)


def test_straight_transfer():
    inputs, counts = staircase(CODES)
    lsb, offset = 1.25e-3, 0.01
    levels = model.transitions(offset + lsb * inputs, counts)
    assert levels == pytest.approx(offset + lsb * CODES, abs=1e-12)
    assert np.max(np.abs(model.inl(levels))) < 1e-9


def test_bowed_transfer():
    bow = 4 * 0.6 * (CODES - 1) * (255 - CODES) / 254**2
    inputs, counts = staircase(CODES + bow)
    levels = model.transitions(inputs, counts)
    errors = model.inl(levels)
    assert np.max(np.abs(levels - (CODES + bow))) <= 0.5 / 50 + 1e-12
    assert np.max(np.abs(errors - bow)) <= 1 / 50 + 1e-9
    assert np.max(errors) == pytest.approx(0.6, abs=1 / 50)


def test_transfer_with_a_step():
    # Every transition from 128 up moves one code, so code 127 is two codes wide
    inputs, counts = staircase(CODES + (CODES >= 128))
    errors = model.inl(model.transitions(inputs, counts))
    assert np.max(errors) == pytest.approx(128 * 254 / 255 - 127, abs=1 / 50)
    assert np.min(errors) == pytest.approx(126 * 254 / 255 - 126, abs=1 / 50)
    assert int(np.argmax(np.diff(errors))) == 126


def test_inl_ignores_gain_and_offset():
    levels = CODES + 4 * 0.6 * (CODES - 1) * (255 - CODES) / 254**2
    assert model.inl(3e-3 * levels - 0.2) == pytest.approx(model.inl(levels), abs=1e-9)


def swapped(inputs):
    inputs = inputs.copy()
    inputs[[500, 501]] = inputs[[501, 500]]
    return inputs


def repeated(inputs):
    inputs = inputs.copy()
    inputs[500] = inputs[499]
    return inputs


@pytest.mark.parametrize("change", [swapped, repeated, lambda inputs: inputs[::-1]], ids=["swapped", "repeated", "falling"])
def test_inputs_that_do_not_rise_fail(change):
    inputs, counts = staircase(CODES)
    with pytest.raises(model.ModelError, match="rise"):
        model.transitions(change(inputs), counts)


def test_single_input_fails():
    with pytest.raises(model.ModelError, match="rise"):
        model.transitions([0.1], [0])


@pytest.mark.parametrize("window", [slice(150, None), slice(None, -200)], ids=["starts_at_one", "stops_short"])
def test_transfer_short_of_the_range_fails(window):
    inputs, counts = staircase(CODES)
    assert counts[window][0] >= 1 or counts[window][-1] < 255
    with pytest.raises(model.ModelError, match="whole range"):
        model.transitions(inputs[window], counts[window])


@pytest.mark.parametrize("levels", [np.full(255, 0.1), CODES[::-1], np.append(CODES[:-1], np.nan)],
                         ids=["flat", "falling", "not_finite"])
def test_inl_of_a_transfer_that_does_not_rise_fails(levels):
    with pytest.raises(model.ModelError, match="does not rise"):
        model.inl(levels)


@pytest.mark.parametrize("fine", [False, True], ids=["wide", "fine"])
def test_sweep_rows_hold_from_two_codes_below(fine):
    figures = straight_figures()
    rows = model.sweep_rows(figures, fine)
    assert all(row[:3] == (fine, 16, 0) for row in rows)

    differences = np.array([row[3] for row in rows])
    if fine:
        held = figures.gain_fine * differences - figures.centring
    else:
        held = figures.gain_wide * differences + figures.offset_wide
    step = figures.ramp_step_v
    error = max(abs(trip_error) for _, trip_error in figures.trips)
    assert held[0] == pytest.approx(figures.ramp[5] - error - 2 * step)
    assert held[-1] >= figures.ramp[2555] + error + 2 * step - 1e-12
    assert held[-1] < figures.ramp[2555] + error + 2 * step + step / model.STEPS_PER_CODE
    assert np.diff(held / step) == pytest.approx(np.full(held.size - 1, 1 / model.STEPS_PER_CODE))


# ============================================================================
# Model runs
# ============================================================================
@pytest.fixture
def image(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is missing"
    return model.build(tmp_path)


def run_inl(image, figures, folder, fine):
    """Transitions and INL of one range through the model, with figures' own parameter file."""
    parameters = folder / "model_parameters.txt"
    parameters.write_text(figures.text())
    rows = model.sweep_rows(figures, fine)
    table = model.convert(image, parameters, rows, folder, "fine" if fine else "wide")
    levels = model.transitions([row[3] for row in rows], table[:, 1])
    return levels, model.inl(levels)


def test_bent_ramp_inl_through_the_model(tmp_path, image):
    table = model.ramp_table(write_ramp_raw(tmp_path / "model_ramp.raw"))
    figures = figures_with(table)
    levels, errors = run_inl(image, figures, tmp_path, fine=False)

    expected = input_levels(figures, decision_levels(), fine=False)
    step = figures.ramp_step_v / figures.gain_wide
    assert np.max(np.abs(levels - expected)) <= RESOLUTION * step * (1 + 1e-6)

    known = bend_inl()
    assert np.min(known) == pytest.approx(-0.6386, abs=1e-4)
    assert np.max(np.abs(errors - known)) <= INL_RESOLUTION
    assert np.max(np.abs(errors)) == pytest.approx(np.max(np.abs(known)), abs=INL_RESOLUTION)


def test_unequal_corners_in_both_orders(tmp_path, image):
    # ss has the bent ramp; ff has a straight, steeper ramp and a comparator
    # whose trip error grows as 0.012 V^-1 times the held voltage squared.
    curvature = 0.012
    slow = figures_with(bent_ramp(table_times_us()), corner="ss", centre=14, gain_fine=5.4, centring=0.88,
                        delay_ns=30.0)
    fast = figures_with(bent_ramp(table_times_us(), 1.3e-3, 0.0), corner="ff", centre=18, gain_fine=5.6,
                        centring=0.93, trips=[(held, curvature * held**2) for held in TRIP_HELD], delay_ns=8.0)

    ramp_fast = decision_levels(1.3e-3, 0.0)
    held = {"ss": decision_levels(), "ff": (np.sqrt(1 + 4 * curvature * ramp_fast) - 1) / (2 * curvature)}
    known = {"ss": bend_inl(), "ff": end_point_inl(held["ff"])}
    assert np.min(known["ss"]) < -0.6 and 0.2 < np.max(known["ff"]) < 0.3

    # Within an order, both corners share one folder, parameter file and run name
    found = []
    for order, folder in (((slow, fast), tmp_path / "first"), ((fast, slow), tmp_path / "second")):
        folder.mkdir()
        found.append({figures.corner: run_inl(image, figures, folder, fine=True) for figures in order})

    for figures in (slow, fast):
        corner = figures.corner
        expected = input_levels(figures, held[corner], fine=True)
        step = figures.ramp_step_v / figures.gain_fine
        for results in found:
            levels, errors = results[corner]
            assert np.max(np.abs(levels - expected)) <= RESOLUTION * step * (1 + 1e-6), corner
            assert np.max(np.abs(errors - known[corner])) <= INL_RESOLUTION, corner
        assert np.array_equal(found[0][corner][0], found[1][corner][0]), corner

    # Worst over corners, given in either order
    peaks = [{corner: float(np.max(np.abs(errors))) for corner, (_, errors) in results.items()} for results in found]
    assert list(peaks[0]) == ["ss", "ff"] and list(peaks[1]) == ["ff", "ss"]
    assert peaks[0] == peaks[1]
    assert worst.worst(peaks[0], high=INL_LIMIT) == worst.worst(peaks[1], high=INL_LIMIT) == ("ss", peaks[0]["ss"])


# ============================================================================
# Parameter files
# ============================================================================
def without_figure(text, key):
    """text without the first line of key, or without the ramp and its table."""
    lines = text.splitlines(keepends=True)
    index = next(number for number, line in enumerate(lines) if line.split()[0] == key)
    return "".join(lines[:index] if key == "ramp" else lines[:index] + lines[index + 1:])


def one_row_each(figures):
    """A wide and a fine row, with the decisions each should count."""
    decisions = figures.ramp[5::10][:model.DECISIONS]
    rows, counts = [], []
    for fine, line in ((False, 0.1003), (True, 0.2003)):
        rows.append((fine, figures.centre, 0, float(input_levels(figures, line, fine))))
        counts.append(int(np.argmax(decisions >= line * (1 + figures.settling))))
    return rows, counts


def test_complete_parameter_file_converts(tmp_path, image):
    # A 1 % settling error moves both held voltages by more than an LSB
    figures = straight_figures(settling=0.01)
    parameters = tmp_path / "model_parameters.txt"
    parameters.write_text(figures.text())
    rows, counts = one_row_each(figures)
    table = model.convert(image, parameters, rows, tmp_path, "check")
    assert counts == [81, 162]
    assert list(table[:, 1]) == counts
    assert list(table[:, 0]) == counts
    assert table[:, 2] == pytest.approx([0.1003 * 1.01, 0.2003 * 1.01], abs=1e-9)


def truncated(text, where):
    header = text.index("\nramp ") + 1
    table = text.index("\n", header) + 1
    last_line = text.rstrip("\n").rindex("\n") + 1
    cuts = {
        "empty": 0,
        "in_gain_wide": text.index("gain_wide") + 20,
        "before_trips": text.index("comparator_trip"),
        "after_ramp_length": table,
        "mid_number": re.search(r"\d\d", text[table + 4000:]).start() + table + 4001,
        "half": len(text) // 2,
        "last_line_lost": last_line,
    }
    return text[:cuts[where]]


@pytest.mark.parametrize("where", ["empty", "in_gain_wide", "before_trips", "after_ramp_length", "mid_number",
                                   "half", "last_line_lost"])
def test_truncated_parameter_file_fails(tmp_path, image, where):
    figures = straight_figures()
    parameters = tmp_path / "model_parameters.txt"
    parameters.write_text(truncated(figures.text(), where))
    rows, _ = one_row_each(figures)
    with pytest.raises(model.ModelError):
        model.convert(image, parameters, rows, tmp_path, "check")


@pytest.mark.parametrize("key", ["corner", "gain_wide", "gain_fine", "settling", "comparator_trip", "delay_ns",
                                 "ramp_step_ns", "ramp"])
def test_parameter_file_missing_a_figure_fails(tmp_path, image, key):
    figures = straight_figures()
    parameters = tmp_path / "model_parameters.txt"
    parameters.write_text(without_figure(figures.text(), key))
    rows, _ = one_row_each(figures)
    with pytest.raises(model.ModelError, match="FATAL"):
        model.convert(image, parameters, rows[:1], tmp_path, "check")


def test_missing_centring_fails_in_the_fine_range(tmp_path, image):
    figures = straight_figures()
    parameters = tmp_path / "model_parameters.txt"
    parameters.write_text(without_figure(figures.text(), "centring"))
    rows, _ = one_row_each(figures)
    with pytest.raises(model.ModelError, match="no centring figure for code 16"):
        model.convert(image, parameters, rows[1:], tmp_path, "check")


def test_centring_code_not_in_the_file_fails(tmp_path, image):
    figures = straight_figures()
    parameters = tmp_path / "model_parameters.txt"
    parameters.write_text(figures.text())
    fine, _, offset, difference = one_row_each(figures)[0][1]
    with pytest.raises(model.ModelError, match="no centring figure for code 12"):
        model.convert(image, parameters, [(fine, 12, offset, difference)], tmp_path, "check")


def test_repeated_figure_fails(tmp_path, image):
    figures = straight_figures()
    text = figures.text()
    parameters = tmp_path / "model_parameters.txt"
    parameters.write_text(text.replace("gain_fine", "gain_fine       5.5\ngain_fine", 1))
    with pytest.raises(model.ModelError, match="must give gain_fine once"):
        model.convert(image, parameters, one_row_each(figures)[0], tmp_path, "check")


def test_ramp_table_short_of_the_last_decision_fails(tmp_path, image):
    figures = straight_figures()
    parameters = tmp_path / "model_parameters.txt"
    parameters.write_text(dataclasses.replace(figures, ramp=figures.ramp[:2500]).text())
    with pytest.raises(model.ModelError, match="ends before the last decision"):
        model.convert(image, parameters, one_row_each(figures)[0], tmp_path, "check")


def test_stale_results_are_not_read(tmp_path, image):
    # Results of an earlier run under the same name stay in the folder
    figures = straight_figures()
    rows, counts = one_row_each(figures)
    (tmp_path / "check_results.txt").write_text("".join(f"{count} {count} 0.1\n" for count in counts))
    parameters = tmp_path / "model_parameters.txt"
    parameters.write_text(without_figure(figures.text(), "delay_ns"))
    with pytest.raises(model.ModelError):
        model.convert(image, parameters, rows, tmp_path, "check")


# ============================================================================
# Block bench decks
# ============================================================================
@pytest.mark.parametrize("name", model.BLOCKS)
def test_deck_takes_the_given_temperature(name, tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    text = model.deck(name, header, netlist, 15, 37.0)
    assert text.count("option temp=") == 1
    assert "\n.control\noption temp=37\n" in text
    assert ".temp" not in text.split(".control")[1]


@pytest.mark.parametrize("name", model.BLOCKS)
def test_deck_keeps_the_corner_temperature(name, tmp_path):
    text = model.deck(name, tmp_path / "header.spice", tmp_path / "cells.spice", 15)
    assert "option temp" not in text
    assert text.splitlines()[1] == f'.include "{tmp_path / "header.spice"}"'
