# ============================================================================
# channel.py  whole-channel conversion decks and parallel runs
# ============================================================================
import concurrent.futures
import dataclasses
import fcntl
import os
import pathlib
import re
import threading

import numpy as np

from . import interp, ngspice, rawfile, trim

ROOT = pathlib.Path(__file__).resolve().parents[2]
TOP = ROOT / "circuits" / "cabslopetherm.spice"
LOGIC = ROOT / "build" / "rtl" / "tsense_ctrl.vvp"

# Bench timing, in seconds
CLOCK_PERIOD = 1e-6
SUPPLY_RISE = 10e-6
EN_RISE = 10e-6
START_DELAY = 50e-6
CONVERSION = 276e-6
EDGE = 5e-9
READ_AFTER = 1e-6
MAX_STEP = 100e-9
SAMPLE_LEAD = 2e-9

SAVED = ["v(clk)", "v(xdut.rrst)", "v(xdut.cmp)", "v(xdut.xcomp.pre_p)", "v(xdut.xcomp.pre_n)",
         "v(done)", "v(xdut.vop)", "v(xdut.von)", "v(xdut.vptat)", "v(xdut.vctat)", "v(xdut.smpe)", "i(vsup)"]
SAVED += [f"v(code{bit})" for bit in range(8)]


class RunError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Setting:
    """One conversion: temperature, range, centring code, offset and circuit changes."""

    temperature: float
    fine: bool = False
    centre: int = trim.DESIGN_CENTRE
    offset: int = 0
    tag: str = ""
    extra: str = ""
    ahead: tuple = ()
    before: tuple = ()
    spacing: float = CONVERSION + 4 * CLOCK_PERIOD

    @property
    def name(self):
        label = f"{'fine' if self.fine else 'wide'}_{self.temperature:g}C_c{self.centre}"
        return re.sub(r"[^\w.+-]", "_", label + (f"_{self.tag}" if self.tag else ""))


@dataclasses.dataclass
class Result:
    setting: Setting
    code: int
    count: int
    interpolated: float
    time_us: float
    power_mw: float
    difference: float
    folder: pathlib.Path


def environment(logic=True):
    """Header, netlist and work folder that signoff hands to a command bench.

    With logic, the conversions' logic image must be built too."""
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "folder": "SIGNOFF_DIR"}
    missing = [variable for variable in names.values() if not os.environ.get(variable)]
    if missing:
        raise RunError(f"{', '.join(missing)} not set: run this through signoff (see the Makefile)")
    found = {key: pathlib.Path(os.environ[variable]) for key, variable in names.items()}
    for key in ("header", "netlist"):
        if not found[key].is_file():
            raise RunError(f"{found[key]} does not exist")
    if logic and not LOGIC.is_file():
        raise RunError(f"{LOGIC} is missing: run make rtl first")
    return found


def starts(setting):
    """Start time of each conversion of a deck: the earlier ones of setting.before, then setting."""
    times = [EN_RISE + START_DELAY]
    for earlier in setting.before:
        times.append(times[-1] + earlier.spacing)
    return times


def levels(name, values, times):
    """A logic input that takes values[i] from 2 us before times[i] on, through 1 kohm."""
    if len(set(values)) == 1:
        source = f"v{name} {name}_src 0 {'{vdd}' if values[0] else '0'}"
    else:
        points = [f"0 {'{vdd}' if values[0] else '0'}"]
        for previous, value, at in zip(values, values[1:], times[1:]):
            if value != previous:
                change = at - 2 * CLOCK_PERIOD
                points += [f"{change:g} {'{vdd}' if previous else '0'}", f"{change + EDGE:g} {'{vdd}' if value else '0'}"]
        source = f"v{name} {name}_src 0 pwl({' '.join(points)})"
    return [source, f"r{name} {name}_src {name} 1k"]


def deck(setting, header, netlist):
    """Supply up at 0, en at EN_RISE, then one conversion after another, START_DELAY after en.

    The transient stops READ_AFTER past the last conversion's done, so that a
    conversion ended early by its trip is not simulated to the full count. Its
    end leaves room for the 3 clocks that a start can wait for the refresh
    pattern."""
    conversions = list(setting.before) + [setting]
    times = starts(setting)
    stop = times[-1] + CONVERSION + 6 * CLOCK_PERIOD
    top = TOP.read_text().replace("$ROOT/build/rtl/tsense_ctrl.vvp", "./tsense_ctrl.vvp")

    # ngspice keeps the first .subckt of a name and ignores a later one with a
    # warning, so the files of setting.ahead replace the netlist's cells of the same names.
    lines = [f"* cabslopetherm conversion {setting.name}", f'.include "{header}"']
    lines += [f'.include "{path}"' for path in setting.ahead]
    lines += [f'.include "{netlist}"', setting.extra, top]
    pulses = " ".join(f"{at:g} 0 {at + EDGE:g} {{vdd}} {at + 2e-6:g} {{vdd}} {at + 2e-6 + EDGE:g} 0" for at in times)
    lines += [
        "* Supplies and reference",
        f"vsup  vdd 0 pwl(0 0 {SUPPLY_RISE:g} {{vdd}})",
        f"vvref vref_src 0 pwl(0 0 {SUPPLY_RISE:g} {{vref}})",
        "rvref vref_src vref 100",
        "",
        "* Logic inputs",
        f"vclk   clk_src 0 pulse(0 {{vdd}} {CLOCK_PERIOD / 2:g} {EDGE:g} {EDGE:g} {CLOCK_PERIOD / 2 - EDGE:g} {CLOCK_PERIOD:g})",
        "rclk   clk_src clk 100",
        f"ven    en_src 0 pwl(0 0 {EN_RISE:g} 0 {EN_RISE + EDGE:g} {{vdd}})",
        "ren    en_src en 1k",
        f"vrst   rst_src 0 pwl(0 0 {SUPPLY_RISE / 2:g} 0 {SUPPLY_RISE / 2 + EDGE:g} {{vdd}})",
        "rrst   rst_src rst_n 1k",
        f"vstart start_src 0 pwl(0 0 {pulses})",
        "rstart start_src start 1k",
    ]
    lines += levels("fine_in", [int(item.fine) for item in conversions], times)
    for bit in reversed(range(5)):
        lines += levels(f"trim{bit}", [(item.centre >> bit) & 1 for item in conversions], times)
    for bit in reversed(range(8)):
        lines += levels(f"offset{bit}", [((item.offset & 0xFF) >> bit) & 1 for item in conversions], times)
    pins = ["vdd", "0", "vref", "en", "clk", "rst_n", "start", "fine_in"]
    pins += [f"trim{bit}" for bit in reversed(range(5))] + [f"offset{bit}" for bit in reversed(range(8))]
    pins += [f"code{bit}" for bit in reversed(range(8))] + ["done"]
    lines += ["", "xdut " + " ".join(pins) + " cabslopetherm", ""]
    lines += [f"cload_{name} {name} 0 50f" for name in [f"code{bit}" for bit in range(8)] + ["done"]]

    # One pause at each done; an earlier conversion's pause is followed by one
    # past the next start, where its done has fallen again.
    pauses = ["stop when v(done) > 0.9", f"tran 20n {stop:g} 0 {MAX_STEP:g} uic"]
    for at in times[1:]:
        pauses += ["delete all", f"stop when time > {at + 3 * CLOCK_PERIOD:g}", "resume",
                   "delete all", "stop when v(done) > 0.9", "resume"]
    pauses += [f"let read_until = time[length(time) - 1] + {READ_AFTER * 1.2:g}", "delete all",
               "stop when time > $&read_until", "resume"]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        # trtol stays at the 1 that XSPICE forces: at 3 and at ngspice's default
        # of 7 the latch decided a code early or late in some conversions.
        "option klu",
        f"option temp={setting.temperature:g}",
        "save " + " ".join(SAVED),
        *pauses,
        "write conversion.raw",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(text, folder):
    """ngspice on the deck text in folder; the folder is left with conversion.sp, .log and .raw."""
    folder.mkdir(parents=True, exist_ok=True)

    # A failed run must not leave an earlier run's waveforms to be measured.
    for name in ("conversion.log", "conversion.raw"):
        (folder / name).unlink(missing_ok=True)

    link = folder / "tsense_ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(LOGIC)
    (folder / "conversion.sp").write_text(text)
    if ngspice.batch(folder, "conversion.sp", "conversion.log") is None:
        raise RunError(f"ngspice failed; see {folder / 'conversion.log'}")


def run(setting, header, netlist, base):
    """One conversion, simulated in its own folder under base."""
    folder = pathlib.Path(base) / setting.name
    try:
        simulate(deck(setting, header, netlist), folder)
    except RunError as error:
        raise RunError(f"{setting.name}: {error}") from None
    return measure(setting, folder)


def measure(setting, folder):
    waves = rawfile.read(folder / "conversion.raw")
    time = waves["time"]
    vdd = float(np.max(waves["v(clk)"]))
    threshold = vdd / 2
    start = starts(setting)[-1]
    done_edges = interp.edges(time, waves["v(done)"], threshold, +1)
    done_edges = done_edges[done_edges > start]
    if done_edges.size == 0:
        raise RunError(f"{setting.name}: done never rose")
    finished = done_edges[0]
    after = np.searchsorted(time, finished + READ_AFTER)
    if after >= time.size:
        raise RunError(f"{setting.name}: the run ends before the code can be read")
    code = sum(int(waves[f"v(code{bit})"][after] > threshold) << bit for bit in range(8))

    window = (time >= start) & (time <= finished)
    current = -np.trapezoid(waves["i(vsup)"][window], time[window]) / (finished - start)
    count = interp.count(time, waves["v(clk)"], waves["v(xdut.rrst)"], waves["v(xdut.cmp)"], threshold)
    preamp = waves["v(xdut.xcomp.pre_p)"] - waves["v(xdut.xcomp.pre_n)"]
    try:
        fraction = interp.interpolated(time, waves["v(clk)"], waves["v(xdut.rrst)"], waves["v(xdut.cmp)"], preamp, threshold)
    except interp.ConversionError:
        fraction = float("nan")
    return Result(setting, code, count, fraction, (finished - start) * 1e6, current * vdd * 1e3,
                  sampled_difference(time, waves, start, threshold, setting.name), folder)


def sampled_difference(time, waves, start, threshold, name):
    """vptat - vctat as the gain stage samples it, 2 ns before smpe opens the summing nodes."""
    opens = interp.edges(time, waves["v(xdut.smpe)"], threshold, -1)
    opens = opens[opens > start]
    if opens.size == 0:
        raise RunError(f"{name}: smpe never fell after the start")
    at = opens[0] - SAMPLE_LEAD
    return float(np.interp(at, time, waves["v(xdut.vptat)"] - waves["v(xdut.vctat)"]))


def lanes(settings, work, pool_size=None, slots=None):
    """work(setting) for every setting, in order of settings, on the bench's own lane and pool lanes.

    signoff counts a command bench as one process. More processes run only
    in pool lanes, each of which holds the lock of one slot file shared by
    every bench of the run; the Makefile gives signoff that many fewer cores,
    so that the ngspice processes never outnumber them."""
    pool_size = int(os.environ.get("CABSLOPETHERM_POOL", "0")) if pool_size is None else pool_size
    slots = pathlib.Path(os.environ.get("CABSLOPETHERM_SLOTS", ROOT / "build" / "slots")) if slots is None else slots
    pending = list(enumerate(settings))
    results = [None] * len(settings)
    taking = threading.Lock()

    def drain():
        while True:
            with taking:
                if not pending:
                    return
                index, setting = pending.pop(0)
            results[index] = work(setting)

    def pool_lane(number):
        slots.mkdir(parents=True, exist_ok=True)
        with open(slots / f"slot{number}", "a") as handle:
            fcntl.flock(handle, fcntl.LOCK_EX)
            try:
                drain()
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)

    extra = max(0, min(pool_size, len(settings) - 1))
    with concurrent.futures.ThreadPoolExecutor(max_workers=1 + extra) as pool:
        jobs = [pool.submit(drain)] + [pool.submit(pool_lane, number) for number in range(extra)]
        for job in jobs:
            job.result()
    return results


def run_all(settings):
    """Each setting in its own folder and ngspice process."""
    place = environment()
    return lanes(settings, lambda setting: run(setting, place["header"], place["netlist"], place["folder"]))
