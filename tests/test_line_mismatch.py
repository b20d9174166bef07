"""Tests of the mismatch bench's netlist rewriting (benches/line_mismatch.py): which device lines
get a threshold offset, with which sigma, and that kit cells' trailing comments do not swallow it."""

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

from line_mismatch import with_mismatch  # noqa: E402

NETLIST = """* test netlist
.subckt kniq_bias VCTRL EN VBN VBP VBNCP VBPCP VMID VDD VSS
Nref VBNCP VBNCP VSS VSS nmos_lvt l=40n nfin=32
Rref a b {94k*r_scale}
.ends kniq_bias
.subckt kniq_dcell INP INN OUTP OUTN VBN VBP VDD VSS
Nha head_a VBP VDD VDD pmos_lvt l=40n nfin=8
.ends kniq_dcell
.subckt INVx1_ASAP7_75t_R VSS VDD A Y
NM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3 $x=0.071 $y=0.027
.ends
"""


def lines_with(text):
    return [l for l in text.splitlines() if "delvtrand" in l]


def test_bias_only_marks_the_bias_alone_with_its_sigma():
    text, count = with_mismatch(NETLIST, "bias")
    marked = lines_with(text)
    assert count == 1 and len(marked) == 1
    assert marked[0].startswith("Nref ")
    assert f"agauss(0, {0.020 / math.sqrt(32):.6g}, 1)" in marked[0]


def test_rest_marks_everything_but_the_bias_kit_cells_too():
    text, count = with_mismatch(NETLIST, "rest")
    marked = lines_with(text)
    assert count == 2
    assert {l.split()[0] for l in marked} == {"Nha", "NM0"}
    kit = [l for l in marked if l.startswith("NM0")][0]
    assert "$" not in kit and kit.endswith(f"delvtrand={{agauss(0, {0.020 / math.sqrt(3):.6g}, 1)}}")


def test_all_marks_every_device_and_no_resistor():
    text, count = with_mismatch(NETLIST, "all")
    assert count == 3
    assert not any(l.startswith("Rref") and "delvtrand" in l for l in text.splitlines())


def test_a_device_outside_any_subcircuit_is_left_alone():
    text, count = with_mismatch("Nx d g s b nmos_lvt l=20n nfin=2\n", "all")
    assert count == 0 and "delvtrand" not in text
