"""Tests of bench bsearch's measurement code (benches/bsearch.py): the trial schedule, code and
input sources, the readings of a trial deck's waveforms (FBACT's among them), the rounds' choice of
bands, the search testbench's table, the parsing of its output (and the shipped search run on known
tables, in rounds too), and the closed loop's lock measure."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import bsearch  # noqa: E402
from kniq.measure import MeasureError  # noqa: E402

VDD = 0.7
T = 250e-12
STEP = 1e-12


def clock(rises, width, t, edge=10e-12):
    """A clock on grid t rising (linear edges of `edge`, centred) at each time of rises, high for width."""
    knots_t, knots_v = [0.0], [0.0]
    for r in rises:
        knots_t += [r - edge / 2, r + edge / 2, r + width - edge / 2, r + width + edge / 2]
        knots_v += [0.0, VDD, VDD, 0.0]
    return np.interp(t, knots_t, knots_v)


def level(t, times, values):
    """A level that takes values[k] from times[k] on (times[0] = 0), in V from 0 / 1."""
    k = np.searchsorted(np.asarray(times), t, side="right") - 1
    return np.asarray(values, dtype=float)[k] * VDD


# ---- schedule and codes

def test_schedule_known_times():
    s = bsearch.schedule(3, boot=6e-9, settle=3e-9, read=8e-9)
    assert s[0] == pytest.approx((0.0, 6e-9, 14e-9))
    assert s[1] == pytest.approx((14e-9, 17e-9, 25e-9))
    assert s[2] == pytest.approx((25e-9, 28e-9, 36e-9))


def test_schedule_refuses_bad_times():
    with pytest.raises(ValueError):
        bsearch.schedule(0)
    with pytest.raises(ValueError):
        bsearch.schedule(2, boot=1e-9, settle=3e-9)


def test_code_pwl_gives_each_bit_complemented():
    times = [0.0, 10e-9, 20e-9]
    # band 5 (0101), then 6 (0110), then 5: bit 0 is 1, 0, 1, so its complement 0, vdd, 0
    text = bsearch.code_pwl([5, 6, 5], times, 0)
    assert text.startswith("0 0 ")
    assert "1.000000e-08 0 1.002000e-08 {vdd}" in text
    assert "2.000000e-08 {vdd} 2.002000e-08 0" in text
    assert text.endswith("1 0")
    # bit 2 is 1 throughout: its complement stays 0 (no step)
    assert bsearch.code_pwl([5, 6, 5], times, 2) == "0 0 1 0"
    # bit 3 is 0 throughout: the complement at vdd
    assert bsearch.code_pwl([5, 6, 5], times, 3) == "0 {vdd} 1 {vdd}"
    with pytest.raises(ValueError):
        bsearch.code_pwl([5, 6], times, 0)


def test_trial_codes_drive_every_bit_through_an_inverter():
    text = bsearch.trial_codes([1, 2], [2, 3], [0.0, 10e-9])
    for bit in range(4):
        assert f"xdb{bit} 0 vdd_tb b{bit}_b b{bit} INVx1_ASAP7_75t_R" in text
        assert f"xdi{bit} 0 vdd_tb i{bit}_b icp{bit} INVx1_ASAP7_75t_R" in text
    with pytest.raises(ValueError):
        bsearch.trial_codes([1, 16], [2, 2], [0.0, 10e-9])
    with pytest.raises(ValueError):
        bsearch.trial_codes([1, 2], [2], [0.0, 10e-9])


def test_duty_tag():
    assert bsearch.duty_tag(0.40) == "d40"
    assert bsearch.duty_tag(0.6) == "d60"
    with pytest.raises(ValueError):
        bsearch.duty_tag(0.405)


# ---- readings of a trial deck

SCHED = bsearch.schedule(2, boot=3e-9, settle=1e-9, read=8e-9)   # reads 3-11 ns and 12-20 ns


def trial_waves(first_live=True, high=78e-12):
    """Two bands stepped in time (SCHED): band 4 with the line passing the clock (FB, FB_N, T2P,
    PH90, PH270 toggling, EARLY 0 and EARLY_N 1 at every decision, FBACT toggling once a CKL
    cycle, 1.3 ns after each CKL rise), band 9 with REF toggling and FB stuck high, FB_N, T2P, the
    phases and FBACT still (EARLY 1, EARLY_N 0). first_live=False puts the dead band first. REF is
    high for `high`; CKL rises every 2 ns from 0.7 ns."""
    t = np.arange(0.0, 21e-9, STEP)
    ref = np.arange(0.5e-9, 21e-9, T)
    bands = (4, 9) if first_live else (9, 4)
    change = SCHED[1][0]
    live_first = first_live
    in_first = ref < change
    live = in_first if live_first else ~in_first
    w = {"ref": clock(ref, high, t)}
    for name, shift in (("fb", 100e-12), ("fb_n", 30e-12), ("t2p", 60e-12), ("ph90", 70e-12), ("ph270", 190e-12)):
        v = clock(ref[live] + shift, high, t)
        dead_span = (t >= change) if live_first else (t < change)
        stuck = VDD if name == "fb" else 0.0
        w[name] = np.where(dead_span, stuck, v)
    w["ref_n"] = clock(ref + high, T - high, t)
    w["ckl"] = clock(np.arange(0.7e-9, 21e-9, 2e-9), 1e-9, t)
    early_live, early_n_live = (0, 1)
    w["early"] = level(t, [0.0, change], [early_live, 1] if live_first else [1, early_live])
    w["early_n"] = level(t, [0.0, change], [early_n_live, 0] if live_first else [0, early_n_live])
    ckl_rises = np.arange(0.7e-9, 21e-9, 2e-9)
    toggles = ckl_rises + 1.3e-9
    fbact = level(t, np.concatenate([[0.0], toggles]), np.arange(toggles.size + 1) % 2)
    dead_span = (t >= change) if live_first else (t < change)
    w["fbact"] = np.where(dead_span, VDD, fbact)
    w["vctrl"] = np.full_like(t, 0.321)
    w["vmid"] = np.full_like(t, 0.325)
    w["band"] = level(t, [0.0, change], [bands[0], bands[1]]) 
    return t, w, bands


@pytest.mark.parametrize("first_live", [True, False])
def test_measure_trials_known_readings(first_live):
    t, w, bands = trial_waves(first_live)
    readings = bsearch.measure_trials(t, w, VDD, bands, SCHED, period=T, samples=4)
    by = {r.band: r for r in readings}
    assert [r.band for r in readings] == list(bands)
    live, dead = by[4], by[9]
    assert live.ref_rises == 32 and dead.ref_rises == 32
    assert live.fb_rises >= 31 and live.fb_n_rises >= 31 and live.t2p_rises >= 31
    assert live.ph90_rises >= 31 and live.ph270_rises >= 31
    assert dead.fb_rises == 0 and dead.fb_n_rises == 0 and dead.t2p_rises == 0 and dead.ph90_rises == 0
    assert live.passes and not dead.passes
    assert live.ref_high_s == pytest.approx(78e-12, abs=1e-12)
    assert dead.ref_high_s == pytest.approx(78e-12, abs=1e-12)
    assert live.early_ckl == (0, 0, 0, 0) and live.early_n_ckl == (1, 1, 1, 1)
    assert dead.early_ckl == (1, 1, 1, 1) and dead.early_n_ckl == (0, 0, 0, 0)
    assert live.early_share == 0.0 and live.early_n_share == 1.0
    assert dead.early_share == 1.0 and dead.early_n_share == 0.0
    assert len(live.early_ref) >= 30
    assert live.vctrl_v == pytest.approx(0.321) and live.vmid_v == pytest.approx(0.325)
    # FBACT: 4 changes in the 8 ns read, alternating at the CKL samples; still (held high) in band 9
    assert live.fbact_changes == 4 and dead.fbact_changes == 0
    assert live.fbact_ckl in ((0, 1, 0, 1), (1, 0, 1, 0)) and dead.fbact_ckl == (1, 1, 1, 1)
    assert live.live and not dead.live
    assert not live.reads_early(0) and live.reads_early(1)
    assert not dead.reads_early(0) and not dead.reads_early(1)      # EARLY 1, but a still line


@pytest.mark.parametrize("first_live", [True, False])
def test_measure_trials_clock_stops_in_the_dead_band(first_live):
    """REF and CKL stand still in band 9 (REF low, CKL high, EARLY held at 1): no CKL edge there,
    the held levels read at the instants of a CKL period; band 4 keeps its clock."""
    t, w, bands = trial_waves(first_live)
    change = SCHED[1][0]
    dead_span = (t >= change) if first_live else (t < change)
    w["ref"] = np.where(dead_span, 0.0, w["ref"])
    w["ckl"] = np.where(dead_span, VDD, w["ckl"])
    by = {r.band: r for r in bsearch.measure_trials(t, w, VDD, bands, SCHED, period=T, samples=4)}
    assert by[9].ckl_rises == 0 and not by[9].clock_runs
    assert by[9].early_ckl == (1, 1, 1, 1) and by[9].early_n_ckl == (0, 0, 0, 0)
    assert by[9].ref_rises == 0 and by[9].ref_high_s is None and not by[9].passes
    assert by[4].ckl_rises == 4 and by[4].clock_runs
    assert bsearch.stop_mask(by.values()) == 1 << 9


def test_stop_mask():
    rs = [reading(b, (0,) * 4, (0,) * 4, ckl=0 if b in (9, 12) else 4) for b in range(16)]
    assert bsearch.stop_mask(rs) == 0x1200
    rs[3] = reading(3, (0,) * 4, (0,) * 4, ckl=3)
    assert bsearch.stop_mask(rs) == 0x1208
    with pytest.raises(ValueError):
        bsearch.stop_mask([reading(16, (0,) * 4, (0,) * 4)])


def test_measure_trials_high_time_not_halved_or_swapped():
    t, w, bands = trial_waves(True, high=150e-12)
    r = bsearch.measure_trials(t, w, VDD, bands, SCHED, period=T, samples=4)[0]
    assert r.ref_high_s == pytest.approx(150e-12, abs=1e-12)


def test_measure_trials_refuses_bad_input():
    t, w, bands = trial_waves(True)
    with pytest.raises(MeasureError):          # the band code is not the band asked for
        bsearch.measure_trials(t, w, VDD, (4, 10), SCHED, period=T, samples=4)
    short = t < 15e-9
    with pytest.raises(MeasureError):          # the run stops before the last read ends
        bsearch.measure_trials(t[short], {k: v[short] for k, v in w.items()}, VDD, bands, SCHED, period=T,
                               samples=4)
    for column in ("early_n", "fbact"):
        missing = {k: v for k, v in w.items() if k != column}
        with pytest.raises(MeasureError):
            bsearch.measure_trials(t, missing, VDD, bands, SCHED, period=T, samples=4)
    with pytest.raises(MeasureError):          # no sample a band
        bsearch.measure_trials(t, w, VDD, bands, SCHED, period=T, samples=0)
    with pytest.raises(MeasureError):          # one schedule entry a band
        bsearch.measure_trials(t, w, VDD, (4,), SCHED, period=T, samples=4)


def reading(band, early, early_n, ref=32, fb=32, fb_n=32, ckl=4, act=None):
    """A Reading of `band`; FBACT alternating (a live line) unless `act` gives its samples."""
    act = tuple(act) if act is not None else tuple(k % 2 for k in range(len(early)))
    return bsearch.Reading(band=band, ref_rises=ref, fb_rises=fb, fb_n_rises=fb_n, t2p_rises=fb, ph90_rises=fb,
                           ph270_rises=fb, ref_high_s=1e-10, ckl_rises=ckl, fbact_changes=len(early),
                           early_ckl=tuple(early), early_n_ckl=tuple(early_n), fbact_ckl=act, early_ref=(),
                           early_n_ref=(), vctrl_v=0.3, vmid_v=0.3)


def test_live_and_reads_early_known_answers():
    assert reading(0, (1, 1), (0, 0)).live                    # 0 1: two changes of two, read in turn
    assert not reading(0, (1, 1), (0, 0), act=(1, 1)).live    # still
    assert not reading(0, (1,) * 4, (0,) * 4, act=(0, 1, 1, 0)).live   # two changes of four: not more than half
    assert reading(0, (1,) * 4, (0,) * 4, act=(0, 1, 0, 1)).live
    assert not reading(0, (), (), act=()).live
    r = reading(0, (1, 1), (0, 0))
    assert r.reads_early(0) and not r.reads_early(1)           # pass 0 on EARLY, pass 1 on EARLY_N
    assert not reading(0, (1, 0), (0, 0)).reads_early(0)       # half is no majority
    assert not reading(0, (1, 1), (0, 0), act=(0, 0)).reads_early(0)
    with pytest.raises(ValueError):
        r.reads_early(2)


def test_passes_boundaries():
    assert reading(0, (0,) * 4, (0,) * 4, fb=31, fb_n=31).passes
    assert not reading(0, (0,) * 4, (0,) * 4, fb=30).passes
    assert not reading(0, (0,) * 4, (0,) * 4, fb_n=0).passes
    assert not reading(0, (0,) * 4, (0,) * 4, fb=0).passes
    assert not reading(0, (0,) * 4, (0,) * 4, ref=0, fb=0, fb_n=0).passes


# ---- the table

def table_readings(early_top, early_n_top):
    """EARLY 1 in bands 0..early_top, EARLY_N 1 in bands 0..early_n_top, steady over 4 samples."""
    return [reading(b, (int(b <= early_top),) * 4, (int(b <= early_n_top),) * 4) for b in range(16)]


def table_rows(path):
    return [l.split("//")[0].strip() for l in path.read_text().splitlines() if l.split("//")[0].strip()]


def test_write_table_bit_order(tmp_path):
    path = tmp_path / "table.txt"
    rs = table_readings(9, 3)
    rs[5] = reading(5, (1, 0, 1, 1), (0, 0, 1, 0), act=(1, 1, 0, 0))
    assert bsearch.TABLE_COLUMNS == ("early", "early_n", "fbact")
    assert bsearch.write_table(path, reversed(rs), samples=4) == 0xFFFF     # any order in, band order out
    rows = table_rows(path)
    assert len(rows) == 64
    assert rows[0:2] == ["011", "111"]          # band 0: both early, FBACT (bit 2) 0 then 1
    assert rows[4 * 4] == "001"                 # band 4: EARLY (bit 0) 1, EARLY_N (bit 1) 0, FBACT 0
    assert rows[5 * 4: 5 * 4 + 4] == ["101", "100", "011", "001"]
    assert rows[15 * 4: 15 * 4 + 2] == ["000", "100"]


def test_write_table_marks_bands_not_measured(tmp_path):
    rs = [r for r in table_readings(9, 3) if r.band in (1, 3, 7, 15)]
    assert bsearch.write_table(tmp_path / "t", rs, samples=4) == (1 << 1) | (1 << 3) | (1 << 7) | (1 << 15)
    rows = table_rows(tmp_path / "t")
    assert len(rows) == 64
    assert rows[0:4] == ["xxx"] * 4 and rows[4] == "011" and rows[8:12] == ["xxx"] * 4


def test_write_table_refuses_gaps_and_garbage(tmp_path):
    rs = table_readings(9, 3)
    with pytest.raises(ValueError):
        bsearch.write_table(tmp_path / "a", [], samples=4)
    with pytest.raises(ValueError):
        bsearch.write_table(tmp_path / "b", rs + [rs[3]], samples=4)
    with pytest.raises(ValueError):
        bsearch.write_table(tmp_path / "e", rs[:4], samples=4, bands=range(3))
    bad = list(rs)
    bad[2] = reading(2, (1, 1, 1), (1, 1, 1, 1), act=(0, 1, 0, 1))
    with pytest.raises(ValueError):
        bsearch.write_table(tmp_path / "c", bad, samples=4)
    bad[2] = reading(2, (1, 2, 1, 1), (1, 1, 1, 1))
    with pytest.raises(ValueError):
        bsearch.write_table(tmp_path / "d", bad, samples=4)
    bad[2] = reading(2, (1, 1, 1, 1), (1, 1, 1, 1), act=(0, 1, 0))
    with pytest.raises(ValueError):
        bsearch.write_table(tmp_path / "f", bad, samples=4)


# ---- the testbench's output

GOOD = """bsearch_tb: band = 6
bsearch_tb: fail = 0
bsearch_tb: trials = 3
bsearch_tb: visited = 1 3 7
bsearch_tb: done
"""


STALLED = """bsearch_tb: stalled = 7
bsearch_tb: trials = 3
bsearch_tb: visited = 1 3 7
bsearch_tb: done
"""


NEED = """bsearch_tb: need = 11
bsearch_tb: trials = 5
bsearch_tb: visited = 1 3 7 15 11
bsearch_tb: done
"""


def test_parse_search_reads_the_result():
    r = bsearch.parse_search(GOOD)
    assert (r.band, r.fail, r.stalled, r.need, r.trials, r.visited) == (6, 0, None, None, 3, (1, 3, 7))
    r = bsearch.parse_search(STALLED)
    assert (r.band, r.fail, r.stalled, r.need, r.trials, r.visited) == (None, None, 7, None, 3, (1, 3, 7))
    r = bsearch.parse_search(NEED)
    assert (r.band, r.fail, r.stalled, r.need, r.trials, r.visited) == (None, None, None, 11, 5, (1, 3, 7, 15, 11))


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("bsearch_tb: done\n", ""),
    GOOD.replace("bsearch_tb: band = 6\n", ""),
    GOOD + "bsearch_tb: band = 7\n",
    GOOD.replace("band = 6", "band = six"),
    GOOD.replace("band = 6", "band = 16"),
    GOOD.replace("fail = 0", "fail = 2"),
    GOOD.replace("trials = 3", "trials = 4"),
    "bsearch_tb: error: no done_o within 1000 cycles\n" + GOOD,
    GOOD + "bsearch_tb: stalled = 7\n",
    STALLED.replace("stalled = 7", "stalled = 3"),
    STALLED.replace("bsearch_tb: stalled = 7\n", ""),
    NEED.replace("need = 11", "need = 15"),            # not the band on show
    NEED.replace("need = 11", "need = 1l"),
    NEED.replace("need = 11", "need = 16"),
    NEED + "bsearch_tb: need = 11\n",
    NEED.replace("bsearch_tb: done\n", ""),
    NEED.replace("bsearch_tb: need = 11\n", "bsearch_tb: need = 11\nbsearch_tb: band = 6\nbsearch_tb: fail = 0\n"),
    NEED.replace("bsearch_tb: need = 11\n", "bsearch_tb: need = 11\nbsearch_tb: stalled = 11\n"),
])
def test_parse_search_refuses_garbled_output(text):
    with pytest.raises(ValueError):
        bsearch.parse_search(text)


def icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is needed for the search testbench and is not installed")


def test_shipped_search_on_known_tables(tmp_path):
    """EARLY 1 up to band 9, EARLY_N 1 up to band 3: pass 0 brackets 1, 3, 7, 15 and refines to 9,
    pass 1 ends at 3, the mean ceil((10 + 4) / 2) - 1 = 6. With the two columns swapped the mean
    is the same and the passes' paths trade places: a swapped column shows in the visited list."""
    icarus()
    bsearch.write_table(tmp_path / "t.txt", table_readings(9, 3), samples=4)
    r, _ = bsearch.run_search(tmp_path, tmp_path / "t.txt", samples=4)
    assert (r.band, r.fail, r.need) == (6, 0, None)
    assert r.visited == (1, 3, 7, 15, 11, 9, 10, 9, 1, 3, 7, 5, 4, 3)
    bsearch.write_table(tmp_path / "s.txt", table_readings(3, 9), samples=4)
    r, _ = bsearch.run_search(tmp_path, tmp_path / "s.txt", samples=4)
    assert (r.band, r.fail) == (6, 0)
    assert r.visited == (1, 3, 7, 5, 4, 3, 1, 3, 7, 15, 11, 9, 10, 9)


def test_shipped_search_dead_slow_bands_climb_to_the_end(tmp_path):
    """EARLY 1 in every band from 7 up (FB stuck high there) and in 0..4, FBACT toggling in every
    band: the bracket climbs to 15 and pass 0 ends beyond the slow end (s0 = 17); EARLY_N 1 in
    0..2 (s1 = 3): band 9. With FBACT still from band 5 up, as where the line passes no clock,
    those bands read late in both passes: pass 0 ends at band 4 (s0 = 5), the mean band 3."""
    icarus()
    rs = [reading(b, (int(b <= 4 or b >= 7),) * 4, (int(b <= 2),) * 4) for b in range(16)]
    bsearch.write_table(tmp_path / "t.txt", rs, samples=4)
    r, _ = bsearch.run_search(tmp_path, tmp_path / "t.txt", samples=4)
    assert (r.band, r.fail) == (9, 0)
    assert r.visited[:4] == (1, 3, 7, 15)
    rs = [reading(b, (int(b <= 4 or b >= 7),) * 4, (int(b <= 2),) * 4, act=None if b <= 4 else (1,) * 4)
          for b in range(16)]
    bsearch.write_table(tmp_path / "u.txt", rs, samples=4)
    r, _ = bsearch.run_search(tmp_path, tmp_path / "u.txt", samples=4)
    assert (r.band, r.fail) == (3, 0)
    assert r.visited == (1, 3, 7, 5, 4, 4, 1, 3, 2, 2)


def test_shipped_search_stalls_where_the_clock_stops(tmp_path):
    """The same readings with CKL stopped in bands 9..15: the bracket's trial at band 15 stops the
    clock, the search stalls there; with band 15's clock running and band 9's stopped it stalls at 9
    (the refine's first trial, 11, is late)."""
    icarus()
    rs = [reading(b, (int(b <= 4 or b >= 7),) * 4, (int(b <= 2),) * 4) for b in range(16)]
    bsearch.write_table(tmp_path / "t.txt", rs, samples=4)
    r, _ = bsearch.run_search(tmp_path, tmp_path / "t.txt", samples=4, mask=0xFE00)
    assert (r.band, r.fail, r.stalled) == (None, None, 15)
    assert r.visited == (1, 3, 7, 15)
    rs = [reading(b, (int(b <= 9),) * 4, (int(b <= 3),) * 4) for b in range(16)]
    bsearch.write_table(tmp_path / "u.txt", rs, samples=4)
    r, _ = bsearch.run_search(tmp_path, tmp_path / "u.txt", samples=4, mask=1 << 9)
    assert r.stalled == 9 and r.visited == (1, 3, 7, 15, 11, 9)
    r, _ = bsearch.run_search(tmp_path, tmp_path / "u.txt", samples=4, mask=1 << 12)    # never visited
    assert (r.band, r.stalled) == (6, None)


def test_shipped_search_needs_a_band_not_measured(tmp_path):
    """Only the bracket bands read (EARLY 1 up to band 9, EARLY_N up to 3): pass 0's refine
    begins at band 11, which the table lacks: the testbench stops there with a need. With band
    11 read too it goes on to band 9; with every band the search ends at band 6. The need comes
    before a stall in the same band."""
    icarus()
    rs = table_readings(9, 3)
    for bands, need in (((1, 3, 7, 15), 11), ((1, 3, 7, 11, 15), 9)):
        measured = bsearch.write_table(tmp_path / "t.txt", [rs[b] for b in bands], samples=4)
        r, _ = bsearch.run_search(tmp_path, tmp_path / "t.txt", samples=4, measured=measured)
        assert (r.band, r.fail, r.stalled, r.need) == (None, None, None, need)
        assert r.visited[-1] == need and r.visited[:4] == (1, 3, 7, 15)
        r, _ = bsearch.run_search(tmp_path, tmp_path / "t.txt", samples=4, measured=measured, mask=1 << need)
        assert r.need == need and r.stalled is None
    measured = bsearch.write_table(tmp_path / "t.txt", rs, samples=4)
    r, _ = bsearch.run_search(tmp_path, tmp_path / "t.txt", samples=4, measured=measured)
    assert (r.band, r.need) == (6, None)


def test_shipped_search_refuses_a_garbled_table(tmp_path):
    icarus()
    bsearch.write_table(tmp_path / "t.txt", table_readings(9, 3), samples=4)
    lines = (tmp_path / "t.txt").read_text().splitlines()
    lines[10] = "1x1 // garbled"
    (tmp_path / "t.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(bsearch.BenchError):
        bsearch.run_search(tmp_path, tmp_path / "t.txt", samples=4)
    with pytest.raises(bsearch.BenchError):
        bsearch.run_search(tmp_path, tmp_path / "missing.txt", samples=4)
    # a table that holds a reading of a band that the Measured mask leaves out, and one that
    # lacks a band the mask holds
    bsearch.write_table(tmp_path / "m.txt", table_readings(9, 3), samples=4)
    with pytest.raises(bsearch.BenchError):
        bsearch.run_search(tmp_path, tmp_path / "m.txt", samples=4, measured=0x7FFF)
    measured = bsearch.write_table(tmp_path / "n.txt", table_readings(9, 3)[:15], samples=4)
    with pytest.raises(bsearch.BenchError):
        bsearch.run_search(tmp_path, tmp_path / "n.txt", samples=4, measured=measured | 1 << 15)
    with pytest.raises(bsearch.BenchError):
        bsearch.run_search(tmp_path, tmp_path / "n.txt", samples=4, measured=1 << 16)


# ---- the lock

def lock_waves(delays, high=100e-12, t_end=None, fb_dead=False):
    """REF (t0p) rises at 0.5 ns + n T, high for `high`; REF_N rises when REF falls; FB (t4n
    rising) at REF's fall + D_n, FB_N (t4p rising) at REF's rise + D_n, D_n from `delays` (one a
    cycle, the last value held). So the rising PFD's error is high + D - T, the falling PFD's
    D - high, their mean D - T/2."""
    n = len(delays)
    # the window's last REF edge is the last that lies a period before the end: cycle n - 1
    t_end = t_end or 0.5e-9 + n * T + 10e-12
    t = np.arange(0.0, t_end, STEP)
    ref = 0.5e-9 + np.arange(n + 2) * T
    d = np.array(list(delays) + [delays[-1]] * 2)
    w = {"ref": clock(ref, high, t), "ref_n": clock(ref + high, T - high, t),
         "fb": np.full_like(t, VDD) if fb_dead else clock(ref + high + d, T - high, t),
         "fb_n": clock(ref + d, high, t), "vctrl": np.linspace(0.30, 0.35, t.size)}
    return t, w


def test_measure_lock_known_errors():
    # D = T/2 + 3 ps throughout: line delay error 3 ps, rising -22 ps, falling +28 ps at 40 %
    t, w = lock_waves([T / 2 + 3e-12] * 40)
    lock = bsearch.measure_lock(t, w, VDD, T, t_release=0.4e-9, count=20)
    assert lock.lock_error_s == pytest.approx(3e-12, abs=0.05e-12)
    assert lock.wander_s == pytest.approx(0.0, abs=0.05e-12)
    assert lock.rising_s == pytest.approx(-22e-12, abs=0.05e-12)
    assert lock.falling_s == pytest.approx(28e-12, abs=0.05e-12)
    assert lock.fb_rises == 20
    assert lock.vctrl_end_v == pytest.approx(0.35)


@pytest.mark.parametrize("order", [1, -1])
def test_measure_lock_worst_in_both_orders(order):
    # the line's delay error -5 ps, then +2 ps over the window's last 10 cycles (or the reverse):
    # largest |.| 5, wander 7 (the rising PFD pairs REF with the FB of the cycle before, so the
    # cycle of the change reads the mean of the two)
    a, b = (-5e-12, 2e-12)[::order]
    t, w = lock_waves([T / 2 + a] * 30 + [T / 2 + b] * 10)
    lock = bsearch.measure_lock(t, w, VDD, T, t_release=0.4e-9, count=20)
    assert lock.lock_error_s == pytest.approx(5e-12, abs=0.05e-12)
    assert lock.wander_s == pytest.approx(7e-12, abs=0.05e-12)


def test_measure_lock_dead_line_is_no_lock():
    t, w = lock_waves([T / 2] * 40, fb_dead=True)
    lock = bsearch.measure_lock(t, w, VDD, T, t_release=0.4e-9, count=20)
    assert lock.lock_error_s is None and lock.wander_s is None
    assert lock.fb_rises == 0
    assert "FB" in lock.why


def test_measure_lock_refuses_short_or_missing_input():
    t, w = lock_waves([T / 2] * 40)
    with pytest.raises(MeasureError):
        bsearch.measure_lock(t, w, VDD, T, t_release=0.4e-9 + 30 * T, count=20)
    with pytest.raises(MeasureError):
        bsearch.measure_lock(t, {k: v for k, v in w.items() if k != "fb_n"}, VDD, T, t_release=0.4e-9)


@pytest.mark.parametrize("locks", [{0.4: (13.9, 0.5), 0.6: (2.0, 1.5)}, {0.4: (2.0, 1.5), 0.6: (13.9, 0.5)}])
def test_worst_lock_both_orders(locks):
    assert bsearch.worst_lock(locks) == (13.9, 1.5)
    with pytest.raises(ValueError):
        bsearch.worst_lock({})


def test_log_cpu(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 12.5\nfoo\nTotal analysis time (seconds) = 812.25\n")
    assert bsearch.log_cpu(log) == pytest.approx(812.25)
    (tmp_path / "none.log").write_text("no statistics\n")
    with pytest.raises(MeasureError):
        bsearch.log_cpu(tmp_path / "none.log")
    with pytest.raises(MeasureError):
        bsearch.log_cpu(tmp_path / "missing.log")


def test_never_released():
    t = np.arange(0.0, 20e-9, STEP)
    ref_runs = clock(np.arange(1e-9, 20e-9, T), T / 2, t)
    ref_still = np.zeros_like(t)
    t_l = np.arange(0.0, 20e-9, 100e-12)
    high = np.full_like(t_l, VDD)
    falls = np.where(t_l < 7.5e-9, VDD, 0.0)
    # PRESET high throughout and REF still: never released for want of a clock
    assert bsearch.never_released(t, ref_still, t_l, high, VDD, 0.5e-9)
    # PRESET falls: released, whatever REF did
    assert not bsearch.never_released(t, ref_runs, t_l, falls, VDD, 0.5e-9)
    assert not bsearch.never_released(t, ref_still, t_l, falls, VDD, 0.5e-9)
    # PRESET high although REF runs: the logic did not act, which is a failure
    with pytest.raises(MeasureError):
        bsearch.never_released(t, ref_runs, t_l, high, VDD, 0.5e-9)
    with pytest.raises(MeasureError):
        bsearch.never_released(t, ref_still, t_l, high, VDD, 30e-9)


# ---- the input's PWL sources

def test_input_points_known_edges():
    pts = bsearch.input_points(0.4, 0.5e-9, 1.0e-9, period=T, edge=25e-12)
    # rising ramps from 0.5, 0.75 and 1.0 ns; high until 0.4 T = 100 ps after each ramp's start
    assert pts[0] == (0.0, 0)
    assert pts[1:5] == [(0.5e-9, 0), (0.525e-9, 1), (0.6e-9, 1), (0.625e-9, 0)]
    assert len(pts) == 1 + 3 * 4
    rises = [p[0] for p in pts[1::4]]
    assert rises == pytest.approx([0.5e-9, 0.75e-9, 1.0e-9])
    # the 50 % points of a high pulse lie duty x period apart (not half a period, not 1 - duty)
    assert (pts[3][0] + 12.5e-12) - (pts[1][0] + 12.5e-12) == pytest.approx(100e-12)
    with pytest.raises(ValueError):
        bsearch.input_points(0.05, 0.5e-9, 1e-9, period=T, edge=25e-12)
    with pytest.raises(ValueError):
        bsearch.input_points(0.4, 2e-9, 1e-9, period=T)


def test_input_pwl_replaces_the_pulse_sources():
    text = bsearch.DECK.read_text()
    out = bsearch.input_pwl(text, 0.6, 2e-9)
    assert "pulse(" not in out
    p_line = next(l for l in out.splitlines() if l.startswith("vckp "))
    n_line = next(l for l in out.splitlines() if l.startswith("vckn "))
    assert p_line.startswith("vckp ckp_s 0 pwl(0.000000000e+00 0 5.000000000e-10 0 5.250000000e-10 {vdd}")
    assert n_line.startswith("vckn ckn_s 0 pwl(0.000000000e+00 {vdd} 5.000000000e-10 {vdd} 5.250000000e-10 0")
    assert "6.500000000e-10 {vdd} 6.750000000e-10 0" in p_line      # 60 %: falls 150 ps after the ramp
    assert out.index("vckp ") < out.index("rckp ")
    with pytest.raises(bsearch.BenchError):
        bsearch.input_pwl(text.replace("vckn ", "* vckn ", 1), 0.6, 2e-9)
    with pytest.raises(bsearch.BenchError):
        bsearch.input_pwl(out, 0.6, 2e-9)                            # no pulse sources left


def test_trial_deck_carries_fbact():
    text = bsearch.trial_deck("h.sp", "n.sp", 0.4, (1, 3), (2, 2), 3e-12)
    dut = next(l for l in text.splitlines() if l.startswith("xdut "))
    assert dut.split()[7:11] == ["ckl", "early", "early_n", "fbact"]
    assert "xlfbact 0 vdd_tb fbact fbact_load BUFx2_ASAP7_75t_R" in text
    wr = text[text.index("wrdata"):]
    assert "v(early_n) v(fbact) v(xdut.vctrl)" in wr
    assert "pulse(" not in text and "pulse(" in bsearch.trial_deck("h.sp", "n.sp", 0.4, (1, 3), (2, 2), 3e-12,
                                                                   pulse=True)
    assert bsearch.COLUMNS.index("fbact") == bsearch.COLUMNS.index("early_n") + 1


# ---- the rounds

def by_band(early_top, early_n_top, still_from=16, bands=range(16)):
    """{band: Reading} of table_readings with FBACT still from band `still_from` up."""
    out = {}
    for b in bands:
        act = (1,) * 4 if b >= still_from else None
        out[b] = reading(b, (int(b <= early_top or b >= still_from),) * 4, (int(b <= early_n_top),) * 4, act=act)
    return out


def test_bracket_index_and_reachable_known_answers():
    rs = by_band(9, 3)
    assert bsearch.bracket_index(rs, 0) == 3 and bsearch.bracket_index(rs, 1) == 2
    assert bsearch.reachable(3) == tuple(range(8, 15))
    assert bsearch.reachable(2) == (4, 5, 6)
    assert bsearch.reachable(1) == (2,)
    assert bsearch.reachable(0) == (0,)
    assert bsearch.reachable(4) == ()
    with pytest.raises(ValueError):
        bsearch.reachable(5)
    # EARLY 1 in every band but the line still from band 6: 7 reads late in pass 0 (k = 2)
    assert bsearch.bracket_index(by_band(15, 0, still_from=6), 0) == 2
    assert bsearch.bracket_index(by_band(15, 0, still_from=6), 1) == 0        # band 1 late: band 0 next
    assert bsearch.bracket_index(by_band(15, 15), 0) == 4                      # beyond the slow end
    assert bsearch.bracket_index({1: rs[1], 3: rs[3]}, 0) is None              # band 7 not read


def test_speculate_known_readings():
    full = by_band(9, 3)
    bracket = {b: full[b] for b in bsearch.BRACKET}
    assert bsearch.speculate({}) == bsearch.BRACKET
    assert bsearch.speculate({1: full[1]}) == (3, 7, 15)
    assert bsearch.speculate(bracket) == (4, 5, 6, 8, 9, 10, 11, 12, 13, 14)
    # the two passes in the same bracket: one set of bands; a band already read is not asked again
    both = by_band(5, 4)
    assert bsearch.speculate({b: both[b] for b in bsearch.BRACKET}) == (4, 5, 6)
    assert bsearch.speculate({b: both[b] for b in bsearch.BRACKET + (5,)}) == (4, 6)
    # tt's shape before the line-activity test: pass 0 stops at 7 (still), pass 1 at 3
    tt = by_band(15, 1, still_from=6)
    assert bsearch.speculate({b: tt[b] for b in bsearch.BRACKET}) == (2, 4, 5, 6)
    # band 1 late in both passes: band 0 alone; every bracket band early in both: nothing
    assert bsearch.speculate({b: by_band(-1, -1)[b] for b in bsearch.BRACKET}) == (0,)
    assert bsearch.speculate({b: by_band(15, 15)[b] for b in bsearch.BRACKET}) == ()


def test_split_decks():
    assert bsearch.split_decks((4, 5, 6, 8, 9, 10, 11, 12, 13, 14)) == ((4, 5, 6), (8, 9, 10, 11), (12, 13, 14))
    assert bsearch.split_decks((1, 3, 7, 15)) == ((1, 3, 7, 15),)
    assert bsearch.split_decks((2, 4, 5, 6, 8)) == ((2, 4), (5, 6, 8))
    assert bsearch.split_decks(()) == ()
    assert all(len(d) <= bsearch.DECK_BANDS for d in bsearch.split_decks(range(16)))
    with pytest.raises(ValueError):
        bsearch.split_decks((1,), size=0)


class FakeBench(bsearch.Bench):
    """Bench.search on known readings: measure_round takes them from `known` in place of trial
    decks, and records each round's bands."""

    def __init__(self, folder, known, samples=4):
        self.folder = folder
        self.pool = None
        self.samples = samples
        self.cpu_s = 0.0
        self._lock = __import__("threading").Lock()
        self.known = known
        self.asked = []

    def measure_round(self, duty, bands, round_, by_band_, priority=0):
        assert round_ == len(self.asked) + 1
        assert not set(bands) & set(by_band_)
        self.asked.append(tuple(bands))
        for b in bands:
            by_band_[b] = self.known[b]


def test_search_in_rounds_known_readings(tmp_path):
    """EARLY 1 up to band 9, EARLY_N up to 3: round 1 the bracket, round 2 the bands either pass's
    refine and confirm can reach, then the search ends at band 6 with nothing more to read."""
    icarus()
    bench = FakeBench(tmp_path, by_band(9, 3))
    readings, mask, result, clocked, rounds = bench.search(0.4)
    assert bench.asked == [(1, 3, 7, 15), (4, 5, 6, 8, 9, 10, 11, 12, 13, 14)]
    assert rounds == tuple(bench.asked)
    assert (result.band, result.fail, result.need, mask) == (6, 0, None, 0)
    assert clocked is result
    assert [r.band for r in readings] == sorted(set(range(16)) - {0, 2})


def test_search_measures_what_the_speculation_missed(tmp_path, monkeypatch):
    """A speculation that asks for nothing: the search's needs set the rounds, one band each
    (pass 0's refine 11, 9, 10, then pass 1's 5, 4), and the result is the same band 6."""
    icarus()
    monkeypatch.setattr(bsearch, "speculate", lambda readings: ())
    bench = FakeBench(tmp_path, by_band(9, 3))
    readings, mask, result, clocked, rounds = bench.search(0.4)
    assert bench.asked == [(1, 3, 7, 15), (11,), (9,), (10,), (5,), (4,)]
    assert (result.band, result.fail) == (6, 0)
    assert len(rounds) == 6 == bsearch.MAX_ROUNDS


def test_search_fails_plainly_beyond_its_rounds(tmp_path, monkeypatch):
    icarus()
    monkeypatch.setattr(bsearch, "speculate", lambda readings: ())
    monkeypatch.setattr(bsearch, "MAX_ROUNDS", 3)
    bench = FakeBench(tmp_path, by_band(9, 3))
    with pytest.raises(bsearch.BenchError, match="after 3 rounds"):
        bench.search(0.4)
    assert bench.asked == [(1, 3, 7, 15), (11,), (9,)]


def test_measure_lock_drift_sign():
    """The error -5 ps over the window's first part and +2 ps over its last 10 cycles: the drift
    (last quarter less first quarter) is +7 ps, and -7 ps the other way round."""
    for order in (1, -1):
        a, b = (-5e-12, 2e-12)[::order]
        t, w = lock_waves([T / 2 + a] * 30 + [T / 2 + b] * 10)
        lock = bsearch.measure_lock(t, w, VDD, T, t_release=0.4e-9, count=20)
        assert lock.drift_s == pytest.approx(order * 7e-12, abs=0.05e-12)
    t, w = lock_waves([T / 2 + 3e-12] * 40)
    assert bsearch.measure_lock(t, w, VDD, T, t_release=0.4e-9, count=20).drift_s == pytest.approx(0, abs=0.05e-12)


def test_loop_settings_cover_every_process():
    assert set(bsearch.LOOP_TMAX_S) == set(bsearch.WINDOW_V) == set(bsearch.TMAX_S)
    assert all(0 < v <= 2e-12 for v in bsearch.LOOP_TMAX_S.values())
    assert bsearch.LOOP_STEP_S < bsearch.LOOP_STOP_S


def test_bench_pool_takes_kniq_jobs_or_six_and_refuses_a_typo():
    from kniq.pool import PoolError, machine_has_room
    pool = bsearch.bench_pool({})
    assert pool.jobs == bsearch.DEFAULT_JOBS == 6
    pool.close()
    pool = bsearch.bench_pool({"KNIQ_JOBS": "2"})
    assert pool.jobs == 2
    pool.close()
    with pytest.raises(PoolError):
        bsearch.bench_pool({"KNIQ_JOBS": "three"})
    assert machine_has_room is not None
