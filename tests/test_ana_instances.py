"""Every deck and bench script that instantiates the analog top (kniq_ana, or a bench's copy of
it that keeps its ports) passes one net for each of its ports: a port added to kniq_ana (EARLY_N
after EARLY, FBACT after EARLY_N) must reach every instance line, or ngspice stops at the first
bench that runs it."""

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


def test_the_analog_top_has_early_n_after_early_and_fbact_after_early_n():
    ports = [p.upper() for p in subckt_ports(ANA, "kniq_ana")]
    assert ports[ports.index("EARLY") + 1] == "EARLY_N"
    assert ports[ports.index("EARLY_N") + 1] == "FBACT"


DECKS = [("benches/loop.sp", "kniq_ana", 0), ("benches/djit.sp", "kniq_ana_djit", 1),
         ("benches/charge.sp", "kniq_ana_charge", 1)]


@pytest.mark.parametrize("deck,cell,extra", DECKS)
def test_deck_instances_pass_every_port(deck, cell, extra):
    """loop.sp instantiates kniq_ana; djit.sp the copy kniq_ana_djit, kniq_ana's ports and VPRE;
    charge.sp the copy kniq_ana_charge, kniq_ana's ports and VCTRL."""
    ports = subckt_ports(ANA, "kniq_ana")
    found = instances((ROOT / deck).read_text(), cell)
    assert found, f"{deck} has no instance of {cell}"
    for nodes in found:
        assert len(nodes) == len(ports) + extra
        # the EARLY_N port's net follows EARLY's
        assert nodes[ports.index("EARLY")].lower() == "early"
        assert nodes[ports.index("EARLY_N")].lower() == "early_n"
        assert nodes[ports.index("FBACT")].lower() == "fbact"


# Every copy of the analog top that a bench builds, by name; each one's ports are checked: the
# decks' copies above, ppbench's two tops below and in tests/test_ppbench.py; loop.py's stand-in
# copy keeps kniq_ana's own name and ports (only its file is named so).
BENCH_COPIES = {"kniq_ana_djit", "kniq_ana_charge", "kniq_ana_phase", "kniq_ana_lock", "kniq_ana_standin"}


def copies_named(paths) -> set[str]:
    """The kniq_ana_* names in the given files' text."""
    return {m.lower() for path in paths for m in re.findall(r"\bkniq_ana_\w+", path.read_text())}


def test_no_bench_builds_a_copy_of_the_analog_top_that_is_not_checked(tmp_path):
    """The benches' copies of kniq_ana are those whose ports this file or tests/test_ppbench.py
    check; a copy under another name (as the pair-mode trim benches' copy was, whose ports no
    longer matched kniq_ana's) fails here."""
    paths = sorted(p for ext in ("py", "sp", "toml") for p in (ROOT / "benches").rglob(f"*.{ext}"))
    assert len(paths) > 10
    assert copies_named(paths) == BENCH_COPIES
    # a bench with a copy of another name is seen; kniq_ana itself is no copy
    other = tmp_path / "other.py"
    other.write_text('TOP = "kniq_ana_old"  # xdut ... kniq_ana\n')
    assert copies_named(paths + [other]) == BENCH_COPIES | {"kniq_ana_old"}


def test_the_per_phase_benches_tops_carry_the_analog_tops_ports():
    """Benches quad and duty derive their tops from cells/kniq_ana.sp itself (benches/ppbench.py):
    its ports as this file reads them, the phase top's in their order less the dropped ones, and
    every port of the lock top a port or a net of kniq_ana."""
    sys.path.insert(0, str(ROOT / "benches"))
    sys.path.insert(0, str(ROOT / "model"))
    import ppbench as pb
    ports = subckt_ports(ANA, "kniq_ana")
    assert [p.upper() for p in pb.ana_body()[0]] == [p.upper() for p in ports]
    phase = subckt_ports(pb.phase_top(), pb.PHASE_TOP)
    assert phase == [p for p in ports if p not in pb.PHASE_PORTS_DROP]
    assert len(phase) < len(ports)
    joined = re.sub(r"\n\+", " ", ANA).lower()
    for port in subckt_ports(pb.lock_top(), pb.LOCK_TOP):
        assert re.search(rf"\b{re.escape(port.lower())}\b", joined), port


def test_counts_catch_a_missing_node():
    """The checks above fail on an instance one node short."""
    ports = subckt_ports(ANA, "kniq_ana")
    deck = "xdut " + " ".join(f"n{k}" for k in range(len(ports) - 1)) + " kniq_ana\n"
    assert len(instances(deck, "kniq_ana")[0]) == len(ports) - 1
    with pytest.raises(AssertionError):
        subckt_ports("* nothing here\n", "kniq_ana")


def driven_levels(text: str) -> dict[str, int]:
    """{net: 0 or 1} of every net driven by a kit inverter (`x... 0 SUPPLY IN OUT INV...`) whose
    input is a DC source to ground of 0 (the output 1) or {vdd} (the output 0)."""
    joined = re.sub(r"\n\+", " ", text)
    dc = {}
    for line in joined.split("\n"):
        tokens = line.split()
        if len(tokens) == 4 and tokens[0].lower().startswith("v") and tokens[2] == "0":
            if tokens[3] in ("0", "{vdd}"):
                dc[tokens[1].lower()] = 0 if tokens[3] == "0" else 1
    out = {}
    for line in joined.split("\n"):
        tokens = line.split()
        if len(tokens) == 6 and tokens[0].lower().startswith("x") and tokens[5].upper().startswith("INV"):
            net_in, net_out = tokens[3].lower(), tokens[4].lower()
            if net_in in dc:
                out[net_out] = 1 - dc[net_in]
    return out


def port_codes(ports: list[str], nodes: list[str], levels: dict[str, int]) -> dict[str, int]:
    """The codes that a deck's instance gives kniq_ana's code buses: {'DU0': code, ..., 'SH3': code,
    'SEL': code}, each from its bits (bit j of bus X on port X_j; SEL from SEL0, SEL1). KeyError
    when a bit's net is not held by a kit inverter from a DC source."""
    upper = [p.upper() for p in ports]
    codes = {}
    for bus, bits in [(f"DU{k}", 9) for k in range(4)] + [(f"SH{k}", 7) for k in range(4)]:
        codes[bus] = sum(levels[nodes[upper.index(f"{bus}_{j}")].lower()] << j for j in range(bits))
    codes["SEL"] = levels[nodes[upper.index("SEL0")].lower()] + 2 * levels[nodes[upper.index("SEL1")].lower()]
    return codes


def phase_code_nets(ports: list[str], nodes: list[str], k: int) -> set[str]:
    """The nets of an instance's duty and shift code bits of phase k."""
    return {nodes[ports.index(f"DU{k}_{b}")] for b in range(9)} | {nodes[ports.index(f"SH{k}_{b}")] for b in range(7)}


def assert_phases_apart(ports: list[str], nodes: list[str]) -> None:
    """No code net joins two phases' DACs."""
    for k in range(4):
        for j in range(4):
            if j != k:
                assert not phase_code_nets(ports, nodes, k) & phase_code_nets(ports, nodes, j)


@pytest.mark.parametrize("deck,cell,sel", [("benches/charge.sp", "kniq_ana_charge", 1),
                                            ("benches/djit.sp", "kniq_ana_djit", 0)])
def test_decks_hold_every_trim_code_at_its_middle(deck, cell, sel):
    """Bench charge, which instantiates the IP as loop does, holds every duty code at 256 and
    every shift code at 64, SEL at TrimRestSel = 1; djit the same codes (its copy leaves the
    detector slices out, SEL 0 reaches nothing)."""
    text = (ROOT / deck).read_text()
    ports = subckt_ports(ANA, "kniq_ana")
    (nodes,) = instances(text, cell)
    codes = port_codes(ports, nodes, driven_levels(text))
    assert {k: v for k, v in codes.items() if k != "SEL"} == {
        **{f"DU{k}": 256 for k in range(4)}, **{f"SH{k}": 64 for k in range(4)}}
    assert codes["SEL"] == sel
    assert_phases_apart(ports, nodes)


def test_the_loop_deck_gives_every_code_from_the_logic_and_en_high():
    """Bench loop's deck as benches/loop.py writes it: every code bit of kniq_ana (DU0..DU3,
    SH0..SH3, SEL, the band, the pump code) and PRESET on a net of its own, driven by a kit
    inverter from the logic's dac_bridge (its input the net's name and _b), no code net joining
    two phases; EN held high from a kit inverter on a DC source, not from the logic."""
    sys.path.insert(0, str(ROOT / "benches"))
    sys.path.insert(0, str(ROOT / "model"))
    import loop
    text = loop.with_logic((ROOT / "benches/loop.sp").read_text(), "kniq_ctrl_loop.vvp")
    ports = subckt_ports(ANA, "kniq_ana")
    upper = [p.upper() for p in ports]
    (nodes,) = instances(text, "kniq_ana")
    driven = {m[2]: m[1] for m in re.finditer(r"(?m)^x\S+ 0 vdd_tb (\S+) (\S+) INVx1_ASAP7_75t_R$", text)}
    from_logic = [f"DU{k}_{b}" for k in range(4) for b in range(9)] + [f"SH{k}_{b}" for k in range(4) for b in range(7)]
    from_logic += ["SEL0", "SEL1", "PRESET"] + [f"B{b}" for b in range(4)] + [f"ICP{b}" for b in range(4)]
    nets = [nodes[upper.index(port)].lower() for port in from_logic]
    assert len(set(nets)) == len(nets)
    adac = re.search(r"(?m)^adac \[([^\]]*)\]\s*\[([^\]]*)\]", text.replace("\n+ ", " "))
    bridged = set(adac[2].split())
    for net in nets:
        assert driven[net] == f"{net}_b" and f"{net}_b" in bridged
    assert_phases_apart(ports, nodes)
    en = nodes[upper.index("EN")].lower()
    assert driven_levels(text)[en] == 1 and f"{en}_b" not in bridged


def test_code_decoding_known_answers_and_refusals():
    """The decoding above on a small deck: bit order (a swapped MSB reads 1, not 256), levels, and
    a bit left on an undriven net."""
    ports = subckt_ports(ANA, "kniq_ana")
    deck = "vh h_b 0 0\nvl l_b 0 {vdd}\nxh 0 vdd_tb h_b hi INVx1_ASAP7_75t_R\nxl 0 vdd_tb l_b lo INVx1_ASAP7_75t_R\n"
    levels = driven_levels(deck)
    assert levels == {"hi": 1, "lo": 0}
    nodes = ["lo"] * len(ports)
    nodes[ports.index("DU2_8")] = "hi"
    nodes[ports.index("SH1_0")] = "hi"
    nodes[ports.index("SEL1")] = "hi"
    codes = port_codes(ports, nodes, levels)
    assert codes["DU2"] == 256 and codes["DU0"] == 0 and codes["SH1"] == 1 and codes["SEL"] == 2
    nodes[ports.index("DU3_4")] = "floating"
    with pytest.raises(KeyError):
        port_codes(ports, nodes, levels)
