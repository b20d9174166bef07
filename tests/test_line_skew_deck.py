"""Tests of bench line's 4 GHz skew deck (benches/line.py --skew): the trim DACs on every buffer
input at their middle codes, the shift DAC gated by its own phase, and their filtered nodes
started at the DACs' operating point."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import line  # noqa: E402


def test_code_nets_bit_order_and_range():
    assert line.code_nets(256, 9, "h", "l") == ["l"] * 8 + ["h"]
    assert line.code_nets(64, 7, "h", "l") == ["l"] * 6 + ["h"]
    assert line.code_nets(1, 7, "h", "l") == ["h"] + ["l"] * 6        # D0 first, not the MSB
    assert line.code_nets(5, 4, "h", "l") == ["h", "l", "h", "l"]
    for code, bits in ((512, 9), (-1, 9), (128, 7)):
        with pytest.raises(ValueError):
            line.code_nets(code, bits, "h", "l")


def dac_values():
    return {**{f"ddac.{n}": 0.1 * (k + 1) for k, n in enumerate(line.DDAC_NODES)},
            **{f"sdac.{n}": 0.01 * (k + 1) for k, n in enumerate(line.SDAC_NODES)}}


def test_skew_deck_puts_both_dacs_on_every_buffer_input():
    deck = line.skew_deck(3, 0.3, 250e-12, (0.3, 0.4, 0.2, 0.5), dac_values())
    pairs = {"a": ("bi0", "ph0"), "b": ("bi90", "ph90"), "c": ("bi180", "ph180"), "d": ("bi270", "ph270")}
    for ph, (bi, out) in pairs.items():
        dd = [l for l in deck.split("\n") if l.startswith(f"xddac_{ph} ")]
        sd = [l for l in deck.split("\n") if l.startswith(f"xsdac_{ph} ")]
        assert len(dd) == 1 and len(sd) == 1
        dd, sd = dd[0].split(), sd[0].split()
        assert dd[-1] == "kniq_ddac" and dd[1:10] == [f"dd_lo_{ph}"] * 8 + [f"dd_hi_{ph}"] and dd[10] == bi
        assert sd[-1] == "kniq_sdac" and sd[1:8] == [f"sd_lo_{ph}"] * 6 + [f"sd_hi_{ph}"]
        assert sd[8] == bi and sd[9] == out                      # gated by its own phase
        assert f"xtie_dd_hi_{ph} 0 vdd dd_hi_{ph} TIEHIx1_ASAP7_75t_R" in deck
        assert f"xtie_sd_lo_{ph} 0 vdd sd_lo_{ph} TIELOx1_ASAP7_75t_R" in deck
        # each filtered node starts at the DACs' operating point
        assert f"v(xddac_{ph}.gp)=0.30000" in deck and f"v(xsdac_{ph}.gnl)=0.06000" in deck
    # no other DAC cell than the two of the per-phase trim is instantiated
    cells = {l.split()[-1] for l in deck.split("\n") if l.lower().startswith("x") and len(l.split()) > 1}
    assert {c for c in cells if "dac" in c.lower()} == {"kniq_ddac", "kniq_sdac"}


def test_skew_deck_refuses_missing_dac_values():
    values = dac_values()
    del values["sdac.vc"]
    with pytest.raises(KeyError):
        line.skew_deck(3, 0.3, 250e-12, (0.3, 0.4, 0.2, 0.5), values)


def test_dac_op_deck_probes_every_filtered_node_at_the_middle_codes():
    deck = line.dac_op_deck()
    xdd = [l for l in deck.split("\n") if l.startswith("xdd ")][0].split()
    xsd = [l for l in deck.split("\n") if l.startswith("xsd ")][0].split()
    assert xdd[1:10] == ["lo"] * 8 + ["hi"] and xsd[1:8] == ["lo"] * 6 + ["hi"]
    probes = re.findall(r"v\((\w+)\.(\w+)\)", deck.split("print", 1)[1])
    assert probes == [("xdd", n) for n in line.DDAC_NODES] + [("xsd", n) for n in line.SDAC_NODES]


class _Log:
    def __init__(self, text):
        self.text = text

    def run_log(self, name, body):
        return self.text


def test_dac_op_reads_each_value_and_fails_on_a_missing_one():
    names = [("xdd", n) for n in line.DDAC_NODES] + [("xsd", n) for n in line.SDAC_NODES]
    text = "\n".join(f"v({i}.{n}) = {0.1 + 0.01 * k:.6e}" for k, (i, n) in enumerate(names))
    values = line.dac_op(_Log(text))
    assert values["ddac.v"] == pytest.approx(0.1) and values["sdac.gnl"] == pytest.approx(0.18)
    with pytest.raises(SystemExit):
        line.dac_op(_Log(text.replace("v(xsd.gph)", "v(xsd.other)")))
