# ============================================================================
# sweeps.py  temperature sweeps, trim and curvature through the channel
# ============================================================================
import math
import os
import pathlib

from . import channel, fit, model, trim

WIDE_TEMPERATURES = [-40.0, -15.0, 5.0, 27.0, 55.0, 90.0, 125.0]
WIDE_ERROR_POINTS = [-40.0, 27.0, 125.0]
FINE_ERROR_POINTS = [30.0, 37.0, 45.0]
TRIAL_STEP = 8
ROOT = pathlib.Path(__file__).resolve().parents[2]
TC2_ZERO = ROOT / "benches" / "tc2_zero.inc"
SCHEMATIC_CORE = tuple(ROOT / "circuits" / f"{cell}.spice" for cell in ("sensor_core", "ptat_cell", "ctat_cell"))


def spread(count):
    """count temperatures evenly spread from -40 to 125 C, to a tenth of a degree."""
    return [round(-40.0 + 165.0 * step / (count - 1), 1) for step in range(count)]


# The chain adds a code-to-code error of its own, so the curvature row reads
# temperatures evenly spread over the range, not chosen points on it.
CURVATURE_TEMPERATURES = spread(7)
DENSE_TEMPERATURES = spread(24)


def label(temperature):
    """A temperature as names carry it: 27c, m40c."""
    return f"{temperature:g}c".replace("-", "m")


def show(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def _in_range(result):
    return trim.CODE_LOW <= result.code <= trim.CODE_HIGH


def _check(results):
    bad = [f"{result.setting.name} reads {result.code}" for result in results if not _in_range(result)]
    if bad:
        raise channel.RunError("code out of range, so no reading: " + "; ".join(bad))
    for result in results:
        if result.setting.offset == 0 and result.code != result.count:
            raise channel.RunError(f"{result.setting.name}: the logic's code {result.code} disagrees with the decisions counted in the transient ({result.count})")


def residuals(results):
    """(interpolated, integer) residual in % of span."""
    temperatures = [result.setting.temperature for result in results]
    interpolated = [result.interpolated for result in results]
    if not all(math.isfinite(value) for value in interpolated):
        raise channel.RunError("an interpolated code is missing")
    return fit.residual_pct(temperatures, interpolated), fit.residual_pct(temperatures, [result.code for result in results])


def with_blocks(settings, centre, temperatures):
    """Conversions of settings and the model's block benches, side by side in the bench's lanes.

    The block benches run at the corner's process and supply, with the gain
    stage at the conversions' centring code, once at each of temperatures,
    each set in its own folder. Returns the conversions' results and
    {temperature: (folder, figures)}."""
    place = channel.environment()
    folders = {temperature: pathlib.Path(place["folder"]) / f"model_{label(temperature)}"
               for temperature in temperatures}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)

    def work(item):
        if isinstance(item, channel.Setting):
            return channel.run(item, place["header"], place["netlist"], place["folder"])
        name, temperature = item
        return model.simulate(name, model.deck(name, place["header"], place["netlist"], centre, temperature),
                              folders[temperature])

    blocks = [(name, temperature) for temperature in temperatures for name in model.BLOCKS]
    done = channel.lanes(list(settings) + blocks, work)
    runs = dict(zip(blocks, done[len(settings):]))
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    sets = {}
    for temperature, folder in folders.items():
        found = model.collect({name: runs[(name, temperature)] for name in model.BLOCKS}, centre,
                              f"{corner}_{label(temperature)}", folder)
        sets[temperature] = (folder, found)
    return done[:len(settings)], sets


def agreement(results, block_set, image, fine, centre, name="agreement"):
    """The model's codes for the sensor differences of the transistor runs, against their codes.

    Returns the largest difference in codes."""
    folder, _ = block_set
    rows = [(fine, centre, 0, result.difference) for result in results]
    table = model.convert(image, folder / "model_parameters.txt", rows, folder, name)
    deltas = []
    for result, row in zip(results, table):
        suffix = "" if name == "agreement" else f"_{name}"
        show(f"model_code_{label(result.setting.temperature)}{suffix}", int(row[0]))
        deltas.append(int(row[0]) - result.code)
    return max(abs(delta) for delta in deltas)


def corner_temperature():
    return environment_number("SIGNOFF_TEMP", str(trim.WIDE.trim_c))


def wide():
    """Seven temperatures, the residual, the error after the trim at 27 C, and the model beside.

    The model's block benches run at the trim temperature, in the middle of
    the conversions, because the ramp and comparator move by up to 0.8 LSB
    between 27 and 125 C at ff and the model holds one set of figures. At a
    corner whose own temperature is another, a second set at that
    temperature is compared with the conversion there, so that the figures
    of the model bench's INL rows are compared with transistors too."""
    corner_c = corner_temperature()
    temperatures = [trim.WIDE.trim_c] + ([corner_c] if corner_c != trim.WIDE.trim_c and corner_c in WIDE_TEMPERATURES else [])
    results, sets = with_blocks([channel.Setting(temperature) for temperature in WIDE_TEMPERATURES],
                                trim.DESIGN_CENTRE, temperatures)
    _check(results)
    for result in results:
        show(f"code_{label(result.setting.temperature)}", result.code)
        show(f"interp_{label(result.setting.temperature)}", result.interpolated)
    interpolated, integer = residuals(results)
    show("residual_pct", interpolated)
    show("residual_int_pct", integer)

    by_temperature = {result.setting.temperature: result for result in results}
    offset = trim.offset_for(by_temperature[trim.WIDE.trim_c].code, trim.WIDE)
    show("offset", offset)
    codes = [trim.logic_code(by_temperature[t].count, offset) for t in WIDE_ERROR_POINTS]
    for temperature, error in zip(WIDE_ERROR_POINTS, trim.errors(WIDE_ERROR_POINTS, codes, trim.WIDE, 0)):
        show("error_c", error)
        show(f"error_{label(temperature)}", error)
    slope = fit.line([r.setting.temperature for r in results], [r.interpolated for r in results])[0]
    show("codes_per_c", slope)
    for result in results:
        show(f"difference_{label(result.setting.temperature)}_mv", 1e3 * result.difference)
    image = model.build(sets[trim.WIDE.trim_c][0])
    delta = agreement(results, sets[trim.WIDE.trim_c], image, False, trim.DESIGN_CENTRE)
    show("model_delta_trim_lsb", delta)
    if len(temperatures) > 1:
        at_corner = [result for result in results if result.setting.temperature == corner_c]
        corner_delta = agreement(at_corner, sets[corner_c], image, False, trim.DESIGN_CENTRE, name="corner")
        show("model_delta_corner_lsb", corner_delta)
        delta = max(delta, corner_delta)
    show("model_ramp_step_mv", 1e3 * sets[trim.WIDE.trim_c][1].ramp_step_v)
    show("model_delta_lsb", delta)


def centring():
    """Centring code for the fine range at its trim point.

    One conversion at the design code. A reading in range gives the code at
    once through the design step; a reading over or under range is followed
    by conversions further up or down the centring scale."""
    trials = {}
    centre = trim.DESIGN_CENTRE
    while True:
        result = channel.run_all([channel.Setting(trim.FINE.trim_c, fine=True, centre=centre)])[0]
        trials[centre] = result
        show(f"trial_code_c{centre}", result.code)
        if _in_range(result):
            break
        following = centre + (TRIAL_STEP if result.code == 255 else -TRIAL_STEP)
        following = min(max(following, 0), 31)
        if following in trials:
            raise channel.RunError(f"no centring code brings the {trim.FINE.trim_c:g} C reading into range")
        centre = following
    return trim.choose_centre({key: value.code for key, value in trials.items()}), trials


def fine():
    centre, trials = centring()
    show("centre", centre)
    wanted = [t for t in FINE_ERROR_POINTS if not (t == trim.FINE.trim_c and centre in trials)]
    results, sets = with_blocks([channel.Setting(t, fine=True, centre=centre) for t in wanted], centre, [trim.FINE.trim_c])
    by_temperature = {result.setting.temperature: result for result in results}
    by_temperature.setdefault(trim.FINE.trim_c, trials.get(centre))
    _check(list(by_temperature.values()))
    offset = trim.offset_for(by_temperature[trim.FINE.trim_c].code, trim.FINE)
    show("offset", offset)
    codes = [trim.logic_code(by_temperature[t].count, offset) for t in FINE_ERROR_POINTS]
    for temperature, code, error in zip(FINE_ERROR_POINTS, codes, trim.errors(FINE_ERROR_POINTS, codes, trim.FINE, 0)):
        show(f"code_{temperature:g}c", code)
        show("error_c", error)
        show(f"error_{temperature:g}c", error)
    compared = [by_temperature[t] for t in FINE_ERROR_POINTS]
    for result in compared:
        show(f"difference_{result.setting.temperature:g}c_mv", 1e3 * result.difference)
    delta = agreement(compared, sets[trim.FINE.trim_c], model.build(sets[trim.FINE.trim_c][0]), True, centre)
    show("model_ramp_step_mv", 1e3 * sets[trim.FINE.trim_c][1].ramp_step_v)
    show("model_delta_lsb", delta)


def fine_span():
    results = channel.run_all([channel.Setting(t, fine=True, centre=trim.DESIGN_CENTRE) for t in (30.0, 45.0)])
    for result in results:
        show("code", result.code)
    show("span_codes", results[1].code - results[0].code)


def curvature_settings(temperatures=CURVATURE_TEMPERATURES):
    """(tc2 at zero, as drawn) conversions of the curvature row, both on the schematic core.

    The row is judged on the schematic, so the core's schematic goes ahead of
    the sign-off netlist, which holds the extracted core once it is drawn."""
    for path in (TC2_ZERO, *SCHEMATIC_CORE):
        if not path.is_file():
            raise channel.RunError(f"{path} is missing")
    flat = [channel.Setting(t, tag="tc2zero", extra=f'.include "{TC2_ZERO}"', ahead=SCHEMATIC_CORE) for t in temperatures]
    drawn = [channel.Setting(t, ahead=SCHEMATIC_CORE) for t in temperatures]
    return flat, drawn


def curvature(temperatures=CURVATURE_TEMPERATURES):
    """Residual of the channel as drawn and with the resistors' tc2 at zero, at one corner."""
    flat, drawn = curvature_settings(temperatures)
    results = channel.run_all(flat + drawn)
    _check(results)
    for tag, part in (("tc2zero_", results[: len(flat)]), ("", results[len(flat):])):
        for result in part:
            show(f"interp_{tag}{label(result.setting.temperature)}", result.interpolated)
    without = residuals(results[: len(flat)])
    as_drawn = residuals(results[len(flat):])
    show("residual_pct", as_drawn[0])
    show("residual_int_pct", as_drawn[1])
    show("residual_tc2zero_pct", without[0])
    show("residual_tc2zero_int_pct", without[1])
    show("residual_ratio", without[0] / as_drawn[0])


def range_change(temperature):
    """A fine conversion then a wide one in one transient, against a lone wide conversion.

    Below the fine range the fine conversion ends at its first decision, so the
    wide one can start 40 cycles later."""
    fine_first = channel.Setting(temperature, fine=True, centre=trim.DESIGN_CENTRE, spacing=40 * channel.CLOCK_PERIOD)
    after, alone = channel.run_all([channel.Setting(temperature, tag="after_fine", before=(fine_first,)),
                                    channel.Setting(temperature)])
    _check([after, alone])
    show("code_after_fine", after.code)
    show("code_alone", alone.code)
    show("change_lsb", abs(after.code - alone.code))


def one(temperature, fine_range, centre, offset):
    result = channel.run_all([channel.Setting(temperature, fine=fine_range, centre=centre, offset=offset)])[0]
    show("code", result.code)
    show("count", result.count)
    show("interpolated", result.interpolated)
    show("time_us", result.time_us)
    show("power_mw", result.power_mw)


def trim_point(range_name):
    if range_name == "fine":
        centre, trials = centring()
        result = trials.get(centre) or channel.run_all([channel.Setting(trim.FINE.trim_c, fine=True, centre=centre)])[0]
        show("centre", centre)
        show("offset", trim.offset_for(result.code, trim.FINE))
    else:
        result = channel.run_all([channel.Setting(trim.WIDE.trim_c)])[0]
        show("offset", trim.offset_for(result.code, trim.WIDE))


def environment_number(name, default):
    text = os.environ.get(name, default)
    try:
        return float(text)
    except ValueError:
        raise channel.RunError(f"{name} = {text!r} is not a number") from None
