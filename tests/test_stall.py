"""Tests of bench stall's measurement (model/kniq/stall.py) and of its set-up (benches/stall.py):
known-answer waveforms for the toggle count, the gap, the levels and the margin to VM; VM from a
DC curve; the worst of unequal values in both orders; missing and garbled inputs; the band and
VCTRL at 2 GHz, the trim's code sets and the deck's code drivers."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import stall as bench  # noqa: E402
from kniq.measure import MeasureError  # noqa: E402
from kniq import stall  # noqa: E402

VDD = 0.7
T = 250e-12
DT = 0.5e-12
HELD = 0.5 * (1 + np.cos(np.pi / 4))   # a sine's share of its swing held for a quarter period


def square(t, period=T, high=0.5, delay=0.0, lo=0.0, hi=VDD, edge=10e-12):
    """A trapezoid clock: rising at delay + k period, high for `high` of the period."""
    x = ((t - delay) % period) / period
    r = edge / period
    up = np.clip(x / r, 0, 1)
    down = np.clip((x - high) / r, 0, 1)
    return lo + (hi - lo) * (up - down)


def grid(periods=16):
    return np.arange(0.0, periods * T + DT / 2, DT)


# ---- switching_threshold

def vtc(vin):
    # output = input at 3.2 / 11 = 0.290909 V
    return np.clip(0.7 - 10 * (vin - 0.25), 0.0, 0.7)


def test_switching_threshold_known_answer():
    vin = np.linspace(0, VDD, 1401)
    assert stall.switching_threshold(vin, vtc(vin)) == pytest.approx(3.2 / 11, abs=1e-5)


def test_switching_threshold_moves_with_the_curve():
    vin = np.linspace(0, VDD, 1401)
    # shifted by 50 mV: 0.7 - 10 (v - 0.3) = v at 3.7 / 11
    assert stall.switching_threshold(vin, vtc(vin - 0.05) ) == pytest.approx(3.7 / 11, abs=1e-5)


def test_switching_threshold_refuses_a_non_inverting_or_garbled_curve():
    vin = np.linspace(0, VDD, 701)
    with pytest.raises(MeasureError):
        stall.switching_threshold(vin, VDD - vtc(vin))          # a buffer, not an inverter
    with pytest.raises(MeasureError):
        stall.switching_threshold(vin, np.full_like(vin, 0.72))  # never crosses
    bad = vtc(vin)
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        stall.switching_threshold(vin, bad)
    with pytest.raises(MeasureError):
        stall.switching_threshold(vin[::-1], vtc(vin)[::-1])     # the sweep must rise
    with pytest.raises(MeasureError):
        stall.switching_threshold(vin, vtc(vin)[:-1])


# ---- toggles and gaps

def test_count_rising_and_gap_of_a_clean_clock():
    t = grid()
    v = square(t, delay=30e-12)
    t0 = 2 * T
    assert stall.count_rising(t, v, VDD / 2, t0, t0 + 12 * T) == 12
    assert stall.largest_gap(t, v, VDD / 2, t0, t0 + 12 * T) / T == pytest.approx(1.0, abs=0.01)


def test_a_skipped_period_shows_in_count_and_gap():
    t = grid()
    v = square(t, delay=30e-12)
    skip = (t > 6 * T) & (t < 7 * T)
    v = np.where(skip, 0.0, v)
    t0 = 2 * T
    assert stall.count_rising(t, v, VDD / 2, t0, t0 + 12 * T) == 11
    assert stall.largest_gap(t, v, VDD / 2, t0, t0 + 12 * T) / T == pytest.approx(2.0, abs=0.01)


def test_a_stopped_phase_has_no_edges_and_the_whole_window_as_gap():
    t = grid()
    v = np.full_like(t, 0.65)
    assert stall.count_rising(t, v, VDD / 2, 2 * T, 14 * T) == 0
    assert stall.largest_gap(t, v, VDD / 2, 2 * T, 14 * T) == pytest.approx(12 * T)


def test_window_outside_the_samples_fails():
    t = grid(8)
    v = square(t)
    with pytest.raises(MeasureError):
        stall.count_rising(t, v, VDD / 2, 2 * T, 12 * T)
    with pytest.raises(MeasureError):
        stall.largest_gap(t, v, VDD / 2, 5 * T, 4 * T)


# ---- levels and margin

def sine(t, lo, hi, period=T):
    return lo + (hi - lo) * 0.5 * (1 - np.cos(2 * np.pi * t / period))


def test_levels_and_margin_known_answer():
    t = grid()
    bi = sine(t, 0.10, 0.60)
    lv = stall.levels(t, bi, 2 * T, T, 12)
    assert lv.high == pytest.approx(0.60, abs=1e-4)
    assert lv.low == pytest.approx(0.10, abs=1e-4)
    assert lv.weakest_peak == pytest.approx(0.60, abs=1e-4)
    assert lv.weakest_trough == pytest.approx(0.10, abs=1e-4)
    assert lv.drift == pytest.approx(0.0, abs=1e-4)
    # held a quarter period: the sine an eighth of a period either side of its peak and trough
    assert lv.held_high == pytest.approx(0.10 + 0.50 * HELD, abs=2e-4)
    assert lv.held_low == pytest.approx(0.60 - 0.50 * HELD, abs=2e-4)
    # VM 0.35: 0.1768 either side; VM 0.45: 0.0768 under the held high level
    assert stall.vm_margin(lv, 0.35) == pytest.approx(0.10 + 0.50 * HELD - 0.35, abs=2e-4)
    assert stall.vm_margin(lv, 0.45) == pytest.approx(0.10 + 0.50 * HELD - 0.45, abs=2e-4)
    assert stall.vm_margin(lv, 0.20) == pytest.approx(0.20 - (0.60 - 0.50 * HELD), abs=2e-4)


def test_one_weak_period_sets_the_margin_negative():
    t = grid()
    bi = sine(t, 0.10, 0.60)
    weak = (t >= 7 * T) & (t < 8 * T)
    bi = np.where(weak, sine(t, 0.10, 0.28), bi)
    lv = stall.levels(t, bi, 2 * T, T, 12)
    assert lv.high == pytest.approx(0.60, abs=1e-4)          # the window's highest hides it
    assert lv.weakest_peak == pytest.approx(0.28, abs=1e-4)
    assert lv.held_high == pytest.approx(0.10 + 0.18 * HELD, abs=2e-4)
    assert stall.vm_margin(lv, 0.30) == pytest.approx(0.10 + 0.18 * HELD - 0.30, abs=2e-4)


def test_a_node_stuck_above_vm_has_a_negative_margin_of_the_right_size():
    # the review's stall: bi rises to 0.276 V only, never falls below 0.25 V; with VM 0.30 the
    # node never crosses upward: margin = held high level - 0.30
    t = grid()
    bi = sine(t, 0.25, 0.276)
    lv = stall.levels(t, bi, 2 * T, T, 12)
    assert stall.vm_margin(lv, 0.30) == pytest.approx(0.25 + 0.026 * HELD - 0.30, abs=2e-4)


def test_a_dip_past_vm_that_comes_back_has_no_margin():
    # a low half that dips to 0.10 V for 20 ps after the falling edge and then sits at 0.31 V,
    # VM 0.30 V: the weakest trough is far under VM, the held low level is not
    t = grid()
    x = t % T
    bi = np.where(x < T / 2, 0.60, np.where(x < T / 2 + 20e-12, 0.10, 0.31))
    lv = stall.levels(t, bi, 2 * T, T, 12)
    assert lv.weakest_trough == pytest.approx(0.10, abs=1e-3)
    assert lv.held_low == pytest.approx(0.31, abs=1e-3)
    assert stall.vm_margin(lv, 0.30) == pytest.approx(-0.01, abs=1e-3)
    # the same low half held at 0.10 V: margin 0.20
    bi = np.where(x < T / 2, 0.60, 0.10)
    assert stall.vm_margin(stall.levels(t, bi, 2 * T, T, 12), 0.30) == pytest.approx(0.20, abs=1e-3)


def test_levels_refuse_garbled_input():
    t = grid()
    bi = sine(t, 0.1, 0.6)
    with pytest.raises(MeasureError):
        stall.levels(t, bi[:-3], 2 * T, T, 12)
    with pytest.raises(MeasureError):
        stall.levels(t, bi, 2 * T, T, 1)
    with pytest.raises(MeasureError):
        stall.levels(t, bi, 10 * T, T, 12)
    b2 = bi.copy()
    b2[500] = np.inf
    with pytest.raises(MeasureError):
        stall.levels(t, b2, 2 * T, T, 12)
    with pytest.raises(MeasureError):
        stall.levels(t[::-1], bi, 2 * T, T, 12)
    with pytest.raises(MeasureError):
        stall.vm_margin(stall.levels(t, bi, 2 * T, T, 12), float("nan"))


# ---- a phase's verdict

def phase_case(stuck=False, swing=VDD):
    t = grid()
    clock = square(t)
    bi = sine(t, 0.05, 0.65)
    ph = square(t, delay=60e-12, hi=swing)
    if stuck:
        bi = sine(t, 0.42, 0.50)
        ph = np.full_like(t, VDD)
    return t, ph, bi, clock


def test_a_toggling_phase_is_ok():
    t, ph, bi, clock = phase_case()
    v = stall.judge_phase(t, ph, bi, clock, VDD, 0.30, 2 * T, T, 12)
    assert (v.rising, v.input_rising) == (12, 12)
    assert v.toggles and v.full_swing and v.crosses and stall.phase_ok(v)
    assert v.margin == pytest.approx(0.30 - (0.65 - 0.60 * HELD), abs=1e-3)


def test_a_stuck_phase_fails_every_check():
    t, ph, bi, clock = phase_case(stuck=True)
    v = stall.judge_phase(t, ph, bi, clock, VDD, 0.30, 2 * T, T, 12)
    assert v.rising == 0 and not v.toggles
    assert not v.full_swing
    assert v.margin == pytest.approx(0.30 - (0.50 - 0.08 * HELD), abs=1e-3) and not v.crosses
    assert not stall.phase_ok(v)


def test_a_half_swing_phase_fails_the_swing_alone():
    t, ph, bi, clock = phase_case(swing=0.5)
    v = stall.judge_phase(t, ph, bi, clock, VDD, 0.30, 2 * T, T, 12)
    assert v.toggles and v.crosses and not v.full_swing


def test_a_margin_under_a_tenth_of_vdd_fails_although_bi_crosses():
    t, ph, _, clock = phase_case()
    bi = sine(t, 0.05, 0.36)        # held 0.015 V above VM 0.30: crosses, with less than 0.07 V
    v = stall.judge_phase(t, ph, bi, clock, VDD, 0.30, 2 * T, T, 12)
    assert v.margin == pytest.approx(0.05 + 0.31 * HELD - 0.30, abs=1e-3)
    assert v.toggles and not v.crosses


def test_a_phase_at_half_the_input_rate_does_not_toggle():
    t, _, bi, clock = phase_case()
    ph = square(t, period=2 * T, high=0.5, delay=60e-12)
    v = stall.judge_phase(t, ph, bi, clock, VDD, 0.30, 2 * T, T, 12)
    assert v.rising == 6 and v.input_rising == 12 and not v.toggles


# ---- the worst

def test_worst_picks_the_least_in_both_orders():
    assert stall.worst([0.2, -0.05, 0.1], lambda x: x) == (1, -0.05)
    assert stall.worst([0.1, -0.05, 0.2][::-1], lambda x: x) == (1, -0.05)
    assert stall.worst([0.3, 0.1], lambda x: x) == (1, 0.1)
    assert stall.worst([0.1, 0.3], lambda x: x) == (0, 0.1)


def test_worst_refuses_nothing_or_nan():
    with pytest.raises(MeasureError):
        stall.worst([], lambda x: x)
    with pytest.raises(MeasureError):
        stall.worst([0.1, float("nan")], lambda x: x)


# ---- the bench's set-up

def test_searched_band_known_answer():
    # three bands, delays falling 20 ps over 0.1 V; at VMID 0.30 V: 100, 200, 300 ps
    # three bands; at VMID 0.30 V: 100, 200, 300 ps; band 1 crosses 250 ps at 0.2 + 0.2 / 12 V
    curves = [[(0.2, 110e-12), (0.4, 90e-12)], [(0.2, 260e-12), (0.4, 140e-12)],
              [(0.2, 310e-12), (0.4, 290e-12)]]
    band, v = bench.searched_band(curves, 0.30, 250e-12)
    assert band == 1                                # the slowest band still faster than 250 ps
    assert v == pytest.approx(0.2 + 0.2 / 12, abs=1e-9)
    # no band faster than half a period at VMID
    with pytest.raises(bench.StallError):
        bench.searched_band([[(0.2, 300e-12), (0.4, 280e-12)]], 0.30, 250e-12)
    # the band's curve does not reach half a period
    with pytest.raises(bench.StallError):
        bench.searched_band([[(0.2, 210e-12), (0.4, 190e-12)]], 0.30, 250e-12)
    band, v = bench.searched_band([[(0.2, 260e-12), (0.4, 240e-12)], [(0.2, 400e-12), (0.4, 380e-12)]],
                                  0.30, 255e-12)
    assert band == 0 and v == pytest.approx(0.25, abs=1e-9)


def test_band_and_vctrl_at_2ghz_match_bench_models_lock():
    # bench model's 2 GHz lock (datasheet, the model's figures): bands 8, 5, 15 at 0.3049,
    # 0.2935, 0.3312 V
    for corner, band, v in (("tt_0.70V_25C", 8, 0.3049), ("ss_0.665V_100C", 5, 0.2935),
                            ("ff_0.735V_0C", 15, 0.3312)):
        b, x = bench.band_and_vctrl(corner, 2e9)
        assert b == band and x == pytest.approx(v, abs=1e-3)


def test_trim_codes_at_50_percent_are_bench_loops_start():
    import loop
    duty, shift, sat = bench.trim_codes("tt_0.70V_25C", 4e9, 0.5)
    assert not sat
    assert (duty, shift) == loop.nominal_trim_start("tt_0.70V_25C")


def test_trim_codes_at_40_percent_lengthen_the_true_taps():
    # a 40 % input shortens PH0 and PH90: their duty codes rise above the middle, PH180's and
    # PH270's fall below; a 60 % input the other way round
    d40, _, _ = bench.trim_codes("tt_0.70V_25C", 4e9, 0.4)
    d60, _, _ = bench.trim_codes("tt_0.70V_25C", 4e9, 0.6)
    assert min(d40[:2]) > 256 > max(d40[2:])
    assert min(d60[2:]) > 256 > max(d60[:2])


def test_deck_drives_every_bit_from_its_own_kit_inverter(tmp_path):
    text = bench.stall_deck(tmp_path / "p.sp", "h.spice", "n.spice", 2, 0.25, 4e9, 0.5,
                            (0, 511, 256, 300), (0, 127, 64, 5), 2e-12, 5e-9, "test")
    for p in range(4):
        for k in range(9):
            assert len(re.findall(rf"(?m)^xdu{p}_{k} 0 vdd_tb du{p}_{k}_b du{p}_{k} INVx1_ASAP7_75t_R$", text)) == 1
        for k in range(7):
            assert len(re.findall(rf"(?m)^xsh{p}_{k} 0 vdd_tb sh{p}_{k}_b sh{p}_{k} INVx1_ASAP7_75t_R$", text)) == 1

    def level(name):
        # the source gives the complement: {vdd*0} for a 1
        return 1 - int(re.search(rf"(?m)^v{name} {name}_b 0 \{{vdd\*(\d)\}}$", text)[1])
    code = lambda p, w, pre: sum(level(f"{pre}{p}_{k}") << k for k in range(w))  # noqa: E731
    assert [code(p, 9, "du") for p in range(4)] == [0, 511, 256, 300]
    assert [code(p, 7, "sh") for p in range(4)] == [0, 127, 64, 5]
    assert level("den") == 1 and level("dpre") == 0
    assert sum(level(f"db{k}") << k for k in range(4)) == 2


def test_deck_instance_passes_every_port_of_the_copy(tmp_path):
    """The deck instantiates bench charge's copy kniq_ana_charge: kniq_ana's ports and VCTRL."""
    from test_ana_instances import ANA, instances, subckt_ports
    ports = subckt_ports(ANA, "kniq_ana")
    text = bench.stall_deck(tmp_path / "p.sp", "h.spice", "n.spice", 2, 0.25, 4e9, 0.5,
                            (256,) * 4, (64,) * 4, 2e-12, 5e-9, "test")
    found = instances(text, "kniq_ana_charge")
    assert len(found) == 1
    nodes = found[0]
    assert len(nodes) == len(ports) + 1 and nodes[-1] == "vctrl_h"
    for name in ("EARLY", "EARLY_N", "PRESET", "EN", "DU0_0", "DU3_8", "SH0_0", "SH3_6", "VDD", "VSS"):
        assert nodes[ports.index(name)].lower() == {"VDD": "vdd_ip", "VSS": "0"}.get(name, name.lower())
