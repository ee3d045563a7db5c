# ============================================================================
# test_merge_units.py  merging the extracted core's equal units
# ============================================================================
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import merge_units  # noqa: E402

EXTRACTED = """\
* sensor_core, extracted by Magic
.subckt sensor_core vdd vss en vptat vctat
X1 vptat pb d3 vdd sky130_fd_pr__pfet_01v8_lvt ad=4.64 pd=32.29 as=4.64 ps=32.29 w=32 l=4
X2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=4.64 pd=32.29 as=552.9 ps=3.849k w=32 l=4
X3 vptat pb d3 vdd sky130_fd_pr__pfet_01v8_lvt ad=4.64 pd=32.29 as=4.64 ps=32.29 w=32 l=4
X4 vptat pb d3 vdd sky130_fd_pr__pfet_01v8_lvt ad=9.28 pd=64.58 as=4.64 ps=32.29 w=32 l=4
X5 n1 n1 vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2
+ w=3 l=12
X6 a b vss sky130_fd_pr__res_high_po_0p35 l=1.06
Cw0 vptat pb 1.09e-13
X7 n1 n1 vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=3 l=12
.ends
"""


def test_equal_units_merge_where_the_first_stood():
    text, units, instances, dummies = merge_units.merge(EXTRACTED)
    lines = text.splitlines()
    assert (units, instances, dummies) == (5, 3, 1)
    assert lines[2].startswith("X1 ") and lines[2].endswith(" mult=2 m=2")
    assert lines[3].startswith("X4 ") and "mult" not in lines[3]
    assert lines[4].startswith("X5 ") and lines[4].endswith("w=3 l=12 mult=2 m=2")
    assert lines[5].startswith("X6 ") and lines[6].startswith("Cw0 ")
    assert not any(line.startswith(("X2 ", "X3 ", "X7 ")) for line in lines)


def test_a_unit_that_already_carries_mult_is_refused():
    with pytest.raises(SystemExit):
        merge_units.merge(EXTRACTED.replace("w=3 l=12\n", "w=3 l=12 mult=2\n", 1))
