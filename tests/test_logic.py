"""Tests of the logic's Python side: the parser of the RTL's constants (model/kniq/rtlparams.py),
the cycle-accurate mirror (model/kniq/logic.py) on inputs with known answers, and the summary of
bench logic (benches/logic.py). The RTL itself is checked by tests/test_rtl.py and bench logic."""

import importlib.util
import json
import sys
from pathlib import Path

import pytest

from kniq import rtlparams
from kniq.logic import (SEQ_CORR, SEQ_DONE, SEQ_LOCK, SEQ_PARK, KniqCtrl, Regs, pack,
                        plant_cycle, unpack)
from kniq.rtlparams import RtlParamError, RtlParams, parse_package, parse_table

ROOT = Path(__file__).resolve().parents[1]
P = rtlparams.load()
sys.path.insert(0, str(ROOT / "tests" / "logic"))
from standins import PerPhaseStandin  # noqa: E402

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
    assert P.BandBits == 4 and P.TrimDutyBits == 9 and P.TrimShiftBits == 7
    assert not any(k.startswith(("Corr", "Dac", "AddrBypDac", "AddrDac")) or k == "CodeMax"
                   for k in P.values), "a constant of the removed pair-mode DACs"
    assert len(P.icp_table) == 4 and all(len(r) == 16 for r in P.icp_table)
    with pytest.raises(FileNotFoundError):
        rtlparams.load(tmp_path / "none.sv")


# ---- the mirror --------------------------------------------------------------------------------

Z4 = (0, 0, 0, 0)
MID_DU, MID_SH = (256,) * 4, (64,) * 4


def test_pack_and_unpack_codes():
    """Four codes into kniq_ctrl's du_o / sh_o word, phase 0 in the low bits, and back; unequal
    codes so that a swapped order is caught; a code that does not fit, or three codes, fail."""
    assert pack((1, 2, 3, 4), 9) == 1 | 2 << 9 | 3 << 18 | 4 << 27
    assert unpack(pack((511, 0, 256, 7), 9), 9) == (511, 0, 256, 7)
    assert pack(MID_SH, 7) == sum(64 << (7 * k) for k in range(4))
    assert unpack(1 << 27, 9) == (0, 0, 0, 1)
    for bad in ((512, 0, 0, 0), (-1, 0, 0, 0), (1, 2, 3)):
        with pytest.raises(ValueError):
            pack(bad, 9)
    with pytest.raises(ValueError):
        unpack(1 << 36, 9)


def run_search(early_of_band, early_n_of_band=None, cycles=400, live_of_band=None, ctrl=None):
    """The mirror from reset with EARLY = early_of_band(band), EARLY_N = early_n_of_band(band)
    (None: the same as EARLY) and FBACT changing every cycle while live_of_band(band) (None:
    every band live) and still otherwise, until the search ends. Returns (band, STATUS)."""
    early_n_of_band = early_of_band if early_n_of_band is None else early_n_of_band
    live_of_band = (lambda b: True) if live_of_band is None else live_of_band
    c = KniqCtrl(P) if ctrl is None else ctrl
    fbact = 0
    for _ in range(cycles):
        o = c.outputs()
        if c.state >= SEQ_LOCK:
            return o.band, c.read(P.AddrStatus)
        if live_of_band(o.band):
            fbact ^= 1
        c.step(early_of_band(o.band), Z4, early_n=early_n_of_band(o.band), fbact=fbact)
    raise AssertionError("the search did not end")


def step_on(c, plant, o):
    """One edge of the mirror with the plant's EARLY, DET[3:0], EARLY_N and FBACT for the
    outputs o."""
    early, det, early_n, fbact = plant_cycle(plant, o)
    c.step(early, det, early_n=early_n, fbact=fbact)


def model_plant(corner, f_hz, duty=0.5, **kw):
    """The model's plant of a corner with the per-phase stand-in's DACs and slices."""
    from kniq.dll import BlockParams
    from kniq.plant import AnalogPlant
    params = BlockParams.load(ROOT / "tests" / "cases" / f"params_{corner}.json")
    plant = AnalogPlant(params, f_hz, duty_in=duty, pump_window_bound=True)
    return params, PerPhaseStandin(plant, **kw)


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


# ---- the line's activity (FBACT) in the band search -----------------------------------------

def trial(early_bits, act_bits, act_before=0, pass_=0):
    """One trial of the mirror's BandSearch at band 1 (the bracket's first), EARLY (of pass
    `pass_`) and act (FBACT, synchronized) given cycle by cycle over the window (act_before: act
    in the last settle cycle). Returns (the band of the next trial, the trial's change count
    at the window's last cycle): band 3 when the trial read early, band 0 (the confirming
    trial) when late."""
    from kniq.logic import BandSearch
    bs = BandSearch(P)
    W, S = bs.window, bs.settle
    assert len(early_bits) == len(act_bits) == W

    def edge(**kw):
        for k, v in bs.next(**kw).items():
            setattr(bs, k, v)
    edge(start=1, hold=0, early=0, act=0)
    if pass_:
        bs.pass_ = 1
    for c in range(S):
        edge(start=0, hold=0, early=0, early_n=0, act=act_before if c == S - 1 else 0)
    assert bs.state == bs.COUNT and bs.band == 1
    count = None
    for e, a in zip(early_bits, act_bits):
        e_pass = dict(early=0, early_n=e) if pass_ else dict(early=e, early_n=0)
        count = bs.toggles + int(a != bs.act_prev)
        edge(start=0, hold=0, act=a, **e_pass)
    assert bs.state == bs.SETTLE
    return bs.band, count


ALT = (1, 0, 1, 0, 1, 0, 1, 0)          # a change every cycle, from act 0 before the window


@pytest.mark.parametrize("pass_", [0, 1])
def test_a_still_trial_reads_late_even_with_early_high(pass_):
    """EARLY 1 in every cycle of the window: with FBACT changing every cycle the trial reads
    early (band 1 -> 3), with FBACT still (either level) late (band 1 -> 0), in either pass."""
    assert trial((1,) * 8, ALT, pass_=pass_) == (3, 8)
    assert trial((1,) * 8, (0,) * 8, pass_=pass_) == (0, 0)
    assert trial((1,) * 8, (1,) * 8, act_before=1, pass_=pass_) == (0, 0)


def test_a_live_trial_reads_as_its_early_alone():
    """FBACT changing every cycle: the trial's verdict is EARLY's majority as before (5 of 8
    early, 4 of 8 late), so a swapped or missing activity term would show here."""
    assert trial((1, 1, 1, 1, 1, 0, 0, 0), ALT)[0] == 3
    assert trial((1, 1, 1, 1, 0, 0, 0, 0), ALT)[0] == 0
    assert trial((0,) * 8, ALT)[0] == 0


def test_the_change_count_at_its_threshold():
    """EARLY 1 throughout; FBACT with exactly 4 changes in the 8 comparisons (WindowCycles / 2)
    reads still (late), with 5 live (early). The first window cycle compares with the last
    settle cycle: act 1 there and 1, 1, ... in the window is no change; act 0 there and 1 in the
    first window cycle is one."""
    bits = (1, 0, 1, 0, 1, 1, 1, 1)      # changes in window cycles 1 to 4, and 0 from act 0
    band, count = trial((1,) * 8, bits)
    assert count == 5 and band == 3       # from act 0 in the last settle cycle: five changes
    band, count = trial((1,) * 8, bits, act_before=1)
    assert count == 4 and band == 0       # from act 1: four, not above half
    band, count = trial((1,) * 8, (0, 0, 1, 0, 1, 0, 1, 1))
    assert count == 5 and band == 3
    band, count = trial((1,) * 8, (0, 0, 0, 0, 1, 0, 1, 0))
    assert count == 4 and band == 0


@pytest.mark.parametrize("k,kn,ka", [(16, 3, 6), (3, 16, 6), (16, 16, 5), (12, 16, 16),
                                     (16, 16, 0), (16, 16, 1), (9, 1, 3)])
def test_band_search_with_still_bands_known_answer(k, kn, ka):
    """EARLY 1 below band k, EARLY_N 1 below kn, FBACT live below band ka and still from there
    on: each pass finds min(k, ka) and min(kn, ka) (a still band reads late whatever its EARLY);
    the result is their mean rounded up. (16, 3, 6): s0 = 6, s1 = 3, band 4; (16, 16, 0): no
    band passes the clock, both passes beyond the fast end, band 0 with the edge flag."""
    band, status = run_search(lambda b: b < k, lambda b: b < kn, live_of_band=lambda b: b < ka)
    s0, s1 = pass_result(min(k, ka)), pass_result(min(kn, ka))
    assert band == min(max((s0 + s1 + 1) // 2 - 1, 0), 15)
    assert (status >> 5 & 1) == int(s0 + s1 < 2 or s0 + s1 > 32)
    if (k, kn, ka) == (16, 3, 6):
        assert (band, status >> 5 & 1) == (4, 0)
    if ka == 0:
        assert (band, status >> 5 & 1) == (0, 1)


def test_the_search_reads_fbact_through_its_synchronizer():
    """FBACT reaches the search through EarlySyncStages flip-flops, as EARLY does: a step_on of
    the mirror with fbact shows in the synchronizer's first stage after one edge and in the
    search's input after EarlySyncStages."""
    c = KniqCtrl(P)
    c.step(0, Z4, fbact=1)
    assert c.sync_a[0] == 1 and c.sync_a[-1] == (1 if P.EarlySyncStages == 1 else 0)
    for _ in range(P.EarlySyncStages - 1):
        c.step(0, Z4, fbact=0)
    assert c.sync_a[-1] == 1


@pytest.mark.parametrize("duty", [0.40, 0.45, 0.55, 0.60])
def test_band_search_on_the_plant_aims_at_half_a_period(duty):
    """The model's plant at tt, 2 GHz: whatever the input's duty, the band found is within one of
    the band whose delay at VMID is nearest half a period, and the rising PFD's search alone would
    have been shifted by the duty (bands 10 and 6 at 40 and 60 %)."""
    from kniq.dll import BlockParams
    from kniq.plant import AnalogPlant
    params = BlockParams.load(ROOT / "tests" / "cases" / "params_tt_0.70V_25C.json")
    plant = PerPhaseStandin(AnalogPlant(params, 2e9, duty_in=duty))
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
@pytest.mark.parametrize("every_band_passes", [True, False])
def test_plant_early_and_early_n_balance_at_their_edges(duty, every_band_passes):
    """Under PRESET (VCTRL at VMID) at tt, 2 GHz, band by band: EARLY reads as a line whose
    balance is (1 - duty) T and EARLY_N as one whose balance is duty x T (early_of_delay,
    early_n_of_delay), and at 40 % and 60 % the two differ in some band. With the corner's pass
    ratio (1.81), a band whose delay at VMID is above 1.81 x min(d, 1 - d) T passes no clock (at
    40 % and 60 %: 362 ps, bands 14 and 15): FB and FB_N stand at the input's wider half, so
    EARLY reads 1 and EARLY_N 0 at 40 %, the other way round at 60 %, after a live band."""
    import math
    from kniq.dll import BlockParams
    from kniq.plant import AnalogPlant, early_n_of_delay, early_of_delay
    params = BlockParams.load(ROOT / "tests" / "cases" / "params_tt_0.70V_25C.json")
    T = 0.5e-9
    ratio = math.inf if every_band_passes else None
    got, want = [], []
    for band in range(16):
        plant = AnalogPlant(params, 2e9, duty_in=duty, pass_ratio=ratio)
        plant.ckl_cycle(0, 3, 1, 1, 0, (0, 0, 0, 0))      # from a live band
        for _ in range(3):
            early, _ = plant.ckl_cycle(band, 3, 1, 1, 0, (0, 0, 0, 0))
        got.append((early, plant.early_n))
        d = params.delay_s(band, params.vmid_v)
        if every_band_passes or d <= 1.81 * min(duty, 1 - duty) * T:
            want.append((early_of_delay(d, T, duty), early_n_of_delay(d, T, duty)))
        else:
            want.append({0.4: (1, 0), 0.6: (0, 1), 0.5: (1, 0)}[duty])
    assert got == want
    still = [b for b in range(16) if params.delay_s(b, params.vmid_v) > 1.81 * min(duty, 1 - duty) * T]
    assert still == ([] if duty == 0.5 else [14, 15])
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


def test_plant_fbact_changes_once_a_cycle_while_the_line_passes():
    """tt, 4 GHz, 40 % input, under PRESET (VCTRL at VMID): in band 3 (126 ps, below 1.81 x 100
    ps) FBACT changes at every call (eight FB edges a logic cycle, FB / 16); in band 7 (213 ps)
    the line passes no clock and FBACT holds; with EN low it holds too, and EARLY_N, EARLY read
    0. Back in band 3 it changes again."""
    from kniq.dll import BlockParams
    from kniq.plant import AnalogPlant
    params = BlockParams.load(ROOT / "tests" / "cases" / "params_tt_0.70V_25C.json")
    plant = AnalogPlant(params, 4e9, duty_in=0.4)
    assert plant.pass_ratio == 1.81
    assert plant.passes(3, params.vmid_v) and not plant.passes(7, params.vmid_v)

    def changes(band, n, en=1):
        seen, last = 0, plant.fbact
        for _ in range(n):
            plant.ckl_cycle(band, 3, 1, en, 0, (0, 0, 0, 0))
            seen += plant.fbact != last
            last = plant.fbact
        return seen
    changes(3, 3)
    assert changes(3, 16) == 16
    changes(7, 2)                       # the edges in flight arrive
    assert changes(7, 16) == 0
    assert (plant._early, plant.early_n) == (1, 0)      # at the input's wider half
    held = plant.fbact
    assert changes(3, 4, en=0) == 0 and plant.fbact == held and plant.early_n == 0
    changes(3, 3)
    assert changes(3, 8) == 8


def test_plant_pass_ratio_is_checked():
    """A pass ratio of zero or below, or a corner without one, is refused; math.inf lets every
    band pass (FBACT changes in band 15 at 4 GHz)."""
    import math
    from kniq.dll import BlockParams, ModelError
    from kniq.plant import AnalogPlant, pass_ratio_of
    params = BlockParams.load(ROOT / "tests" / "cases" / "params_tt_0.70V_25C.json")
    for bad in (0, -1.0, float("nan")):
        with pytest.raises(ModelError):
            AnalogPlant(params, 4e9, pass_ratio=bad)
    with pytest.raises(ModelError):
        pass_ratio_of("xx_0.7V_25C")
    assert (pass_ratio_of("tt_0.70V_25C"), pass_ratio_of("ss_0.665V_100C"), pass_ratio_of("ff_0.735V_0C")) == \
        (1.81, 1.57, 1.85)
    plant = AnalogPlant(params, 4e9, duty_in=0.4, pass_ratio=math.inf)
    values = []
    for _ in range(12):
        plant.ckl_cycle(15, 3, 1, 1, 0, (0, 0, 0, 0))
        values.append(plant.fbact)
    assert sum(a != b for a, b in zip(values[4:], values[5:])) == 7


def test_plant_still_line_pulls_the_loop_faster():
    """tt, 4 GHz, 40 %, band 7 (213 ps at VMID, no clock passes) released from PRESET: no FB
    closes the PFDs' UP, whose open time charges the loop capacitor all the same, so VCTRL rises
    (a faster line) until the line passes the input again, and FBACT then changes."""
    from kniq.dll import BlockParams
    from kniq.plant import AnalogPlant
    params = BlockParams.load(ROOT / "tests" / "cases" / "params_tt_0.70V_25C.json")
    plant = AnalogPlant(params, 4e9, duty_in=0.4, pump_window_bound=True)
    for _ in range(3):
        plant.ckl_cycle(7, 3, 1, 1, 0, (0, 0, 0, 0))
    assert not plant.passes() and plant.vctrl_v == params.vmid_v
    last, moved = plant.fbact, 0
    for _ in range(60):
        plant.ckl_cycle(7, 3, 0, 1, 0, (0, 0, 0, 0))
        moved += plant.fbact != last
        last = plant.fbact
    assert plant.vctrl_v > params.vmid_v + 0.02 and plant.passes() and moved > 0


def test_plant_cycle_needs_the_falling_pfds_early_and_four_det_bits():
    """A plant that gives no EARLY_N cannot run the mirror (no silent 50 % input), nor one that
    gives one DET bit (the earlier shared detector's) in place of four; the plant is called with
    the duty and shift codes as the outputs hold them."""
    class Bare:
        def ckl_cycle(self, *args):
            self.args = args
            return 0, (0, 0, 0, 0)
    with pytest.raises(AttributeError):
        plant_cycle(Bare(), KniqCtrl(P).outputs())
    no_act = Bare()
    no_act.early_n = 1
    with pytest.raises(AttributeError):           # no FBACT: no silent line activity
        plant_cycle(no_act, KniqCtrl(P).outputs())

    class One(Bare):
        early_n, fbact = 0, 0

        def ckl_cycle(self, *args):
            return 0, 1
    with pytest.raises((ValueError, TypeError)):
        plant_cycle(One(), KniqCtrl(P).outputs())
    ok = Bare()
    ok.early_n, ok.fbact = 1, 1
    assert plant_cycle(ok, KniqCtrl(P).outputs()) == (0, (0, 0, 0, 0), 1, 1)
    assert ok.args == (P.ParkBand, P.ParkIcp, 1, 1, 0, MID_DU, MID_SH)   # EN high from reset
    with pytest.raises(ValueError):
        KniqCtrl(P).step(0, (0, 1, 0))


def test_band_search_ignores_a_band_longer_than_a_period():
    """EARLY compares modulo a period: with D = 89 + 35 b ps at a 4 GHz input (the model's slow
    corner at VMID), bands 5 to 7 read early again (D - T < T/2). The search must still end at
    band 1, the last band below half a period, where a plain MSB-first search would climb."""
    period = 250.0
    band, status = run_search(lambda b: ((89 + 35 * b) % period) < period / 2)
    assert band == 1 and not status >> 5 & 1


# A plant of known answers: DET from model/kniq/trimplant.py's TrimPlant (straight-line DACs:
# 0.3 ps of high time a duty code, 0.25 ps of edge a shift code), EARLY toggling every cycle (a
# locked loop with noise: the lock detector's windows all count alike).
T_PS = 250.0
LD, LS = 0.3, 0.25


class TrimKnownPlant:
    """High time errors e_k (ps) and spacing errors (ps of PHk's rising edge against k T / 4), the
    slices' chop offsets o_k (duty) and q_k (spacing): the duty code that balances phase k is
    256 - e_k / LD whatever o_k (the mean of the two chop searches), and the spacing errors are
    trimmed by shift codes whose steps are the errors' differences over LS."""

    def __init__(self, e_ps, r_ps, o_ps=(0.5, -0.4, 0.3, -0.2), q_ps=(0.3, -0.3, 0.2, -0.1)):
        from kniq.trimplant import TrimPlant, linear_table
        ps = 1e-12
        T = T_PS * ps
        self.trim = TrimPlant(
            T, [(T_PS / 2 + e) * ps for e in e_ps], [(k * T_PS / 4 + r) * ps for k, r in enumerate(r_ps)],
            [linear_table(LD * ps, 9)] * 4, [linear_table(LS * ps, 7)] * 4,
            [linear_table(0.0, 7)] * 4,
            [(T / 2 - o * ps, T / 2 + o * ps, T / 4 - q * ps, T / 4 + q * ps) for o, q in zip(o_ps, q_ps)])
        self.n, self.early_n, self.fbact = 0, 0, 0

    def ckl_cycle(self, band, icp, preset, en, sel, duty, shift):
        self.n += 1
        self.early_n = self.n & 1
        self.fbact = self.n & 1 if en else self.fbact   # a live line: a change every cycle
        return self.n & 1, (self.trim.det(sel, duty, shift) if en else (0, 0, 0, 0))


def run_to(c, plant, until, cycles=4000):
    for _ in range(cycles):
        o = c.outputs()
        if until(o):
            return o
        step_on(c, plant, o)
    return c.outputs()


@pytest.mark.parametrize("e_ps,r_ps", [
    ((6.0, -4.5, 0.0, 12.3), (0.0, 1.5, -2.0, 0.7)),
    ((-20.0, 3.3, 7.7, -1.2), (0.0, -3.0, 2.5, 1.0)),
    ((0.0, 0.0, 0.0, 0.0), (0.0, 0.0, 0.0, 0.0)),
])
def test_trim_settles_at_the_known_codes(e_ps, r_ps):
    """Around known errors the calibration ends done, each duty code within one LSB of its
    balance (the chop offsets cancel in the mean), every spacing within 1.5 LSB of a quarter
    period; TRIM_STATUS reads settled, no saturation, SEL at rest (TrimRestSel)."""
    c = KniqCtrl(P)
    plant = TrimKnownPlant(e_ps, r_ps)
    o = run_to(c, plant, lambda o: o.done or o.cal_fail)
    assert o.done and not o.cal_fail and c.state == SEQ_DONE
    for k in range(4):
        assert abs(o.duty[k] - (256 - e_ps[k] / LD)) <= 1.0, (k, o.duty)
    s = plant.trim.spacings(o.duty, o.shift)
    assert all(abs(x / 1e-12 - T_PS / 4) <= 1.5 * LS for x in s), s
    c.step(0, Z4, addr=P.AddrTrimStatus)
    assert c.rdata == 1
    assert c.outputs().sel == P.TrimRestSel


def test_trim_settles_at_the_codes_the_trim_alone_gives():
    """The calibration's codes are those of TrimPP run alone on the same plant (run_trim): the
    logic adds nothing between the trim and the outputs."""
    from kniq.logic import TrimPP, run_trim
    e, r = (5.0, -9.0, 2.0, 0.0), (0.0, 2.0, -1.0, 3.0)
    alone = run_trim(TrimKnownPlant(e, r).trim, TrimPP(P))
    c = KniqCtrl(P)
    o = run_to(c, TrimKnownPlant(e, r), lambda o: o.done or o.cal_fail)
    assert o.done and (o.duty, o.shift) == (alone["outputs"].duty, alone["outputs"].shift)


def test_duty_beyond_the_range_fails_the_calibration_and_parks_at_the_middles():
    """A high time 90 ps long (beyond the duty DAC's 256 x 0.3 ps): a search is cut short by its
    range, the first calibration searches again once (CalRetries), then parks: band ParkBand,
    every duty code 256 and shift code 64, SEL TrimRestSel, PRESET high; TRIM_STATUS keeps the
    saturation and its rule (1, a search cut short) after the park, until CLEAR bit 3."""
    c = KniqCtrl(P)
    plant = TrimKnownPlant((90.0, 0.0, 0.0, 0.0), (0.0, 0.0, 0.0, 0.0))
    corr_entries, last = 0, None
    for _ in range(6000):
        if c.state == SEQ_CORR and last != SEQ_CORR:
            corr_entries += 1
        last = c.state
        o = c.outputs()
        if o.cal_fail:
            break
        step_on(c, plant, o)
    assert c.outputs().cal_fail and c.state == SEQ_PARK and corr_entries == 1 + P.CalRetries
    c.step(0, Z4)                      # the output register parks the codes one cycle later
    o = c.outputs()
    assert o.cal_fail and not o.done
    assert (o.duty, o.shift, o.sel) == (MID_DU, MID_SH, P.TrimRestSel)
    assert o.band == P.ParkBand and o.icp == P.ParkIcp and o.preset == 1 and o.en == 1
    c.step(0, Z4, addr=P.AddrTrimStatus)
    c.step(0, Z4, addr=P.AddrTrimStatus)
    assert c.rdata == (1 << 2 | 1 << 1)            # sat, rule 1; not settled
    c.step(0, Z4, write=(P.AddrClear, 8))
    c.step(0, Z4, addr=P.AddrTrimStatus)
    c.step(0, Z4, addr=P.AddrTrimStatus)
    assert c.rdata == 0


def test_spacing_beyond_the_range_retries_then_parks():
    """SEL 2 reads 1 and SEL 3 reads 0 on every slice whatever the codes (a line not at half a
    period, which no shift code trims): a spacing search runs to the end of its range; the first
    calibration searches again once (CalRetries), then parks."""
    class Plant(TrimKnownPlant):
        def ckl_cycle(self, band, icp, preset, en, sel, duty, shift):
            early, det = super().ckl_cycle(band, icp, preset, en, sel, duty, shift)
            return early, ((int(sel == 2),) * 4 if sel >= 2 else det)
    c = KniqCtrl(P)
    plant = Plant((1.0, -1.0, 2.0, 0.0), (0.0, 0.0, 0.0, 0.0))
    corr_entries, last = 0, None
    for _ in range(8000):
        if c.state == SEQ_CORR and last != SEQ_CORR:
            corr_entries += 1
        last = c.state
        o = c.outputs()
        if o.cal_fail:
            break
        step_on(c, plant, o)
    assert c.outputs().cal_fail and corr_entries == 1 + P.CalRetries


# Addresses whose read follows the sequence or the inputs, not a write.
MOVING = {P.AddrStatus, P.AddrState, P.AddrBand, P.AddrIcp, P.AddrSel, P.AddrDet,
          P.AddrTrimStatus} | set(range(P.AddrDu, P.AddrDu + 8)) | set(range(P.AddrSh, P.AddrSh + 4))
ADDRS = range(1 << P.RegAddrBits)


def test_register_map_fits_its_port_and_blocks_do_not_overlap():
    named = [v for k, v in P.values.items() if k.startswith("Addr") and k not in
             ("AddrBypDu", "AddrBypSh", "AddrDu", "AddrSh")]
    blocks = [range(P.AddrBypDu, P.AddrBypDu + 8), range(P.AddrBypSh, P.AddrBypSh + 4),
              range(P.AddrDu, P.AddrDu + 8), range(P.AddrSh, P.AddrSh + 4)]
    used = named + [a for b in blocks for a in b]
    assert len(used) == len(set(used)) and max(used) < 1 << P.RegAddrBits


def test_refused_write_sets_err_and_changes_nothing():
    c = KniqCtrl(P)
    regs = [a for a in ADDRS if a not in MOVING]
    before = [c.read(a) for a in regs]
    for write in ((P.AddrBypSh + 1, 0x80), (P.AddrBypDu + 3, 0x02), (P.AddrDu, 0),
                  (P.AddrSh + 2, 1), (P.AddrTrimStatus, 0), (P.AddrDet, 0), (P.AddrClear, 0x10),
                  (15, 0), (28, 0), (44, 0), (63, 0)):
        c.step(0, Z4, write=(P.AddrClear, 1))
        assert not c.read(P.AddrStatus) >> 4 & 1
        c.step(0, Z4, write=write)
        assert c.read(P.AddrStatus) >> 4 & 1, write
        assert [c.read(a) for a in regs] == before, write
    c.step(0, Z4, write=(P.AddrClear, 1))
    c.step(0, Z4, write=(P.AddrBypSh + 1, 0x7F))
    assert c.read(P.AddrBypSh + 1) == 0x7F and not c.read(P.AddrStatus) >> 4 & 1


def test_bypass_codes_reset_at_the_middles_and_duty_commits_at_the_high_byte():
    """BYP_DUk reads 256 and BYP_SHk 64 after reset; a low byte alone moves neither the bypass
    code nor the output; the high byte's write commits {HI, staged LO} at once, each code on its
    own (unequal codes on the four phases, written in an order that is not the phases')."""
    c = KniqCtrl(P)
    assert [c.read(P.AddrBypDu + i) for i in range(8)] == [0, 1] * 4
    assert [c.read(P.AddrBypSh + k) for k in range(4)] == [64] * 4
    c.step(0, Z4, write=(P.AddrCtrl, 6))         # bypass
    want = {2: 0x1A5, 0: 3, 3: 511, 1: 256 + 77}
    for k, code in want.items():
        c.step(0, Z4, write=(P.AddrBypDu + 2 * k, code & 0xFF))
        c.step(0, Z4)
        assert c.outputs().duty[k] == 256, "a low byte alone moved the output"
        assert c.read(P.AddrBypDu + 2 * k) == 0
        c.step(0, Z4, write=(P.AddrBypDu + 2 * k + 1, code >> 8))
        c.step(0, Z4)
        assert c.outputs().duty[k] == code
    assert c.outputs().duty == (3, 256 + 77, 0x1A5, 511)
    for k, code in enumerate((127, 0, 1, 100)):
        c.step(0, Z4, write=(P.AddrBypSh + k, code))
    c.step(0, Z4)
    assert c.outputs().shift == (127, 0, 1, 100)
    assert [c.read(P.AddrDu + i) for i in range(8)] == [3, 0, 77, 1, 0xA5, 1, 255, 1]
    assert [c.read(P.AddrSh + k) for k in range(4)] == [127, 0, 1, 100]


def test_read_data_is_registered_one_cycle_after_its_address():
    """reg_rdata_o (rdata) holds, after an edge, the read mux at that edge's address and DET:
    DET 0b1010 on the edge reads 10 after it, the next edge with DET 0b0101 reads 5; a write's
    own address is the one read at its edge (the value before the write)."""
    c = KniqCtrl(P)
    c.step(0, (0, 1, 0, 1), addr=P.AddrDet)
    assert c.rdata == 0b1010
    c.step(0, (1, 0, 1, 0), addr=P.AddrDet)
    assert c.rdata == 0b0101
    c.step(0, Z4, write=(P.AddrRate, 1))
    assert c.rdata == P.RateReset and c.read(P.AddrRate) == 1
    c.step(0, Z4, addr=P.AddrRate)
    assert c.rdata == 1


def test_table_data_write_is_refused_and_flagged():
    """TBL_DATA is read-only (the table is fixed): a write in range sets err and changes nothing."""
    c = KniqCtrl(P)
    c.step(0, Z4, write=(P.AddrTblIdx, (2 << 4) | 3))
    entry = P.icp_table[2][3]
    new = (entry + 5) % 16                      # a different code that fits the field
    regs = [a for a in ADDRS if a not in MOVING]
    before = [c.read(a) for a in regs]
    assert not c.read(P.AddrStatus) >> 4 & 1
    c.step(0, Z4, write=(P.AddrTblData, new))
    assert c.read(P.AddrStatus) >> 4 & 1
    assert [c.read(a) for a in regs] == before
    assert c.read(P.AddrTblData) == entry


def test_table_data_reads_every_entry_of_the_rtl_table():
    c = KniqCtrl(P)
    got = {}
    for idx in range(64):
        c.step(0, Z4, write=(P.AddrTblIdx, idx))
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


@pytest.mark.parametrize("f_hz,rate", [(4e9, 3), (2e9, 0)])
def test_cold_start_on_the_model_plant_within_the_limit(f_hz, rate):
    """The mirror's cold start around the model's plant at tt (its loop and phases, the
    per-phase stand-in's DACs and slices): done within 3 us, a band that locks, every spacing
    within 1.5 shift LSB of a quarter period and every duty within one duty LSB of 50 % (the
    stand-in's chop offsets cancel)."""
    from kniq.logic import cold_start
    params, plant = model_plant("tt_0.70V_25C", f_hz)
    r = cold_start(plant, rate=rate)
    o = r["outputs"]
    assert r["state"] == "done" and r["cycles"] * 8 / f_hz < 3e-6
    assert params.lock_vctrl_v(o.band, f_hz) is not None
    assert all(abs(e) <= 1.5 * plant.shift_lsb_s for e in plant.spacing_errors_s(o.duty, o.shift))
    assert all(abs(d - 0.5) * (1 / f_hz) <= plant.duty_lsb_s for d in plant.duties(o.duty, o.shift))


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


def search_on_plant(params, f_hz, duty, fbact_live=False):
    """The mirror's band search on the model's plant (the corner's pass ratio: the slower bands
    at VMID pass no clock, FBACT still there) from reset to its end; fbact_live: FBACT forced to
    change every cycle (a search blind to a still line). Returns (band, STATUS.edge)."""
    from kniq.plant import AnalogPlant
    from standins import LiveFbact
    plant = PerPhaseStandin(AnalogPlant(params, f_hz, duty_in=duty, pump_window_bound=True))
    if fbact_live:
        plant = LiveFbact(plant)
    c = KniqCtrl(P)
    for _ in range(400):
        o = c.outputs()
        if c.state >= SEQ_LOCK:
            return o.band, c.read(P.AddrStatus) >> 5 & 1
        step_on(c, plant, o)
    raise AssertionError("the search did not end")


def test_still_bands_known_answer_tt_4ghz_40pct():
    """tt, 4 GHz, 40 % input (narrower half-cycle 100 ps; bands 6 and up at VMID, 192 ps and
    more, pass no clock at the pass ratio 1.7, where EARLY reads 1 and EARLY_N 0). Pass 0 on
    EARLY: bands 1, 3 early, 7 still (late); band 5 (170 ps) live and late against the balance
    150 ps, band 4 (148 ps) early: band 4. Pass 1 on EARLY_N (balance 100 ps): band 1 (90 ps)
    early, 3 late, 2 (106 ps) late: band 1. Mean of 5 and 2 rounded up, less one: band 3, the
    band nearest 125 ps (126 ps). Blind to the still line, pass 0 climbs through 7 and 15
    (EARLY 1 there) beyond the slow end: ceil((17 + 2) / 2) - 1 = band 9, six bands too slow,
    where the loop cannot lock."""
    from kniq.dll import BlockParams
    params = BlockParams.load(ROOT / "tests" / "cases" / "params_tt_0.70V_25C.json")
    assert search_on_plant(params, 4e9, 0.40) == (3, 0)
    assert search_on_plant(params, 4e9, 0.40, fbact_live=True) == (9, 0)
    assert params.lock_vctrl_v(3, 4e9) is not None and params.lock_vctrl_v(9, 4e9) is None


@pytest.mark.parametrize("corner", ["tt_0.70V_25C", "ss_0.665V_100C", "ff_0.735V_0C"])
def test_band_search_on_the_plant_with_still_bands(corner):
    """The mirror's search on the model's plant with its still bands (the corner's pass ratio),
    2 to 4 GHz in 50 MHz steps, 40 to 60 % inputs (205 cases a corner, 615 in all): every band
    found is the mean rounded up of each PFD's balance band (the largest band whose delay at
    VMID is below (1 - d) T, and below d T; -1 or 16 beyond an end), as a line that passed every
    band would give; it lies within one of the band nearest half a period and locks inside the
    pump's window. The same search blind to the still line (FBACT forced live) ends elsewhere in
    some cases, at bands that cannot lock among them."""
    from kniq.dll import BlockParams

    def balance_band(params, x):
        faster = [b for b in range(16) if params.delay_s(b, params.vmid_v) < x]
        return -1 if not faster else (16 if len(faster) == 16 else max(faster))

    params = BlockParams.load(ROOT / "tests" / "cases" / f"params_{corner}.json")
    n = wrong = far = no_lock = blind_moved = blind_no_lock = 0
    for k in range(41):
        f = 2e9 + 50e6 * k
        T = 1 / f
        best = min(range(16), key=lambda b: abs(params.delay_s(b, params.vmid_v) - T / 2))
        for duty in (0.40, 0.45, 0.50, 0.55, 0.60):
            n += 1
            s = balance_band(params, (1 - duty) * T) + 1 + balance_band(params, duty * T) + 1
            band, _ = search_on_plant(params, f, duty)
            wrong += band != min(max((s + 1) // 2 - 1, 0), 15)
            far += abs(band - best) > 1
            no_lock += params.lock_vctrl_v(band, f) is None
            blind, _ = search_on_plant(params, f, duty, fbact_live=True)
            blind_moved += blind != band
            blind_no_lock += params.lock_vctrl_v(blind, f) is None
    print(f"{corner}: {n} cases; with FBACT: {wrong} off the balance bands' mean, {far} beyond one "
          f"band of the nearest, {no_lock} without lock; blind to the still line: {blind_moved} "
          f"elsewhere, {blind_no_lock} without lock")
    assert n == 205
    assert (wrong, far, no_lock) == (0, 0, 0)
    assert blind_moved > 0
