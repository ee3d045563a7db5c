# ============================================================================
# test_curvature_deck.py  curvature conversions on the schematic sensor core
# ============================================================================
import re
import shutil
import subprocess

import pytest

from tsense import channel, sweeps

EXTRACTED_CORE = """\
* sensor_core extracted
.subckt sensor_core vdd vss en vptat vctat
X0 vptat en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 vctat en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
C0 vptat vss 3.1f
C1 vctat vss 2.7f
.ends
"""


def definitions(path, found=None):
    """Every .subckt of a deck and of the files that it includes, in ngspice's reading order."""
    found = [] if found is None else found
    name, body = None, []
    for line in path.read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".include" and name is None:
            definitions(path.parent / words[1].strip('"'), found)
        elif keyword == ".subckt":
            name, body = words[1].lower(), [line]
        elif name is not None:
            body.append(line)
            if keyword == ".ends":
                found.append((name, "\n".join(body)))
                name = None
    return found


def used(path):
    """The definition that ngspice simulates for each name: the first one."""
    chosen = {}
    for name, body in definitions(path):
        chosen.setdefault(name, body)
    return chosen


def schematic(cell):
    return dict(definitions(sweeps.ROOT / "circuits" / f"{cell}.spice"))[cell]


@pytest.fixture
def place(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models of one corner\n")
    netlist = tmp_path / "cells.spice"
    others = ["bias_gen", "ota_fc", "gain_stage", "ramp", "comparator"]
    netlist.write_text(EXTRACTED_CORE + "".join((sweeps.ROOT / "circuits" / f"{cell}.spice").read_text() for cell in others))
    return header, netlist


def write_deck(setting, place, folder):
    path = folder / f"{setting.name}.sp"
    path.write_text(channel.deck(setting, *place))
    return path


def test_ngspice_keeps_the_first_definition(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    deck = tmp_path / "twice.sp"
    deck.write_text("two definitions of one name\n"
                    ".subckt core a b\nr1 a b 1k\n.ends core\n"
                    ".subckt core a b\nr1 a b 2k\n.ends core\n"
                    "v1 in 0 1\nx1 in 0 core\n"
                    ".control\nset num_threads=1\nop\nlet r_ohm = 1 / abs(i(v1))\nprint r_ohm\n.endc\n.end\n")
    done = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = re.search(r"r_ohm\s*=\s*(\S+)", done.stdout)
    assert found, done.stdout
    assert float(found.group(1)) == pytest.approx(1e3)


def test_both_sets_simulate_the_schematic_core(tmp_path, place):
    flat, drawn = sweeps.curvature_settings()
    assert len(flat) == len(drawn) == len(sweeps.CURVATURE_TEMPERATURES)
    for setting in flat + drawn:
        chosen = used(write_deck(setting, place, tmp_path))
        for cell in ("sensor_core", "ptat_cell", "ctat_cell"):
            assert chosen[cell] == schematic(cell), f"{setting.name}: {cell} is not the schematic"
        assert chosen["ramp"] == schematic("ramp")


@pytest.mark.parametrize("temperatures, count, widest", [(sweeps.CURVATURE_TEMPERATURES, 7, 27.5),
                                                         (sweeps.DENSE_TEMPERATURES, 24, 7.25)])
def test_curvature_temperatures_spread_evenly(temperatures, count, widest):
    assert len(temperatures) == count
    assert temperatures[0] == -40.0 and temperatures[-1] == 125.0
    steps = [b - a for a, b in zip(temperatures, temperatures[1:])]
    assert max(steps) <= widest
    assert max(steps) - min(steps) <= 0.1 + 1e-9


def test_dense_settings_cover_every_temperature():
    flat, drawn = sweeps.curvature_settings(sweeps.DENSE_TEMPERATURES)
    assert [setting.temperature for setting in flat] == [setting.temperature for setting in drawn] == sweeps.DENSE_TEMPERATURES
    assert len({setting.name for setting in flat + drawn}) == 2 * len(sweeps.DENSE_TEMPERATURES)


def test_only_the_tc2zero_set_zeroes_the_coefficient(tmp_path, place):
    flat, drawn = sweeps.curvature_settings()
    for setting in flat:
        assert f'.include "{sweeps.TC2_ZERO}"' in channel.deck(setting, *place)
    for setting in drawn:
        assert "tc2_zero" not in channel.deck(setting, *place)


def test_other_benches_keep_the_netlist_core(tmp_path, place):
    chosen = used(write_deck(channel.Setting(27.0), place, tmp_path))
    assert "X0 vptat en vss vss" in chosen["sensor_core"]
    assert "ptat_cell" not in chosen
