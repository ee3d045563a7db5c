# ============================================================================
# test_build.py  logic build and top netlist drivers
# ============================================================================
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "cabslopetherm.spice"


def test_logic_builds_with_temp_set(tmp_path):
    # make channel TEMP=37 hands TEMP to make; iverilog would read it as its temporary folder
    environment = dict(os.environ, TEMP="37")
    done = subprocess.run(["make", "-B", "rtl", "TEMP=37"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert (ROOT / "build" / "rtl" / "tsense_ctrl.vvp").stat().st_size > 0


def test_temp_from_environment_is_not_a_temperature():
    environment = dict(os.environ, TEMP="/tmp")
    done = subprocess.run(["make", "-n", "-p", "check-temp"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert re.search(r"(?m)^TEMP :?= 27$", done.stdout), done.stdout[-2000:]


def driven_nodes(text):
    """Output nodes of every XSPICE instance of the top, one entry per driver."""
    joined = re.sub(r"\n\+", " ", text)
    nodes = []
    for line in joined.splitlines():
        if re.match(r"^a\w+\s*\[", line):
            vectors = re.findall(r"\[([^\]]*)\]", line)
            assert len(vectors) == 2, line
            nodes += vectors[1].split()
    return nodes


def test_every_digital_node_has_one_driver():
    nodes = driven_nodes(TOP.read_text())
    assert len(nodes) > 40
    twice = sorted({node for node in nodes if nodes.count(node) > 1})
    assert not twice, f"nodes with two drivers: {twice}"


def test_two_drivers_are_caught():
    text = "aread [a b] [d_a d_b] bridge\nalogic [d_a d_b]\n+ [d_b d_c] logic\n"
    nodes = driven_nodes(text)
    assert nodes == ["d_a", "d_b", "d_b", "d_c"]


def test_every_response_bit_comes_from_the_logic():
    # A bit left tied in the wrapper would hold its switch still without a word
    wrapper = (ROOT / "rtl" / "tsense_ctrl_cosim.sv").read_text()
    width = int(re.search(r"output\s+logic\s+\[(\d+):0\]\s+response", wrapper).group(1)) + 1
    assert not re.search(r"assign\s+response", wrapper)
    mapped = set()
    for high, low in re.findall(r"\(response\[(\d+)(?::(\d+))?\]\)", wrapper):
        mapped.update(range(int(low or high), int(high) + 1))
    assert mapped == set(range(width))
    response = re.search(r"\[([^\]]*)\] tsense_ctrl\n", re.sub(r"\n\+\s*", " ", TOP.read_text()))
    assert response and len(response.group(1).split()) == width
    assert "d_spare" not in response.group(1)
