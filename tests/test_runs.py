# ============================================================================
# test_runs.py  every conversion simulated in its bench's own folder
# ============================================================================
import subprocess

import pytest

from tsense import channel, ngspice as batch


class Ngspice:
    """Stands in for ngspice: counts runs and writes waveforms naming their folder."""

    def __init__(self, returncode=0):
        self.folders = []
        self.returncode = returncode

    def __call__(self, arguments, cwd, stdout, stderr):
        self.folders.append(cwd)
        if self.returncode == 0:
            (cwd / "conversion.raw").write_text(str(cwd))
        return subprocess.CompletedProcess(arguments, self.returncode)


@pytest.fixture
def ngspice(tmp_path, monkeypatch):
    image = tmp_path / "logic.vvp"
    image.write_bytes(b"logic")
    monkeypatch.setattr(channel, "LOGIC", image)
    monkeypatch.setattr(channel, "measure", lambda setting, folder: (folder / "conversion.raw").read_text())
    fake = Ngspice()
    monkeypatch.setattr(batch.subprocess, "run", fake)
    return fake


def inputs(folder):
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(f"* header of {folder.name}\n")
    netlist.write_text(f"* cells of {folder.name}\n")
    return header, netlist


def test_two_benches_each_simulate_the_same_setting(tmp_path, ngspice):
    setting = channel.Setting(27.0)
    wide, curvature = tmp_path / "sweep_wide", tmp_path / "curvature"
    first = channel.run(setting, *inputs(wide), wide)
    second = channel.run(setting, *inputs(curvature), curvature)
    assert ngspice.folders == [wide / setting.name, curvature / setting.name]
    assert (first, second) == (str(wide / setting.name), str(curvature / setting.name))


def test_a_second_run_simulates_again(tmp_path, ngspice):
    setting = channel.Setting(37.0, fine=True)
    for _ in range(2):
        channel.run(setting, *inputs(tmp_path / "channel"), tmp_path / "channel")
    assert len(ngspice.folders) == 2


def test_only_the_logic_image_is_linked(tmp_path, ngspice):
    setting = channel.Setting(-40.0)
    channel.run(setting, *inputs(tmp_path / "other"), tmp_path / "other")
    channel.run(setting, *inputs(tmp_path / "own"), tmp_path / "own")
    folder = tmp_path / "own" / setting.name
    assert [path.name for path in folder.iterdir() if path.is_symlink()] == ["tsense_ctrl.vvp"]
    assert (folder / "conversion.raw").read_text() == str(folder)


def test_failed_run_leaves_no_earlier_waveforms(tmp_path, ngspice):
    setting = channel.Setting(125.0)
    base = tmp_path / "sweep_wide"
    channel.run(setting, *inputs(base), base)
    ngspice.returncode = 1
    with pytest.raises(channel.RunError, match=setting.name):
        channel.run(setting, *inputs(base), base)
    assert not (base / setting.name / "conversion.raw").exists()


def test_run_all_works_in_the_bench_folder(tmp_path, ngspice, monkeypatch):
    header, netlist = inputs(tmp_path / "signoff")
    bench = tmp_path / "signoff" / "run"
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(bench))
    monkeypatch.setenv("CABSLOPETHERM_POOL", "1")
    monkeypatch.setenv("CABSLOPETHERM_SLOTS", str(tmp_path / "slots"))
    settings = [channel.Setting(27.0), channel.Setting(27.0, tag="tc2zero")]
    assert channel.run_all(settings) == [str(bench / setting.name) for setting in settings]
    assert sorted(ngspice.folders) == sorted(bench / setting.name for setting in settings)
