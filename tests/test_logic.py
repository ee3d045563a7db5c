# ============================================================================
# test_logic.py  conversion logic in Icarus
# ============================================================================
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_logic_bench(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is missing"
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "tsense_ctrl.sv"),
                    str(ROOT / "tests" / "logic" / "tb_tsense_ctrl.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    summary = re.search(r"(?m)^(\d+) passed, (\d+) failed$", done.stdout)
    assert summary, done.stdout
    assert int(summary[2]) == 0, done.stdout
    assert int(summary[1]) > 100


def test_cosim_image_builds(tmp_path):
    image = tmp_path / "cosim.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tsense_ctrl_cosim", "-o", str(image), str(ROOT / "rtl" / "tsense_ctrl.sv"),
                    str(ROOT / "rtl" / "tsense_ctrl_cosim.sv")], check=True)
    assert image.stat().st_size > 0
