# ============================================================================
# model.py  block figures, runs and INL of the channel model
# ============================================================================
import dataclasses
import math
import os
import pathlib
import re
import subprocess

import numpy as np

from . import channel, interp, ngspice, rawfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
MODEL = [ROOT / "model" / "channel_equations.sv", ROOT / "model" / "channel_model.sv", ROOT / "rtl" / "tsense_ctrl.sv"]
SOURCES = MODEL + [ROOT / "benches" / "model_conversions.sv"]
BLOCKS = ["ramp", "comparator", "gain"]
DECKS = {name: ROOT / "benches" / f"model_{name}.sp" for name in BLOCKS}

# Ramp table: every 100 ns from release, past the last decision at 255.5 us
RAMP_STEP_NS = 100.0
RAMP_POINTS = 2576
FIRST_DECISION_US = 0.5
DECISIONS = 256
KICK_BEFORE = 2e-9
KICK_AFTER = 20e-9

# Transfer sweeps: five inputs a code, from two codes below the range to two
# above, which places each transition to a tenth of a code
STEPS_PER_CODE = 5
FULL_COUNT = 256


class ModelError(RuntimeError):
    pass


@dataclasses.dataclass
class Figures:
    """Block figures of one corner, as the parameter file gives them to the model."""

    corner: str
    centre: int
    gain_wide: float
    offset_wide: float
    gain_fine: float
    centring: float
    settling: float
    trips: list
    delay_ns: float
    ramp: np.ndarray

    @property
    def ramp_step_v(self):
        """Mean ramp rise a clock between the first and last decisions."""
        first = FIRST_DECISION_US * 1e3 / RAMP_STEP_NS
        last = first + (DECISIONS - 1) * 1e3 / RAMP_STEP_NS
        return float(np.interp(last, np.arange(self.ramp.size), self.ramp)
                     - np.interp(first, np.arange(self.ramp.size), self.ramp)) / (DECISIONS - 1)

    def text(self):
        lines = [
            f"# Figures of the model_ramp, model_comparator and model_gain benches, {self.corner},",
            "# written by scripts/tsense/model.py",
            f"corner          {self.corner}",
            f"gain_wide       {self.gain_wide:.9g} {self.offset_wide:.9g}",
            f"gain_fine       {self.gain_fine:.9g}",
            f"centring        {self.centre} {self.centring:.9g}",
            f"settling        {self.settling:.9g}",
            *[f"comparator_trip {held:.9g} {error:.9g}" for held, error in self.trips],
            f"delay_ns        {self.delay_ns:.9g}",
            f"ramp_step_ns    {RAMP_STEP_NS:g}",
            f"ramp            {self.ramp.size}",
        ]
        lines += [" ".join(f"{value:.9g}" for value in self.ramp[start:start + 8]) for start in range(0, self.ramp.size, 8)]
        return "\n".join(lines) + "\n"


# ============================================================================
# Block benches
# ============================================================================
def deck(name, header, netlist, centre, temperature=None):
    """A model bench body behind the corner's models and the sign-off netlist.

    A temperature given here replaces the corner's own, which the header sets,
    through the control section's option temp, as the conversions set theirs."""
    path = DECKS[name]
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    title, _, body = path.read_text().partition("\n")
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    if name == "gain":
        lines.append(f".param centre = {centre}")
    if temperature is not None:
        if body.count("\n.control\n") != 1:
            raise ModelError(f"{path} must have one control section")
        body = body.replace("\n.control\n", f"\n.control\noption temp={temperature:g}\n")
    return "\n".join(lines) + "\n" + body


def simulate(name, text, folder):
    """ngspice on one model bench in its own folder; returns the log text."""
    folder = pathlib.Path(folder) / f"model_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*"):
        if stale.is_file():
            stale.unlink()
    (folder / "run.sp").write_text(text)
    log_text = ngspice.batch(folder, "run.sp", "run.log")
    if log_text is None:
        raise ModelError(f"model_{name}: ngspice failed; see {folder / 'run.log'}")
    return folder, log_text


def printed(log_text, names, source):
    """The last value printed under each name; every one must be there and finite."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log_text)
        if not found:
            raise ModelError(f"{source}: {name} is not printed")
        try:
            value = float(found[-1])
        except ValueError:
            raise ModelError(f"{source}: {name} = {found[-1]} is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{source}: {name} is not a finite number")
        values[name] = value
    return values


def ramp_table(path):
    """Ramp above its start level every RAMP_STEP_NS from the release of its reset."""
    try:
        waves = rawfile.read(path)
    except (OSError, rawfile.RawError) as error:
        raise ModelError(f"{path}: {error}") from None
    for name in ("time", "v(vramp)", "v(vstart)", "v(lat)", "v(rrst)"):
        if name not in waves:
            raise ModelError(f"{path}: no vector {name}")
    time = waves["time"]
    half = float(np.max(waves["v(rrst)"])) / 2
    releases = interp.edges(time, waves["v(rrst)"], half, -1)
    if releases.size != 1:
        raise ModelError(f"{path}: the ramp reset falls {releases.size} times, not once")
    grid = releases[0] + np.arange(RAMP_POINTS) * RAMP_STEP_NS * 1e-9
    if grid[-1] > time[-1]:
        raise ModelError(f"{path}: the run ends {1e6 * (grid[-1] - time[-1]):.2f} us before the last ramp point")
    during = (time > releases[0]) & (time <= grid[-1])
    if np.any(waves["v(rrst)"][during] > half):
        raise ModelError(f"{path}: the ramp reset rises again before the last ramp point")
    latches = interp.edges(time, waves["v(lat)"], half, +1)
    if np.count_nonzero(latches > releases[0]) < DECISIONS:
        raise ModelError(f"{path}: fewer than {DECISIONS} latch edges after the release")

    # The latch kicks the ramp by about 1.5 mV for a few nanoseconds at each
    # of its edges, and a table point that lands in a kick moves a decision by
    # a code. The ramp is read between kicks, as the preamplifier sees it.
    quiet = np.ones(time.size, dtype=bool)
    for edge in np.concatenate([releases, latches, interp.edges(time, waves["v(lat)"], half, -1)]):
        quiet &= ~((time > edge - KICK_BEFORE) & (time < edge + KICK_AFTER))
    return np.interp(grid, time[quiet], (waves["v(vramp)"] - waves["v(vstart)"])[quiet])


def comparator_figures(log_text, source):
    names = [f"{kind}_{held}_v" for held in ("050", "160", "300") for kind in ("held", "trip")]
    values = printed(log_text, names + ["delay_ns"], source)
    trips = [(values[f"held_{held}_v"], values[f"trip_{held}_v"] - values[f"held_{held}_v"]) for held in ("050", "160", "300")]
    return trips, values["delay_ns"]


def gain_figures(log_text, centre, source):
    names = ["centre_code", "input_wa", "input_wb", "input_fa", "input_fb",
             "wa17", "wa25", "wb17", "wb25", "fa17", "fa25", "fb17", "fb25"]
    values = printed(log_text, names, source)
    if round(values["centre_code"]) != centre:
        raise ModelError(f"{source}: ran at centring code {values['centre_code']:g}, not {centre}")
    gain_wide = (values["wa17"] - values["wb17"]) / (values["input_wa"] - values["input_wb"])
    gain_fine = (values["fa17"] - values["fb17"]) / (values["input_fa"] - values["input_fb"])
    swing = values["wa17"] - values["wb17"]
    return {
        "gain_wide": gain_wide,
        "offset_wide": values["wa17"] - gain_wide * values["input_wa"],
        "gain_fine": gain_fine,
        "centring": gain_fine * values["input_fa"] - values["fa17"],
        "settling": (values["wa25"] - values["wb25"] - swing) / swing,
    }


def figures(header, netlist, folder, centre, corner, temperature=None):
    """Simulates the three model benches at this corner, one after another, and returns their figures."""
    runs = {name: simulate(name, deck(name, header, netlist, centre, temperature), folder) for name in BLOCKS}
    return collect(runs, centre, corner, folder)


def collect(runs, centre, corner, folder):
    """Figures from the (folder, log text) of each model bench; writes the parameter file into folder."""
    ramp_folder, _ = runs["ramp"]
    trips, delay_ns = comparator_figures(runs["comparator"][1], runs["comparator"][0] / "run.log")
    gain = gain_figures(runs["gain"][1], centre, runs["gain"][0] / "run.log")
    result = Figures(corner=corner, centre=centre, trips=trips, delay_ns=delay_ns,
                     ramp=ramp_table(ramp_folder / "model_ramp.raw"), **gain)
    (pathlib.Path(folder) / "model_parameters.txt").write_text(result.text())
    return result


# ============================================================================
# Model runs
# ============================================================================
def build(folder):
    """The model, the real logic and the conversion bench, compiled into folder."""
    for path in SOURCES:
        if not path.is_file():
            raise ModelError(f"{path} is missing")
    image = pathlib.Path(folder) / "model.vvp"
    image.unlink(missing_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)], capture_output=True, text=True)
    if done.returncode != 0 or not image.is_file():
        raise ModelError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return image


def convert(image, parameters, rows, folder, name):
    """Conversions of the model, one a row of (fine, centre, offset, difference).

    Returns an array of (code, count, held voltage) rows."""
    folder = pathlib.Path(folder)
    listing = folder / f"{name}_conversions.txt"
    results = folder / f"{name}_results.txt"
    results.unlink(missing_ok=True)
    listing.write_text("".join(f"{int(fine)} {centre} {offset & 0xFF} {difference:.12g}\n"
                               for fine, centre, offset, difference in rows))
    done = subprocess.run(["vvp", "-n", str(image), f"+parameters={parameters}", f"+conversions={listing}",
                           f"+results={results}"], capture_output=True, text=True)
    summary = re.search(r"(?m)^conversions = (\d+)$", done.stdout)
    if done.returncode != 0 or not summary or "FATAL" in done.stdout + done.stderr:
        raise ModelError(f"the model run {name} failed:\n{done.stdout}{done.stderr}")
    table = np.loadtxt(results, ndmin=2) if results.stat().st_size else np.empty((0, 3))
    if int(summary[1]) != len(rows) or table.shape != (len(rows), 3):
        raise ModelError(f"the model run {name} gave {table.shape[0]} results for {len(rows)} conversions")
    return table


# ============================================================================
# Transfer and INL
# ============================================================================
def transitions(inputs, counts):
    """Input at which the count first reaches each of 1 .. FULL_COUNT - 1.

    The inputs must rise, and the transfer must start below count 1 and
    reach the last count, so that every transition is bracketed."""
    inputs = np.asarray(inputs, dtype=float)
    counts = np.asarray(counts)
    if inputs.size < 2 or np.any(np.diff(inputs) <= 0):
        raise ModelError("the transfer's inputs must rise")
    if counts[0] >= 1 or counts[-1] < FULL_COUNT - 1:
        raise ModelError(f"the transfer runs from count {counts[0]} to {counts[-1]}, not across the whole range")
    levels = np.empty(FULL_COUNT - 1)
    for code in range(1, FULL_COUNT):
        reached = int(np.argmax(counts >= code))
        levels[code - 1] = (inputs[reached - 1] + inputs[reached]) / 2
    return levels


def inl(levels):
    """INL of each transition in LSB against the line through the first and last."""
    levels = np.asarray(levels, dtype=float)
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    if not lsb > 0:
        raise ModelError("the transfer does not rise")
    return (levels - levels[0]) / lsb - np.arange(levels.size)


def sweep_rows(fig, fine):
    """Inputs that take the held voltage from two codes below the first decision's trip to two above the last's.

    The trip error widens the span on both sides, so that a comparator that
    trips early or late still leaves every transition inside the sweep."""
    step = fig.ramp_step_v
    positions = np.arange(fig.ramp.size)
    first = float(np.interp(FIRST_DECISION_US * 1e3 / RAMP_STEP_NS, positions, fig.ramp))
    last = float(np.interp((FIRST_DECISION_US + DECISIONS - 1) * 1e3 / RAMP_STEP_NS, positions, fig.ramp))
    error = max(abs(trip_error) for _, trip_error in fig.trips)
    low = first - error - 2 * step
    high = last + error + 2 * step
    held = low + np.arange(int(math.ceil((high - low) / step * STEPS_PER_CODE)) + 1) * step / STEPS_PER_CODE
    if fine:
        differences = (held + fig.centring) / fig.gain_fine
    else:
        differences = (held - fig.offset_wide) / fig.gain_wide
    return [(fine, fig.centre, 0, difference) for difference in differences]


# ============================================================================
# Model bench
# ============================================================================
def show(name, value):
    print(f"{name} = {value:.6g}")


def inl_bench(centre):
    """INL of both ranges on the model, with the block figures of this corner."""
    place = channel.environment(logic=False)
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise ModelError("SIGNOFF_CORNER not set: run this through signoff (see the Makefile)")
    folder = place["folder"]
    fig = figures(place["header"], place["netlist"], folder, centre, corner)
    image = build(folder)
    parameters = folder / "model_parameters.txt"

    show("gain_wide", fig.gain_wide)
    show("offset_wide_mv", 1e3 * fig.offset_wide)
    show("gain_fine", fig.gain_fine)
    show("centring_v", fig.centring)
    show("settling_pct", 100 * fig.settling)
    show("ramp_step_mv", 1e3 * fig.ramp_step_v)
    for held, error in fig.trips:
        show(f"trip_error_{1e3 * held:03.0f}mv_uv", 1e6 * error)
    show("delay_ns", fig.delay_ns)

    for name, fine in (("wide", False), ("fine", True)):
        rows = sweep_rows(fig, fine)
        table = convert(image, parameters, rows, folder, name)
        inputs = np.array([row[3] for row in rows])
        levels = transitions(inputs, table[:, 1])
        errors = inl(levels)
        np.savetxt(folder / f"inl_{name}.txt", np.column_stack([np.arange(1, FULL_COUNT), levels, errors]),
                   header=f"INL of the {name} range on the model at {fig.corner}: count, input (V), INL (LSB)")
        show(f"dnl_{name}_lsb", float(np.max(np.abs(np.diff(errors)))))
        show(f"inl_{name}_lsb", float(np.max(np.abs(errors))))
