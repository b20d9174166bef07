"""Tests of the fixed-offset subcircuit copies (model/kniq/mismatch.py: parse_subckts, draw_v,
Unique): the same device gets the same offset in two decks that hold different parts of a
top, another seed another offset, sigma 20 mV / sqrt(nfin), kit lines' comments kept after the
parameter, device-free subcircuits shared, and garbled netlists refused."""

import math
import pathlib
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))

from kniq.mismatch import MismatchError, Unique, draw_v, parse_subckts  # noqa: E402

NETLIST = """* test netlist
.subckt PM_INV%A vss a b
c1 a vss 0.01f
.ends
.subckt INVx1 VSS VDD A Y
NM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3 $x=0.071 $y=0.027
NM1 Y A VDD VDD pmos_rvt L=2e-08 nfin=3
x_PM_INV%A VSS A Y PM_INV%A
.ends
.subckt pair A B Y VDD VSS
N1 Y A VSS VSS nmos_lvt l=20n nfin=4
N2 Y B VSS VSS nmos_lvt l=20n nfin=1
xi VSS VDD Y yb INVx1
.ends pair
.subckt top A B C Y1 Y2 VDD VSS
+ EXTRA
xp1 A B Y1 VDD VSS pair
xp2 B C Y2 VDD VSS pair
rload Y1 Y2 {1k*r_scale}
.ends top
"""


def device_lines(text):
    return [l for l in text.splitlines() if "delvtrand=" in l]


def test_parse_joins_continuations_and_reads_every_subcircuit():
    cells = parse_subckts(NETLIST)
    assert set(cells) == {"pm_inv%a", "invx1", "pair", "top"}
    assert cells["top"][0].split()[-1] == "EXTRA"


def test_a_copy_a_path_every_device_offset_and_shared_device_free_cells():
    u = Unique(parse_subckts(NETLIST), 7)
    name = u.cell("xdut", "top")
    text = u.text()
    # top, two pairs and two inverters copied; the parasitic cell is not
    assert name == "top__u0" and text.count(".subckt") == 5
    assert "PM_INV%A" in text and ".subckt pm_inv" not in text.lower()
    assert len(u.draws) == 2 * (2 + 2)
    assert set(u.draws) == {"xdut.xp1.n1", "xdut.xp1.n2", "xdut.xp1.xi.nm0", "xdut.xp1.xi.nm1",
                            "xdut.xp2.n1", "xdut.xp2.n2", "xdut.xp2.xi.nm0", "xdut.xp2.xi.nm1"}
    # the kit line's comment stays after the parameter, where ngspice reads it
    kit = [l for l in device_lines(text) if l.startswith("NM0")][0]
    assert re.search(r"nfin=3 delvtrand=\S+ \$x=0.071", kit)


def test_two_decks_share_one_device_offset_and_seeds_differ():
    cells = parse_subckts(NETLIST)
    whole = Unique(cells, 3)
    whole.cell("xdut", "top")
    part = Unique(cells, 3)
    part.cell("xdut.xp2", "pair")
    assert part.draws and all(part.draws[k] == whole.draws[k] for k in part.draws)
    other = Unique(cells, 4)
    other.cell("xdut", "top")
    assert all(other.draws[k] != whole.draws[k] for k in whole.draws)


def test_draw_scales_with_one_over_root_nfin_and_has_the_sigma():
    assert draw_v(5, "xdut.n1", 4) == pytest.approx(draw_v(5, "xdut.n1", 1) / 2, rel=1e-12)
    values = np.array([draw_v(1, f"xdut.n{i}", 2) for i in range(4000)])
    assert abs(values.mean()) < 0.001
    assert values.std() == pytest.approx(0.020 / math.sqrt(2), rel=0.05)


def test_garbled_netlists_are_refused():
    with pytest.raises(MismatchError):
        Unique(parse_subckts(NETLIST), 1).cell("xdut", "nothere")
    with pytest.raises(MismatchError):
        Unique(parse_subckts(".subckt a X\nN1 X X 0 0 nmos_lvt l=20n\n.ends\n"), 1).cell("x", "a")
    with pytest.raises(MismatchError):
        Unique(parse_subckts(".subckt a X\nN1 X X 0 0 nmos_lvt l=20n nfin=2 delvtrand=0.01\n.ends\n"),
               1).cell("x", "a")
    with pytest.raises(MismatchError):
        parse_subckts(".subckt a X\nN1 X X 0 0 nmos_lvt l=20n nfin=2\n")
    with pytest.raises(MismatchError):
        parse_subckts(".subckt a X\n.ends\n.subckt a Y\n.ends\n")
    with pytest.raises(MismatchError):
        parse_subckts(".subckt a X\nN1 X X 0 0 nmos_lvt l=20n nfin=2\n.ends\n",
                      ".subckt a X\nN1 X X 0 0 nmos_lvt l=20n nfin=3\n.ends\n")


def test_a_kit_cell_repeated_in_the_same_words_is_read_once():
    # the sign-off command's netlist holds a kit cell once for each cell that uses it
    cells = parse_subckts(NETLIST + NETLIST.split("* test netlist\n")[1].split(".subckt pair")[0])
    assert cells == parse_subckts(NETLIST)
    with pytest.raises(MismatchError):
        draw_v(-1, "x.n1", 2)
