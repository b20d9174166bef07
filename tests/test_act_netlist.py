"""Tests of bench act's netlist copy (benches/act.py: netlist_with_cells): each actuator cell
defined once, the netlist's own kept, a missing one appended, --sdac-cell's in place of the
netlist's, and a missing file or a broken subcircuit refused."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import act  # noqa: E402


def test_netlist_with_cells_keeps_the_netlists_own_and_appends_a_missing_one(tmp_path):
    both = ".subckt kniq_ddac D0 OUT VDD VSS\nR1 OUT VSS 1k\n.ends kniq_ddac\n" \
           ".subckt kniq_sdac D0 OUT G VDD VSS\nR1 OUT VSS 2k\n.ends kniq_sdac\n"
    out = act.netlist_with_cells(both)
    assert out == both                                    # nothing added twice
    only_ddac = both.split(".subckt kniq_sdac")[0]
    out = act.netlist_with_cells(only_ddac)
    assert out.count(".subckt kniq_ddac") == 1 and out.count(".subckt kniq_sdac") == 1
    assert (ROOT / "cells" / "kniq_sdac.sp").read_text() in out


def test_netlist_with_cells_puts_the_given_shift_cell_in_place_of_the_netlists(tmp_path):
    both = ".subckt kniq_ddac D0 OUT VDD VSS\nR1 OUT VSS 1k\n.ends kniq_ddac\n" \
           ".subckt kniq_sdac D0 OUT G VDD VSS\nR1 OUT VSS 2k\n.ends kniq_sdac\n* after\n"
    other = tmp_path / "old_sdac.sp"
    other.write_text(".subckt kniq_sdac D0 OUT G VDD VSS\nR1 OUT VSS 3k\n.ends kniq_sdac\n")
    out = act.netlist_with_cells(both, other)
    assert out.count(".subckt kniq_sdac") == 1 and "3k" in out and "2k" not in out
    assert "1k" in out and "* after" in out
    with pytest.raises(act.BenchError):
        act.netlist_with_cells(both, tmp_path / "no_such_file.sp")
    with pytest.raises(act.BenchError):
        act.netlist_with_cells(".subckt kniq_ddac D0\n.ends\n.subckt kniq_sdac D0\n* no end\n", other)
