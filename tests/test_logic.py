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


def run_search(early_of_band, early_n_of_band=None, cycles=400):
    """The mirror from reset with EARLY = early_of_band(band) and EARLY_N = early_n_of_band(band)
    (None: the same as EARLY) until the search ends."""
    early_n_of_band = early_of_band if early_n_of_band is None else early_n_of_band
    c = KniqCtrl(P)
    for _ in range(cycles):
        o = c.outputs()
        if c.state >= SEQ_LOCK:
            return o.band, c.read(P.AddrStatus)
        c.step(early_of_band(o.band), 0, early_n=early_n_of_band(o.band))
    raise AssertionError("the search did not end")


def step_on(c, plant, o):
    """One edge of the mirror with the plant's EARLY, DET and EARLY_N for the outputs o."""
    early, det, early_n = plant_cycle(plant, o)
    c.step(early, det, early_n=early_n)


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


def pass_result(k):
    """A pass's result s (its band + 1) for EARLY = 1 exactly below band k: 17 for k = 16."""
    return 17 if k == 16 else k


@pytest.mark.parametrize("k,kn", [(3, 10), (10, 3), (12, 7), (7, 12), (0, 1), (1, 0), (0, 2),
                                  (16, 15), (15, 16), (16, 14), (0, 16), (16, 0), (5, 6), (6, 5)])
def test_band_search_takes_the_mean_of_both_pfds(k, kn):
    """EARLY below band k, EARLY_N below band kn (unequal, both ways round): the band is the two
    passes' mean rounded up, a pass beyond an end counting as band -1 or 16, and the edge flag
    is set only where that mean lies outside 0 .. 15."""
    band, status = run_search(lambda b: b < k, lambda b: b < kn)
    total = pass_result(k) + pass_result(kn)
    assert band == min(max((total + 1) // 2 - 1, 0), 15)
    assert (status >> 5 & 1) == int(total < 2 or total > 32)


def test_band_search_mean_cases_by_hand():
    """A few means written out (bands k - 1 and kn - 1, 16 for k = 16): (3, 10) -> the bands 2
    and 9, mean 5.5, band 6; (0, 2) -> the bands -1 and 1, band 0 without edge; (0, 1) -> the
    bands -1 and 0, mean -0.5, band 0 with edge; (16, 14) -> the bands 16 and 13, band 15 without
    edge; (16, 16) -> band 15 with edge; (12, 7) -> the bands 11 and 6, band 9."""
    for k, kn, want in ((3, 10, (6, 0)), (0, 2, (0, 0)), (0, 1, (0, 1)), (16, 14, (15, 0)),
                        (16, 15, (15, 0)), (16, 16, (15, 1)), (12, 7, (9, 0))):
        band, status = run_search(lambda b: b < k, lambda b: b < kn)
        assert (band, status >> 5 & 1) == want, (k, kn)


def test_band_search_counts_each_pfd_in_its_own_pass():
    """EARLY_N alone early everywhere, EARLY nowhere: the passes differ, so a search that read
    one EARLY twice would end at band 0 or 15 with the edge flag."""
    band, status = run_search(lambda b: 0, lambda b: 1)
    assert (band, status >> 5 & 1) == (8, 0)          # ceil((0 + 17) / 2) - 1
    band, status = run_search(lambda b: 1, lambda b: 0)
    assert (band, status >> 5 & 1) == (8, 0)


@pytest.mark.parametrize("duty", [0.40, 0.45, 0.55, 0.60])
def test_band_search_on_the_plant_aims_at_half_a_period(duty):
    """The model's plant at tt, 2 GHz: whatever the input's duty, the band found is within one of
    the band whose delay at VMID is nearest half a period, and the rising PFD's search alone would
    have been shifted by the duty (bands 10 and 6 at 40 and 60 %)."""
    from kniq.dll import BlockParams
    from kniq.plant import AnalogPlant
    params = BlockParams.load(ROOT / "tests" / "cases" / "params_tt_0.70V_25C.json")
    plant = AnalogPlant(params, 2e9, duty_in=duty)
    c = KniqCtrl(P)
    for _ in range(400):
        o = c.outputs()
        if c.state >= SEQ_LOCK:
            break
        step_on(c, plant, o)
    band = c.outputs().band
    delays = [params.delay_s(b, params.vmid_v) for b in range(16)]
    best = min(range(16), key=lambda b: abs(delays[b] - 0.25e-9))
    assert abs(band - best) <= 1, (band, best)
    assert not c.read(P.AddrStatus) >> 5 & 1


@pytest.mark.parametrize("duty", [0.40, 0.50, 0.60])
def test_plant_early_and_early_n_balance_at_their_edges(duty):
    """Under PRESET (VCTRL at VMID) at tt, 2 GHz, band by band: EARLY reads as a line whose
    balance is (1 - duty) T and EARLY_N as one whose balance is duty x T (early_of_delay,
    early_n_of_delay), and at 40 % and 60 % the two differ in some band."""
    from kniq.dll import BlockParams
    from kniq.plant import AnalogPlant, early_n_of_delay, early_of_delay
    params = BlockParams.load(ROOT / "tests" / "cases" / "params_tt_0.70V_25C.json")
    T = 0.5e-9
    got, want = [], []
    for band in range(16):
        plant = AnalogPlant(params, 2e9, duty_in=duty)
        for _ in range(3):
            early, _ = plant.ckl_cycle(band, 3, 1, 1, 0, (0, 0, 0, 0))
        got.append((early, plant.early_n))
        d = params.delay_s(band, params.vmid_v)
        want.append((early_of_delay(d, T, duty), early_n_of_delay(d, T, duty)))
    assert got == want
    assert any(a != b for a, b in got) == (duty != 0.5)
    # the rising PFD's balance (1 - d) T, the falling one's d T: at 40 % EARLY lasts to the slower
    # band; a swapped edge would swap the two
    last_early = max(b for b in range(16) if got[b][0])
    last_early_n = max(b for b in range(16) if got[b][1])
    assert (last_early > last_early_n) == (duty < 0.5) or duty == 0.5


def test_plant_early_n_reads_zero_with_en_low():
    from kniq.dll import BlockParams
    from kniq.plant import AnalogPlant
    params = BlockParams.load(ROOT / "tests" / "cases" / "params_tt_0.70V_25C.json")
    plant = AnalogPlant(params, 2e9, duty_in=0.4)
    plant.ckl_cycle(0, 3, 1, 1, 0, (0, 0, 0, 0))
    assert plant.early_n == 1
    assert plant.ckl_cycle(0, 3, 1, 0, 0, (0, 0, 0, 0)) == (0, 0) and plant.early_n == 0


def test_plant_cycle_needs_the_falling_pfds_early():
    """A plant that gives no EARLY_N cannot run the mirror (no silent 50 % input)."""
    class Bare:
        def ckl_cycle(self, *args):
            return 0, 0
    with pytest.raises(AttributeError):
        plant_cycle(Bare(), KniqCtrl(P).outputs())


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
        self.early_n = 0

    def ckl_cycle(self, band, icp, preset, en, sel, codes):
        self.n += 1
        self.early_n = self.n & 1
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
        step_on(c, plant, o)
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
        step_on(c, plant, o)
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
        step_on(c, plant, o)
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


def test_listed_misses_are_printed_and_not_counted():
    """A listed miss (a known shortfall whose case checks the outcome the design gives) prints
    its line and its count, and adds nothing to failures; a failed check still counts."""
    bench = load_bench()
    data = {"checks": [dict(case="a", check="x", ok=True, detail=""),
                       dict(case="b", check="y", ok=False, detail="d")],
            "figures": {"reset_unknown_outputs": 0},
            "misses": [dict(case="a", miss="cal_fail: beyond the range", detail="SEL0 -1 ps"),
                       dict(case="c", miss="m2", detail="")]}
    lines, fig = bench.summarize(data)
    assert fig["failures"] == 1 and "failures = 1" in lines and "listed_misses = 2" in lines
    assert "listed miss: a: cal_fail: beyond the range (SEL0 -1 ps)" in lines
    assert sum(line.startswith("miss: ") for line in lines) == 1
    merged = bench.merge([{"checks": data["checks"][:1], "figures": {}, "misses": data["misses"][:1]},
                          {"checks": data["checks"][1:], "figures": {"reset_unknown_outputs": 0},
                           "misses": data["misses"][1:]}])
    assert [m["case"] for m in merged["misses"]] == ["a", "c"]
    with pytest.raises(ValueError):
        bench.summarize(dict(data, misses={"case": "a"}))
    with pytest.raises(ValueError):
        bench.merge([{"checks": [], "figures": {}, "misses": "m"}])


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


def test_band_rule_rounded_up_lands_nearer_half_a_period():
    """The mean of the two passes' bands rounded up (kniq_bandsearch) against rounded down, on the
    three corners' parameter files, 2 to 4 GHz in 50 MHz steps, 40 to 60 % inputs, from each pass's
    band as the search finds it (the largest band whose delay at VMID is below the PFD's balance,
    -1 or 16 beyond an end): rounded up hits the band nearest half a period more often, and never
    leaves a band that cannot lock inside the window."""
    from kniq.dll import BlockParams

    def balance_band(params, x):
        faster = [b for b in range(16) if params.delay_s(b, params.vmid_v) < x]
        return -1 if not faster else (16 if len(faster) == 16 else max(faster))

    hits = {"up": 0, "down": 0}
    no_lock = {"up": 0, "down": 0}
    n = 0
    for corner in ("tt_0.70V_25C", "ss_0.665V_100C", "ff_0.735V_0C"):
        params = BlockParams.load(ROOT / "tests" / "cases" / f"params_{corner}.json")
        for k in range(41):
            f = 2e9 + 50e6 * k
            T = 1 / f
            best = min(range(16), key=lambda b: abs(params.delay_s(b, params.vmid_v) - T / 2))
            for duty in (0.40, 0.45, 0.50, 0.55, 0.60):
                s = balance_band(params, (1 - duty) * T) + 1 + balance_band(params, duty * T) + 1
                n += 1
                for rule, band in (("up", (s + 1) // 2 - 1), ("down", s // 2 - 1)):
                    band = min(max(band, 0), 15)
                    hits[rule] += band == best
                    no_lock[rule] += params.lock_vctrl_v(band, f) is None
    assert n == 615
    assert hits["up"] > hits["down"], hits
    assert no_lock["up"] == 0 and no_lock["up"] <= no_lock["down"], no_lock
    print(f"rounded up: {hits['up']} of {n} at the nearest band, {no_lock['up']} without lock; "
          f"rounded down: {hits['down']}, {no_lock['down']}")
