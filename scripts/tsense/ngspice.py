# ============================================================================
# ngspice.py  one batch run of ngspice in its own folder
# ============================================================================
import re
import subprocess

FAILED = re.compile(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted")


def batch(folder, deck, log):
    """ngspice -b on folder/deck with its output in folder/log.

    Returns the log text, or None when ngspice failed or its log says so."""
    with open(folder / log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = (folder / log).read_text(errors="replace")
    return None if done.returncode != 0 or FAILED.search(text) else text
