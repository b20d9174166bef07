"""Tests of the logic's Python side: the parser of the RTL's constants (model/kniq/rtlparams.py),
the cycle-accurate mirror (model/kniq/logic.py) on inputs with known answers, and the summary of
bench logic (benches/logic.py). The RTL itself is checked by tests/test_rtl.py and bench logic."""

import importlib.util
import json
import sys
from pathlib import Path

import pytest

from kniq import rtlparams
from kniq.logic import (SEQ_CORR, SEQ_LOCK, SEQ_PARK, KniqCtrl, Regs, from_sign_mag,
                        plant_cycle, sign_mag)
from kniq.rtlparams import RtlParamError, RtlParams, parse_package, parse_table

ROOT = Path(__file__).resolve().parents[1]
P = rtlparams.load()
sys.path.insert(0, str(ROOT / "tests" / "logic"))
from standins import QDacStandin  # noqa: E402

ROW = "localparam logic [63:0] IcpTableRate{r} = {{{items}}};"


def table_text(rows):
    """Table include text; rows[r][b] is the entry, written band 15 first."""
    return "\n".join(ROW.format(r=r, items=", ".join(f"4'd{v}" for v in reversed(row)))
                     for r, row in enumerate(rows))


# ---- rtlparams ---------------------------------------------------------------------------------

def test_package_values_expressions_and_literals():
    text = """package p;
  localparam int unsigned A = 4;   // a comment
  localparam int unsigned B = 2 * (A + 1) - 3;
  localparam bit          C = 1'b1;
  localparam int unsigned D = 5'h1f;
  localparam int unsigned E = kniq_pkg::A / 3;
  localparam logic [255:0] IcpTable = {X, Y};
endpackage"""
    v = parse_package(text)
    assert v == {"A": 4, "B": 7, "C": 1, "D": 31, "E": 1}


@pytest.mark.parametrize("line", [
    "localparam int unsigned A = B + 1;",          # unknown name
    "localparam int unsigned A = 3'd9;",           # literal does not fit
    "localparam int unsigned A = 2 ** 3;",         # unsupported operator
    "localparam real A = 1.5;",                    # a type not in the format
    "localparam int unsigned A = ;",               # garbled
])
def test_package_rejects_malformed_lines(line):
    with pytest.raises(RtlParamError):
        parse_package("package p;\n  " + line + "\nendpackage")


def test_package_rejects_duplicates_and_empty():
    with pytest.raises(RtlParamError):
        parse_package("localparam int unsigned A = 1;\nlocalparam int unsigned A = 2;")
    with pytest.raises(RtlParamError):
        parse_package("package p;\nendpackage")


def test_table_order_band_15_first():
    rows = [[(r + b) % 16 for b in range(16)] for r in range(4)]
    t = parse_table(table_text(rows))
    assert t[2][0] == 2 and t[2][15] == 1 and t[0][7] == 7 and t[3][14] == 1
    assert [list(r) for r in t] == rows


def test_table_rejects_bad_input():
    rows = [[6] * 16 for _ in range(4)]
    good = table_text(rows).splitlines()
    with pytest.raises(RtlParamError):
        parse_table("\n".join(good[:3]))                          # a rate missing
    with pytest.raises(RtlParamError):
        parse_table("\n".join(good + [good[0]]))                  # a rate twice
    with pytest.raises(RtlParamError):
        parse_table("\n".join(good).replace("4'd6", "4'd16", 1))  # entry out of range
    with pytest.raises(RtlParamError):
        parse_table("\n".join(good).replace("4'd6, ", "", 1))     # 15 entries
    with pytest.raises(RtlParamError):
        parse_table("\n".join(good + ["localparam int unsigned X = 1;"]))


def test_load_reads_the_rtl_and_fails_on_a_missing_file(tmp_path):
    assert P.BandBits == 4 and P.DacBits == 6 and P.CodeMax == 2 ** (P.DacBits - 1) - 1
    assert len(P.icp_table) == 4 and all(len(r) == 16 for r in P.icp_table)
    with pytest.raises(FileNotFoundError):
        rtlparams.load(tmp_path / "none.sv")


# ---- the mirror --------------------------------------------------------------------------------

def test_sign_magnitude():
    assert sign_mag(5, 6) == 0b100101 and sign_mag(-5, 6) == 0b000101 and sign_mag(0, 6) == 0
    assert from_sign_mag(0b100101, 6) == 5 and from_sign_mag(0b000101, 6) == -5
    assert all(from_sign_mag(sign_mag(v, 6), 6) == v for v in range(-31, 32))
    with pytest.raises(ValueError):
        sign_mag(32, 6)


def run_search(early_of_band, cycles=400):
    """The mirror from reset with EARLY = early_of_band(band) until the search ends."""
    c = KniqCtrl(P)
    for _ in range(cycles):
        o = c.outputs()
        if c.state >= SEQ_LOCK:
            return o.band, c.read(P.AddrStatus)
        c.step(early_of_band(o.band), 0)
    raise AssertionError("the search did not end")


@pytest.mark.parametrize("k", range(17))
def test_band_search_finds_the_largest_early_band(k):
    band, status = run_search(lambda b: b < k)
    edge = status >> 5 & 1
    if k == 0:
        assert (band, edge) == (0, 1)
    elif k == 16:
        assert (band, edge) == (15, 1)
    else:
        assert (band, edge) == (k - 1, 0)


def test_band_search_ignores_a_band_longer_than_a_period():
    """EARLY compares modulo a period: with D = 89 + 35 b ps at a 4 GHz input (the model's slow
    corner at VMID), bands 5 to 7 read early again (D - T < T/2). The search must still end at
    band 1, the last band below half a period, where a plain MSB-first search would climb."""
    period = 250.0
    band, status = run_search(lambda b: ((89 + 35 * b) % period) < period / 2)
    assert band == 1 and not status >> 5 & 1


class DutyPlant:
    """A plant with known balances: the detector reads PH0 (PH90) high too long while code A
    (B) is above a_bal (b_bal); SEL 2 reads 1 (pair B late) while the q code is below q2_bal,
    SEL 3 reads 1 (pair B early) while it is above q3_bal; EARLY toggles every cycle (a locked
    loop with noise)."""

    def __init__(self, a_bal, b_bal, q2_bal=-10, q3_bal=6):
        self.a_bal, self.b_bal, self.q2_bal, self.q3_bal, self.n = a_bal, b_bal, q2_bal, q3_bal, 0

    def ckl_cycle(self, band, icp, preset, en, sel, codes):
        self.n += 1
        a, b, q = codes[0], codes[1], codes[4]
        det = {0: a > self.a_bal, 1: b > self.b_bal, 2: q < self.q2_bal, 3: q > self.q3_bal}[sel]
        return self.n & 1, int(det)


@pytest.mark.parametrize("a_bal,b_bal", [(7, -12), (-20, 3), (0, 0), (30, -30)])
def test_duty_loops_settle_within_one_lsb(a_bal, b_bal):
    c = KniqCtrl(P)
    plant = DutyPlant(a_bal, b_bal)
    for _ in range(1500):
        o = c.outputs()
        if o.done:
            break
        c.step(*plant_cycle(plant, o))
    o = c.outputs()
    assert o.done and not o.cal_fail
    a, b, cc, d = o.codes
    assert a_bal <= a <= a_bal + 1 and b_bal <= b <= b_bal + 1
    assert cc == -a and d == -b
    # q2 finds -10 or -11 (SEL 2 trips below -10), q3 6 or 7: the mean, rounded down, -3 to -2
    assert -3 <= o.q <= -2


def test_duty_beyond_the_range_fails_the_calibration():
    c = KniqCtrl(P)
    plant = DutyPlant(40, 0)
    for _ in range(1500):
        o = c.outputs()
        if o.cal_fail:
            break
        c.step(*plant_cycle(plant, o))
    assert c.outputs().cal_fail and c.state == SEQ_PARK
    c.step(0, 0)                      # the output register parks the codes one cycle later
    o = c.outputs()
    assert o.cal_fail and not o.done
    assert o.codes == (0, 0, 0, 0) and o.band == P.ParkBand and o.preset == 1


def test_quadrature_beyond_the_range_retries_then_parks():
    """SEL 2 reads 1 and SEL 3 reads 0 whatever the q code (a line not at half a period, which no
    code trims): the quadrature search runs to the end of its range; the first calibration
    searches again once (CalRetries), then parks."""
    class Plant(DutyPlant):
        def ckl_cycle(self, band, icp, preset, en, sel, codes):
            early, det = super().ckl_cycle(band, icp, preset, en, sel, codes)
            return early, int(sel == 2) if sel >= 2 else det
    c = KniqCtrl(P)
    plant = Plant(0, 0)
    corr_entries = 0
    last = None
    for _ in range(3000):
        if c.state == SEQ_CORR and last != SEQ_CORR:
            corr_entries += 1
        last = c.state
        o = c.outputs()
        if o.cal_fail:
            break
        c.step(*plant_cycle(plant, o))
    assert c.outputs().cal_fail and corr_entries == 1 + P.CalRetries


def test_refused_write_sets_err_and_changes_nothing():
    c = KniqCtrl(P)
    moving = {P.AddrStatus, P.AddrState, P.AddrBand, P.AddrIcp, P.AddrDacA, P.AddrDacB,
              P.AddrDacC, P.AddrDacD}   # follow the sequence, not the write
    regs = [a for a in range(32) if a not in moving]
    before = [c.read(a) for a in regs]
    c.step(0, 0, write=(P.AddrBypDacA, 0x40))
    assert c.read(P.AddrStatus) >> 4 & 1
    assert [c.read(a) for a in regs] == before
    c.step(0, 0, write=(P.AddrClear, 1))
    assert not c.read(P.AddrStatus) >> 4 & 1
    c.step(0, 0, write=(P.AddrBypDacA, 0x3F))
    assert c.read(P.AddrBypDacA) == 0x3F and not c.read(P.AddrStatus) >> 4 & 1


def test_table_data_write_is_refused_and_flagged():
    """TBL_DATA is read-only (the table is fixed): a write in range sets err and changes nothing."""
    c = KniqCtrl(P)
    c.step(0, 0, write=(P.AddrTblIdx, (2 << 4) | 3))
    entry = P.icp_table[2][3]
    new = (entry + 5) % 16                      # a different code that fits the field
    moving = {P.AddrStatus, P.AddrState, P.AddrBand, P.AddrIcp, P.AddrDacA, P.AddrDacB,
              P.AddrDacC, P.AddrDacD}
    regs = [a for a in range(32) if a not in moving]
    before = [c.read(a) for a in regs]
    assert not c.read(P.AddrStatus) >> 4 & 1
    c.step(0, 0, write=(P.AddrTblData, new))
    assert c.read(P.AddrStatus) >> 4 & 1
    assert [c.read(a) for a in regs] == before
    assert c.read(P.AddrTblData) == entry


def test_table_data_reads_every_entry_of_the_rtl_table():
    c = KniqCtrl(P)
    got = {}
    for idx in range(64):
        c.step(0, 0, write=(P.AddrTblIdx, idx))
        assert c.read(P.AddrTblIdx) == idx
        got[idx] = c.read(P.AddrTblData)
    assert got == {(r << 4) | b: P.icp_table[r][b] for r in range(4) for b in range(16)}
    assert not c.read(P.AddrStatus) >> 4 & 1


def test_table_entry_order_rate_then_band():
    """Entry {rate, band}: unequal rows and columns, so that a swapped index is caught."""
    rows = tuple(tuple((3 * r + b) % 16 for b in range(16)) for r in range(4))
    p = RtlParams(values=dict(P.values), icp_table=rows)
    regs = Regs(p)
    assert regs.entry((1 << 4) | 2) == rows[1][2] == 5
    assert regs.entry((2 << 4) | 1) == rows[2][1] == 7
    regs.rate = 3
    assert regs.icp(9) == rows[3][9] == 2


def test_cold_start_on_the_model_plant_within_the_limit():
    from kniq.dll import BlockParams
    from kniq.logic import cold_start
    from kniq.plant import AnalogPlant
    params = BlockParams.load(ROOT / "tests" / "cases" / "params_tt_0.70V_25C.json")
    plant = AnalogPlant(params, 4e9)
    r = cold_start(plant if getattr(plant, "has_q_dac", False) else QDacStandin(plant), rate=3)
    assert r["state"] == "done" and r["cycles"] * 8 / 4e9 < 3e-6
    assert params.lock_vctrl_v(r["outputs"].band, 4e9) is not None


# ---- benches/logic.py's summary ----------------------------------------------------------------

def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_summary_counts_misses_and_lists_them():
    bench = load_bench()
    data = {"checks": [dict(case="a", check="x", ok=True, detail=""),
                       dict(case="b", check="y", ok=False, detail="d1"),
                       dict(case="c", check="z", ok=False, detail="d2")],
            "figures": {"reset_unknown_outputs": 2, "cold_start_tt_2ghz_us": 1.5}}
    lines, fig = bench.summarize(json.loads(json.dumps(data)))
    assert fig["failures"] == 2
    assert "failures = 2" in lines and "checks = 3" in lines
    assert "reset_unknown_outputs = 2" in lines
    assert sum(line.startswith("miss: ") for line in lines) == 2


@pytest.mark.parametrize("data", [
    {"checks": [], "figures": {"reset_unknown_outputs": 0}},
    {"checks": [dict(case="a", check="x", ok="yes", detail="")],
     "figures": {"reset_unknown_outputs": 0}},
    {"checks": [dict(case="a", check="x", ok=True, detail="")], "figures": {}},
    {"figures": {"reset_unknown_outputs": 0}},
])
def test_summary_rejects_garbled_results(data):
    bench = load_bench()
    with pytest.raises((ValueError, KeyError)):
        bench.summarize(data)


def test_the_tests_results_are_merged_in_the_order_given():
    bench = load_bench()
    a = {"checks": [dict(case="reset", check="x", ok=True, detail="")], "figures": {"reset_unknown_outputs": 0}}
    b = {"checks": [dict(case="cold", check="y", ok=False, detail="d"), dict(case="cold", check="z", ok=True,
                                                                             detail="")],
         "figures": {"cold_start_tt_2ghz_us": 2.07}}
    merged = bench.merge([a, b])
    assert [c["check"] for c in merged["checks"]] == ["x", "y", "z"]
    assert merged["figures"] == {"reset_unknown_outputs": 0, "cold_start_tt_2ghz_us": 2.07}
    # the other order gives the other order: nothing is sorted behind the caller's back
    assert [c["check"] for c in bench.merge([b, a])["checks"]] == ["y", "z", "x"]
    lines, fig = bench.summarize(merged)
    assert fig["failures"] == 1 and "checks = 3" in lines


@pytest.mark.parametrize("docs", [
    [{"checks": [], "figures": {"a": 1}}, {"checks": [], "figures": {"a": 2}}],     # one figure twice
    [{"checks": {"case": "a"}, "figures": {}}],                                      # checks not a list
    [{"figures": {}}],                                                               # no checks
])
def test_garbled_or_clashing_results_do_not_merge(docs):
    bench = load_bench()
    with pytest.raises((ValueError, KeyError)):
        bench.merge(docs)


def test_every_test_is_started_once():
    bench = load_bench()
    assert sorted(bench.START_ORDER) == sorted(bench.TESTS)
    assert len(set(bench.TESTS)) == len(bench.TESTS)
