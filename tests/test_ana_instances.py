"""Every deck and bench script that instantiates the analog top (kniq_ana, or a bench's copy of
it that keeps its ports) passes one net for each of its ports: a port added to kniq_ana (EARLY_N
after EARLY) must reach every instance line, or ngspice stops at the first bench that runs it."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def subckt_ports(text: str, name: str) -> list[str]:
    """The ports of subcircuit `name` in a netlist (continuation lines joined)."""
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.split("\n"):
        tokens = line.split()
        if len(tokens) > 2 and tokens[0].lower() == ".subckt" and tokens[1].lower() == name:
            return tokens[2:]
    raise AssertionError(f"no .subckt {name}")


def instances(text: str, cell: str) -> list[list[str]]:
    """The node lists of the instances of `cell` in a deck (continuation lines joined)."""
    joined = re.sub(r"\n\+", " ", text)
    out = []
    for line in joined.split("\n"):
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("x") and tokens[-1].lower() == cell:
            out.append(tokens[1:-1])
    return out


ANA = (ROOT / "cells" / "kniq_ana.sp").read_text()


def test_the_analog_top_has_early_n_after_early():
    ports = [p.upper() for p in subckt_ports(ANA, "kniq_ana")]
    assert ports[ports.index("EARLY") + 1] == "EARLY_N"


@pytest.mark.parametrize("deck,cell,extra", [("benches/loop.sp", "kniq_ana", 0),
                                              ("benches/djit.sp", "kniq_ana_djit", 1)])
def test_deck_instances_pass_every_port(deck, cell, extra):
    """loop.sp instantiates kniq_ana; djit.sp the copy kniq_ana_djit, kniq_ana's ports and VPRE."""
    ports = subckt_ports(ANA, "kniq_ana")
    found = instances((ROOT / deck).read_text(), cell)
    assert found, f"{deck} has no instance of {cell}"
    for nodes in found:
        assert len(nodes) == len(ports) + extra
        # the EARLY_N port's net follows EARLY's
        assert nodes[ports.index("EARLY")].lower() == "early"
        assert nodes[ports.index("EARLY_N")].lower() == "early_n"


def test_trimbench_copy_and_its_instance_carry_every_port(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    sys.path.insert(0, str(ROOT / "model"))
    import trimbench as tb
    path, ports, _ = tb.analog_top(tmp_path)
    assert [p.upper() for p in ports] == [p.upper() for p in subckt_ports(ANA, "kniq_ana")]
    assert subckt_ports(path.read_text(), "kniq_ana_q") == ports


def test_counts_catch_a_missing_node():
    """The checks above fail on an instance one node short."""
    ports = subckt_ports(ANA, "kniq_ana")
    deck = "xdut " + " ".join(f"n{k}" for k in range(len(ports) - 1)) + " kniq_ana\n"
    assert len(instances(deck, "kniq_ana")[0]) == len(ports) - 1
    with pytest.raises(AssertionError):
        subckt_ports("* nothing here\n", "kniq_ana")
