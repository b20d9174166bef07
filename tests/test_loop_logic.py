"""Tests of the loop bench's logic in the deck (benches/loop.py): the wrapper's ports and
parameters read from its source (the per-phase wrapper's accepted, any other refused, the earlier
pair-mode wrapper's too), the image's sources and overrides, the deck's logic section (vector
order, a kit inverter for every bit that reaches the IP, EN held high apart from the logic's EN),
the trim's start codes on the nominal plant, and the logic's state read from a synthetic record
(known codes and times; a bit between levels, a logic that never acted, a short record: each
refused)."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import loop  # noqa: E402
from kniq.measure import MeasureError  # noqa: E402

# the ports of the earlier pair-mode wrapper, which the loop deck no longer knows
PAIRS = """`timescale 1ps / 1ps
module kniq_ctrl_cosim #(
  parameter int unsigned BiasWaitCycles = 4,
  parameter bit          SkipSearch     = 1'b0
) (
  input  wire [4:0]  in_i,
  output wire [13:0] out_hi_o,
  output wire [31:0] out_lo_o
);
endmodule
"""
PER_PHASE = """module kniq_ctrl_cosim #(
  parameter logic [35:0] DutyStart = '0,
  parameter int unsigned StartBand = 8
) (
  input  logic [8:0]  in_i,
  output logic [15:0] out_st_o,
  output logic [17:0] out_du_hi_o,
  output logic [17:0] out_du_lo_o,
  output logic [27:0] out_sh_o
);
endmodule
"""


def test_wrapper_ports_and_parameters_from_the_source():
    assert loop.wrapper_ports(PER_PHASE) == loop.WRAPPER_PORTS
    loop.check_wrapper(PER_PHASE)
    assert loop.wrapper_params(PAIRS) == {"BiasWaitCycles", "SkipSearch"}
    assert loop.wrapper_params(PER_PHASE) == {"DutyStart", "StartBand"}
    # one port renamed, or one port a bit narrower, are not the per-phase wrapper's ports
    with pytest.raises(loop.LoopError):
        loop.check_wrapper(PER_PHASE.replace("[17:0] out_du_hi_o", "[17:0] out_du_xx_o"))
    with pytest.raises(loop.LoopError):
        loop.check_wrapper(PER_PHASE.replace("[27:0] out_sh_o", "[26:0] out_sh_o"))
    # the wrapper before FBACT (an input vector of 8) is not the one the deck knows
    with pytest.raises(loop.LoopError):
        loop.check_wrapper(PER_PHASE.replace("[8:0]  in_i", "[7:0]  in_i"))
    with pytest.raises(loop.LoopError):
        loop.check_wrapper("module other (input wire a);\nendmodule\n")
    # the project's own wrapper is the per-phase one
    loop.check_wrapper(loop.WRAPPER.read_text())


def test_a_wrapper_with_the_pair_mode_ports_is_refused(tmp_path, monkeypatch):
    assert loop.wrapper_ports(PAIRS) == [("in_i", 5), ("out_hi_o", 14), ("out_lo_o", 32)]
    with pytest.raises(loop.LoopError, match="not the per-phase wrapper's"):
        loop.check_wrapper(PAIRS)
    # the image's build stops on it before iverilog runs, whatever the start codes
    wrapper = tmp_path / "kniq_ctrl_cosim.sv"
    wrapper.write_text(PAIRS)
    monkeypatch.setattr(loop, "WRAPPER", wrapper)
    with pytest.raises(loop.LoopError, match="not the per-phase wrapper's"):
        loop.build_image(tmp_path, 3, trim_start=((256,) * 4, (64,) * 4))
    assert not (tmp_path / "kniq_ctrl_loop_build.log").exists()


def test_the_wrapper_vectors_have_its_ports_width():
    widths = [w for _, w in loop.WRAPPER_PORTS]
    assert len(loop.LOGIC_INPUTS) == widths[0]
    assert len(loop.LOGIC_OUTPUTS) == sum(widths[1:])
    # the contract's order: in_i = {fbact, early_n, det[3:0], early, rst_n, clk}; outputs:
    # status MSB first, then {DU3, DU2}, {DU1, DU0}, {SH3..SH0}, each MSB first
    assert loop.LOGIC_INPUTS == ["fbact", "early_n", "det3", "det2", "det1", "det0", "early", "rst_n", "ckl"]
    out = loop.LOGIC_OUTPUTS
    assert out[:6] == ["st_done", "st_cal_fail", "st_lol", "st_lock", "st_en", "preset"]
    assert out[6:16] == ["sel1", "sel0", "icp3", "icp2", "icp1", "icp0", "b3", "b2", "b1", "b0"]
    assert out[16] == "du3_8" and out[24] == "du3_0" and out[25] == "du2_8" and out[51] == "du0_0"
    assert out[52] == "sh3_6" and out[-1] == "sh0_0" and out[-7] == "sh0_6"


def test_sources_from_the_source_list(tmp_path, monkeypatch):
    # the one source list rtl/kniq_ctrl.f: kniq_pkg.sv first, the wrapper second, // comments out
    got = loop.rtl_sources("// list\nkniq_pkg.sv\nkniq_trim.sv\n\nkniq_ctrl_cosim.sv\nkniq_ctrl.sv\n")
    assert got == ["rtl/kniq_pkg.sv", "rtl/kniq_ctrl_cosim.sv", "rtl/kniq_trim.sv", "rtl/kniq_ctrl.sv"]
    with pytest.raises(loop.LoopError):
        loop.rtl_sources("kniq_trim.sv\nkniq_pkg.sv\n")
    with pytest.raises(loop.LoopError):
        loop.rtl_sources("kniq_pkg.sv\ntwo names.sv\n")
    with pytest.raises(loop.LoopError):
        loop.rtl_sources("// nothing listed\n")
    for s in loop.rtl_sources(loop.SOURCE_LIST.read_text()):
        assert (ROOT / s).is_file(), s
    # without the list the image is not built (no other list is read)
    monkeypatch.setattr(loop, "SOURCE_LIST", tmp_path / "missing.f")
    with pytest.raises(loop.LoopError, match="source list"):
        loop.build_image(tmp_path, 3, trim_start=((256,) * 4, (64,) * 4))


def test_image_params_known_answer():
    v = loop.image_params(5, bias_wait=3, trim_start=((256,) * 4, (64,) * 4))
    assert v["StartBand"] == 5 and v["BiasWaitCycles"] == 3 and v["SkipSearch"] == 1
    assert v["DutyStart"] == "36'h" + "{:09x}".format(sum(256 << (9 * k) for k in range(4)))
    v = loop.image_params(2, trim_start=((256, 257, 1, 511), (64, 0, 127, 1)))
    # {DU3, DU2, DU1, DU0}: DU0 in the low 9 bits; a swapped order reads otherwise
    duty = int(v["DutyStart"].split("'h")[1], 16)
    assert v["DutyStart"].startswith("36'h") and [(duty >> (9 * k)) & 511 for k in range(4)] == [256, 257, 1, 511]
    shift = int(v["SpaceStart"].split("'h")[1], 16)
    assert v["SpaceStart"].startswith("28'h") and [(shift >> (7 * k)) & 127 for k in range(4)] == [64, 0, 127, 1]
    assert v["DutyStepInit"] == 1 and v["ShiftStepInit"] == 1
    with pytest.raises(loop.LoopError):
        loop.image_params(2)
    with pytest.raises(loop.LoopError):
        loop.image_params(2, trim_start=((512, 0, 0, 0), (0, 0, 0, 0)))


def inverters(text):
    """{output net: input net} of the kit inverters in a deck."""
    return {m[2]: m[1] for m in re.finditer(r"(?m)^x\S+ 0 vdd_tb (\S+) (\S+) INVx1_ASAP7_75t_R$", text)}


def test_logic_lines_drive_every_bit_through_its_own_kit_inverter():
    text = loop.logic_lines("kniq_ctrl_loop.vvp")
    joined = text.replace("\n+ ", " ")
    inv = inverters(text)
    for name in loop.LOGIC_OUTPUTS:
        assert inv[name] == f"{name}_b"
    assert len(set(inv.values())) == len(inv)
    assert re.search(r"aadc \[fbact early_n det3 det2 det1 det0 early rst_n ckl\]", joined)
    assert 'sim_args=["kniq_ctrl_loop.vvp"]' in text
    # every XSPICE delay set (no 1 ns default)
    assert "rise_delay=1p fall_delay=1p" in text and "delay=10p" in text and "t_rise=15p t_fall=15p" in text
    with pytest.raises(loop.LoopError):
        loop.logic_lines("Kniq.vvp")


def test_the_deck_holds_en_high_and_records_the_logics_en():
    """EN reaches the IP from a kit inverter whose input is held at 0 (EN high from power-up), not
    from the logic's en_o, which goes to its own kit inverter (st_en) and no further."""
    deck = loop.with_logic(loop.DECK.read_text(), "kniq_ctrl_loop.vvp")
    inv = inverters(deck)
    assert inv["en"] == "en_b" and re.search(r"(?m)^ven_b en_b 0 0$", deck)
    assert inv["st_en"] == "st_en_b"
    assert "en" not in loop.LOGIC_OUTPUTS and "st_en" in loop.LOGIC_OUTPUTS
    # the IP's EN port is the net en; st_en reaches no instance but its probe capacitor
    joined = deck.replace("\n+ ", " ")
    (dut,) = re.findall(r"(?m)^xdut .*$", joined)
    assert " en " in dut and "st_en" not in dut
    assert "\n* LOGIC\n" not in deck
    with pytest.raises(loop.LoopError):
        loop.with_logic("* no marker\n", "kniq_ctrl_loop.vvp")


def test_every_logic_input_is_a_net_of_the_ip_or_the_reset():
    """Each net of the A-device's input vector is one of kniq_ana's ports in the deck's xdut line
    (FBACT as net fbact among them) or the reset source's rst_n: none is left undriven."""
    deck = loop.with_logic(loop.DECK.read_text(), "kniq_ctrl_loop.vvp")
    (dut,) = re.findall(r"(?m)^xdut .*$", deck.replace("\n+ ", " "))
    nets = set(dut.split()[1:-1])
    assert "fbact" in nets and "early_n" in nets
    assert [n for n in loop.LOGIC_INPUTS if n not in nets] == ["rst_n"]
    assert re.search(r"(?m)^vrst rst_n 0 ", deck)


def test_nominal_trim_start_settles_and_refuses_an_unknown_corner():
    duty, shift = loop.nominal_trim_start("tt_0.70V_25C")
    # every high time 46 % of the period: the duty codes above the middle (a longer high time)
    assert all(280 < c < 340 for c in duty) and all(56 <= c <= 72 for c in shift)
    with pytest.raises(loop.LoopError):
        loop.nominal_trim_start("xx_0.7V_25C")


VDD = 0.7


def write_logic(path, t_en=2e-9, t_rel=6e-9, t_stop=20e-9, du0=(256, 300), sel_mid=None, t_en_off=None):
    """A record of the logic: EN rises at t_en (and falls at t_en_off), PRESET falls at t_rel; DU0
    changes from du0[0] to du0[1] at 10 ns; band 2, icp 2; lock from 8 ns; sel_mid: SEL between
    levels at the end."""
    t = np.arange(0.0, t_stop + 0.5e-12, 10e-12)
    step = lambda at, lo, hi: np.interp(t, [at - 10e-12, at + 10e-12], [lo, hi])  # noqa: E731
    en = step(t_en, 0, VDD) if t_en_off is None else step(t_en, 0, VDD) - step(t_en_off, 0, VDD)
    cols = {"en": en, "preset": step(t_rel, VDD, 0), "lock": step(8e-9, 0, VDD),
            "lol": 0 * t, "cal_fail": 0 * t, "done": 0 * t, "sel": np.full_like(t, VDD),
            "band": np.full_like(t, 2 * VDD), "icp": np.full_like(t, 2 * VDD),
            "du0": step(10e-9, du0[0] * VDD, du0[1] * VDD)}
    for name in ("du1", "du2", "du3"):
        cols[name] = np.full_like(t, 256 * VDD)
    for name in ("sh0", "sh1", "sh2", "sh3"):
        cols[name] = np.full_like(t, 64 * VDD)
    if sel_mid is not None:
        cols["sel"][-100:] = sel_mid * VDD        # the last nanosecond: past the look-back
    data = []
    for name in loop.LOGIC_COLUMNS:
        data += [t, cols[name]]
    np.savetxt(path, np.column_stack(data), fmt="%.12e")


def test_measure_logic_known_answer(tmp_path):
    path = tmp_path / "logic.txt"
    write_logic(path)
    s = loop.measure_logic(path, VDD, 0.5e-9, 15e-9, 20e-9)
    assert s.t_en_s == pytest.approx(2e-9, abs=1e-12) and s.t_release_s == pytest.approx(6e-9, abs=1e-12)
    assert s.start["du0"] == 256 and s.end["du0"] == 300 and s.at_step["du0"] == 300
    assert s.start["sel"] == 1 and s.end["band"] == 2 and s.end["icp"] == 2 and s.end["sh3"] == 64
    assert s.status_at_step["lock"] == 1 and s.status_end["cal_fail"] == 0
    assert s.code_changes == 1
    # a code caught on its way at the run's last instant: the reading just before it
    write_logic(path, du0=(256, 300), t_stop=20e-9)
    t = np.arange(0.0, 20e-9 + 0.5e-12, 10e-12)
    data = np.loadtxt(path)
    k = loop.LOGIC_COLUMNS.index("du0")
    data[:, 2 * k + 1] = np.where(t >= 19.99e-9, 280.5 * VDD, data[:, 2 * k + 1])   # mid-change at the end
    np.savetxt(path, data, fmt="%.12e")
    s = loop.measure_logic(path, VDD, 0.5e-9, 15e-9, 20e-9)
    assert s.end["du0"] == 300
    data[:, 2 * k + 1] = np.where(t >= 19.0e-9, 280.5 * VDD, data[:, 2 * k + 1])    # between for 1 ns
    np.savetxt(path, data, fmt="%.12e")
    with pytest.raises(MeasureError, match="between codes"):
        loop.measure_logic(path, VDD, 0.5e-9, 15e-9, 20e-9)
    # EN high before the reset's release (the IP's EN is high from reset): accepted, its rise kept
    write_logic(path, t_en=0.2e-9)
    s = loop.measure_logic(path, VDD, 0.5e-9, 15e-9, 20e-9)
    assert s.t_en_s == pytest.approx(0.2e-9, abs=1e-12) and s.t_release_s == pytest.approx(6e-9, abs=1e-12)
    # the codes the other way round: a change all the same
    write_logic(path, du0=(300, 256))
    s = loop.measure_logic(path, VDD, 0.5e-9, 15e-9, 20e-9)
    assert s.start["du0"] == 300 and s.end["du0"] == 256 and s.code_changes == 1


def test_measure_logic_refuses(tmp_path):
    path = tmp_path / "logic.txt"
    write_logic(path, sel_mid=1.5)
    with pytest.raises(MeasureError, match="between"):
        loop.measure_logic(path, VDD, 0.5e-9, 15e-9, 20e-9)
    write_logic(path, t_en=30e-9)
    with pytest.raises(MeasureError, match="EN never rose"):
        loop.measure_logic(path, VDD, 0.5e-9, 15e-9, 20e-9)
    write_logic(path, t_en=1e-9, t_en_off=12e-9)
    with pytest.raises(MeasureError, match="EN fell"):
        loop.measure_logic(path, VDD, 0.5e-9, 15e-9, 20e-9)
    # PRESET released before the reset's release: the logic did not release it
    write_logic(path, t_en=0.1e-9, t_rel=0.3e-9)
    with pytest.raises(MeasureError, match="PRESET"):
        loop.measure_logic(path, VDD, 0.5e-9, 15e-9, 20e-9)
    write_logic(path, t_rel=25e-9)
    with pytest.raises(MeasureError, match="PRESET"):
        loop.measure_logic(path, VDD, 0.5e-9, 15e-9, 20e-9)
    write_logic(path)
    with pytest.raises(MeasureError, match="short"):
        loop.measure_logic(path, VDD, 0.5e-9, 15e-9, 40e-9)
    path.write_text("0 1 2\n")
    with pytest.raises(MeasureError):
        loop.measure_logic(path, VDD, 0.5e-9, 15e-9, 20e-9)
