# ============================================================================
# test_logic.py  conversion logic in Icarus
# ============================================================================
import os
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


# ============================================================================
# Logic bench around the model
# ============================================================================
BENCH_FILES = ["scripts/logic_bench.py", "model/channel_equations.sv", "model/channel_model.sv", "rtl/tsense_ctrl.sv",
               "benches/logic_bench.sv", "benches/logic_reset.sv", "tests/cases/logic_bench_parameters.txt",
               "tests/faults/logic_offset_zero_extended.patch"]


def copy_bench(target):
    for name in BENCH_FILES:
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, target / name)


def run_bench(root, folder):
    return subprocess.run(["python3", str(root / "scripts" / "logic_bench.py")], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))


def test_parameter_file_is_its_generator_output():
    import logic_parameters
    assert (ROOT / "tests" / "cases" / "logic_bench_parameters.txt").read_text() == logic_parameters.text()


def test_logic_bench_passes(tmp_path):
    done = run_bench(ROOT, tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert re.search(r"(?m)^failures = 0$", done.stdout), done.stdout
    assert re.search(r"(?m)^unknown_outputs = 0$", done.stdout), done.stdout


def test_planted_offset_fault_fails_the_bench(tmp_path):
    copy_bench(tmp_path)
    subprocess.run(["patch", "-p1", "-s", "-i", "tests/faults/logic_offset_zero_extended.patch"], cwd=tmp_path, check=True)
    done = run_bench(tmp_path, tmp_path / "run")
    assert done.returncode == 0, done.stdout + done.stderr
    failures = re.search(r"(?m)^failures = (\d+)$", done.stdout)
    assert failures and int(failures[1]) > 0, done.stdout


def test_logic_bench_that_cannot_compile_fails(tmp_path):
    copy_bench(tmp_path)
    with open(tmp_path / "rtl" / "tsense_ctrl.sv", "a") as rtl:
        rtl.write("not verilog\n")
    done = run_bench(tmp_path, tmp_path / "run")
    assert done.returncode != 0
    assert "failures =" not in done.stdout
