#!/usr/bin/env python3
# ============================================================================
# logic_bench.py  logic bench and reset test around the channel model
# ============================================================================
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["model/channel_equations.sv", "model/channel_model.sv", "rtl/tsense_ctrl.sv"]
PARAMETERS = "tests/cases/logic_bench_parameters.txt"

# Lines that a bench may print. Anything else, on stdout or stderr, stops the
# check, because an output that is not understood is not a pass.
KNOWN = [re.compile(pattern) for pattern in (
    r"FAIL .*",
    r"(checks|failures|samples|unknown_outputs) = \d+",
    r".+\.sv:\d+: \$finish called at \d+ \(1ps\)",
)]


class BenchError(Exception):
    pass


def simulate(bench, folder):
    """Compile one bench with the sources into folder, run it and return its output."""
    image = folder / f"{bench}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in SOURCES]
    command.append(str(ROOT / "benches" / f"{bench}.sv"))
    built = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{bench}.compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0 or not image.is_file():
        raise BenchError(f"{bench}: iverilog failed\n{built.stdout}{built.stderr}")

    run = subprocess.run(["vvp", "-n", str(image), f"+parameters={ROOT / PARAMETERS}"],
                         capture_output=True, text=True)
    (folder / f"{bench}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{bench}: vvp exited with {run.returncode}\n{run.stdout}{run.stderr}")
    if run.stderr.strip():
        raise BenchError(f"{bench}: vvp wrote to stderr\n{run.stderr}")
    unknown = [line for line in run.stdout.splitlines() if not any(pattern.fullmatch(line) for pattern in KNOWN)]
    if unknown:
        raise BenchError(f"{bench}: output not understood\n" + "\n".join(unknown[:20]))
    return run.stdout


def figure(bench, text, name):
    found = re.findall(rf"(?m)^{name} = (\d+)$", text)
    if len(found) != 1:
        raise BenchError(f"{bench}: expected one line '{name} = N', found {len(found)}")
    return int(found[0])


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench")
    folder.mkdir(parents=True, exist_ok=True)

    try:
        # Logic bench: one FAIL line for each failed check
        text = simulate("logic_bench", folder)
        checks = figure("logic_bench", text, "checks")
        failures = figure("logic_bench", text, "failures")
        listed = sum(line.startswith("FAIL ") for line in text.splitlines())
        if checks == 0 or listed != failures:
            raise BenchError(f"logic_bench: {checks} checks, {failures} failures and {listed} FAIL lines do not agree")

        # Reset test
        text = simulate("logic_reset", folder)
        samples = figure("logic_reset", text, "samples")
        unknown_outputs = figure("logic_reset", text, "unknown_outputs")
        if samples == 0:
            raise BenchError("logic_reset: no sample taken")
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"logic_bench ran {checks} checks, logic_reset took {samples} samples")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
