# ============================================================================
# channel.py  whole-channel conversion decks and parallel runs
# ============================================================================
import concurrent.futures
import dataclasses
import os
import pathlib
import re
import subprocess

import numpy as np

from . import interp, rawfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
TOP = ROOT / "circuits" / "cabslopetherm.spice"
LOGIC = ROOT / "build" / "rtl" / "tsense_ctrl.vvp"

# Bench timing, in seconds
CLOCK_PERIOD = 1e-6
SUPPLY_RISE = 10e-6
EN_RISE = 20e-6
START_DELAY = 50e-6
CONVERSION = 276e-6
EDGE = 5e-9

SAVED = ["v(clk)", "v(xdut.rrst)", "v(xdut.cmp)", "v(xdut.xcomp.pre_p)", "v(xdut.xcomp.pre_n)",
         "v(done)", "v(xdut.vop)", "v(xdut.von)", "v(xdut.vptat)", "v(xdut.vctat)", "i(vsup)"]
SAVED += [f"v(code{bit})" for bit in range(8)]


class RunError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Setting:
    """One conversion: temperature, range, centring code, offset and circuit changes."""

    temperature: float
    fine: bool = False
    centre: int = 16
    offset: int = 0
    tag: str = ""
    extra: str = ""
    ahead: tuple = ()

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
    folder: pathlib.Path


def environment():
    """Header, netlist and work folder that signoff hands to a command bench."""
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "folder": "SIGNOFF_DIR"}
    missing = [variable for variable in names.values() if not os.environ.get(variable)]
    if missing:
        raise RunError(f"{', '.join(missing)} not set: run this through signoff (see the Makefile)")
    found = {key: pathlib.Path(os.environ[variable]) for key, variable in names.items()}
    for key in ("header", "netlist"):
        if not found[key].is_file():
            raise RunError(f"{found[key]} does not exist")
    if not LOGIC.is_file():
        raise RunError(f"{LOGIC} is missing: run make rtl first")
    return found


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def deck(setting, header, netlist):
    """A deck of one conversion: supply up at 0, en at EN_RISE, start START_DELAY later."""
    start = EN_RISE + START_DELAY
    stop = start + CONVERSION + 3 * CLOCK_PERIOD
    top = TOP.read_text().replace("$ROOT/build/rtl/tsense_ctrl.vvp", "./tsense_ctrl.vvp")
    trim = bits(setting.centre, 5)
    offset = bits(setting.offset & 0xFF, 8)
    statics = [("fine_in", int(setting.fine))]
    statics += [(f"trim{4 - index}", bit) for index, bit in enumerate(trim)]
    statics += [(f"offset{7 - index}", bit) for index, bit in enumerate(offset)]

    lines = [f"* cabslopetherm conversion {setting.name}"]
    lines += [f'.include "{path}"' for path in setting.ahead]
    lines += [f'.include "{header}"', f'.include "{netlist}"', setting.extra, top]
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
        f"vstart start_src 0 pwl(0 0 {start:g} 0 {start + EDGE:g} {{vdd}} {start + 2e-6:g} {{vdd}} {start + 2e-6 + EDGE:g} 0)",
        "rstart start_src start 1k",
    ]
    for name, value in statics:
        lines.append(f"v{name} {name}_src 0 {'{vdd}' if value else '0'}")
        lines.append(f"r{name} {name}_src {name} 1k")
    pins = ["vdd", "0", "vref", "en", "clk", "rst_n", "start", "fine_in"]
    pins += [f"trim{bit}" for bit in reversed(range(5))] + [f"offset{bit}" for bit in reversed(range(8))]
    pins += [f"code{bit}" for bit in reversed(range(8))] + ["done"]
    lines += ["", "xdut " + " ".join(pins) + " cabslopetherm", ""]
    lines += [f"cload_{name} {name} 0 50f" for name in [f"code{bit}" for bit in range(8)] + ["done"]]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "option klu",
        f"option temp={setting.temperature:g}",
        "save " + " ".join(SAVED),
        f"tran 20n {stop:g} uic",
        "write conversion.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(setting, header, netlist, base):
    folder = pathlib.Path(base) / setting.name
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "tsense_ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(LOGIC)
    (folder / "conversion.sp").write_text(deck(setting, header, netlist))
    with open(folder / "conversion.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "conversion.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "conversion.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", text):
        raise RunError(f"ngspice failed for {setting.name}; see {folder / 'conversion.log'}")
    return measure(setting, folder)


def measure(setting, folder):
    waves = rawfile.read(folder / "conversion.raw")
    time = waves["time"]
    vdd = float(np.max(waves["v(clk)"]))
    threshold = vdd / 2
    done_edges = interp.edges(time, waves["v(done)"], threshold, +1)
    if done_edges.size == 0:
        raise RunError(f"{setting.name}: done never rose")
    finished = done_edges[0]
    after = np.searchsorted(time, finished + 1e-6)
    if after >= time.size:
        raise RunError(f"{setting.name}: the run ends before the code can be read")
    code = sum(int(waves[f"v(code{bit})"][after] > threshold) << bit for bit in range(8))

    start = EN_RISE + START_DELAY
    window = (time >= start) & (time <= finished)
    current = -np.trapezoid(waves["i(vsup)"][window], time[window]) / (finished - start)
    count = interp.count(time, waves["v(clk)"], waves["v(xdut.rrst)"], waves["v(xdut.cmp)"], threshold)
    preamp = waves["v(xdut.xcomp.pre_p)"] - waves["v(xdut.xcomp.pre_n)"]
    try:
        fraction = interp.interpolated(time, waves["v(clk)"], waves["v(xdut.rrst)"], waves["v(xdut.cmp)"], preamp, threshold)
    except interp.ConversionError:
        fraction = float("nan")
    return Result(setting, code, count, fraction, (finished - start) * 1e6, current * vdd * 1e3, folder)


def run_all(settings, workers=None):
    """Each setting in its own folder and ngspice process, in parallel."""
    place = environment()
    workers = workers or int(os.environ.get("CABSLOPETHERM_WORKERS", "0")) or len(settings)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(run, setting, place["header"], place["netlist"], place["folder"]) for setting in settings]
        return [job.result() for job in jobs]
