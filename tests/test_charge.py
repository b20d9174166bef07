"""Tests of bench charge's measurement (benches/charge.py): the mean current over a window, the
zeros of the charge curve and their stability, one run's point from a synthetic wrdata file with
known errors and current, and the bench's copy of kniq_ana."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import charge  # noqa: E402
from kniq.measure import MeasureError  # noqa: E402

VDD = 0.7
T = 250e-12
T_REL, T_STOP = 1.0e-9, 12.5e-9


# ---- mean_current

def test_mean_current_of_a_pulse_train():
    # 10 uA for 25 ps of every 250 ps period: a mean of 1 uA over whole periods
    t = np.arange(0.0, 5e-9 + 0.5e-13, 1e-13)
    i = np.where((t % T) < 25e-12, 10e-6, 0.0)
    assert charge.mean_current(t, i, 1e-9, 1e-9 + 8 * T) == pytest.approx(1e-6, rel=2e-3)


def test_mean_current_keeps_the_sign_and_the_window():
    t = np.linspace(0.0, 2e-9, 2001)
    i = np.where(t < 1e-9, 2e-6, -3e-6)
    assert charge.mean_current(t, i, 0.0, 0.9e-9) == pytest.approx(2e-6, rel=1e-9)
    assert charge.mean_current(t, i, 1.1e-9, 2e-9) == pytest.approx(-3e-6, rel=1e-9)
    # half and half: (2 - 3) / 2
    # (the step between two samples 1 ps apart is a ramp: 2.5 nA of the mean)
    assert charge.mean_current(t, i, 0.5e-9, 1.5e-9) == pytest.approx(-0.5e-6, rel=1e-2)


def test_mean_current_interpolates_the_window_ends():
    t = np.array([0.0, 1.0, 2.0])
    i = np.array([0.0, 2.0, 0.0])
    # from 0.5 to 1.5: a trapezoid of 1, 2, 1: mean 1.5
    assert charge.mean_current(t, i, 0.5, 1.5) == pytest.approx(1.5)


@pytest.mark.parametrize("t, i, t_from, t_to", [
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0.5, 2.5),        # the window runs past the samples
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.5, 1.5),        # an empty window
    ([0.0, 1.0, 2.0], [1.0, np.nan, 1.0], 0.0, 2.0),     # not finite
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 0.0, 1.0),        # time runs backwards
    ([0.0, 1.0], [1.0], 0.0, 1.0),                       # unequal lengths
])
def test_mean_current_refuses_a_garbled_input(t, i, t_from, t_to):
    with pytest.raises(MeasureError):
        charge.mean_current(t, i, t_from, t_to)


# ---- curve_zeros

def test_one_stable_zero():
    v = np.linspace(0.248, 0.256, 9)
    i = -200e-6 * (v - 0.2523)           # falls as VCTRL rises: a resting state at 0.2523 V
    zeros = charge.curve_zeros(v, i)
    assert len(zeros) == 1
    assert zeros[0][0] == pytest.approx(0.2523, abs=1e-9)
    assert zeros[0][2] is True


def test_three_zeros_two_stable_one_runaway_in_either_order():
    v = np.linspace(0.248, 0.256, 17)
    # zeros at 0.2495 (stable), 0.2522 (runaway), 0.2550 (stable)
    i = -1e3 * (v - 0.2495) * (v - 0.2522) * (v - 0.2550)
    for order in (slice(None), slice(None, None, -1)):
        zeros = charge.curve_zeros(v[order], i[order])
        assert [z[2] for z in zeros] == [True, False, True]
        assert [z[0] for z in zeros] == pytest.approx([0.2495, 0.2522, 0.2550], abs=5e-5)


def test_rising_current_is_an_unstable_zero():
    v = [0.25, 0.251, 0.252]
    zeros = charge.curve_zeros(v, [-1e-7, 1e-7, 3e-7])
    assert len(zeros) == 1 and zeros[0][2] is False
    assert zeros[0][0] == pytest.approx(0.2505)


def test_no_zero():
    assert charge.curve_zeros([0.25, 0.251, 0.252], [1e-7, 2e-7, 0.5e-7]) == []


def test_a_level_of_exactly_zero_counts_once():
    zeros = charge.curve_zeros([0.25, 0.251, 0.252], [1e-7, 0.0, -1e-7])
    assert len(zeros) == 1
    assert zeros[0][0] == pytest.approx(0.251) and zeros[0][2] is True


@pytest.mark.parametrize("v, i", [
    ([0.25], [1e-7]),                              # one level
    ([0.25, 0.251], [1e-7]),                       # unequal lengths
    ([0.25, 0.251], [1e-7, np.inf]),               # not finite
    ([0.25, 0.25], [1e-7, -1e-7]),                 # two points at one level
])
def test_curve_zeros_refuses_a_garbled_input(v, i):
    with pytest.raises(MeasureError):
        charge.curve_zeros(v, i)


def test_interp_at_unsorted_levels():
    assert charge.interp_at(0.2515, [0.252, 0.251], [-2e-12, -1e-12]) == pytest.approx(-1.5e-12)


# ---- measure_point on a synthetic run

def clock(rises, width, t):
    knots_t, knots_v = [0.0], [0.0]
    for r in rises:
        knots_t += [r - 5e-12, r + 5e-12, r + width - 5e-12, r + width + 5e-12]
        knots_v += [0.0, VDD, VDD, 0.0]
    return np.interp(t, knots_t, knots_v)


def write_wave(path, err, err_n, current, stop=T_STOP, current2=None, t_switch=None, err2=None):
    """REF rises at 0.1 ns + n T, FB at REF + err, REF_N half a period after REF, FB_N at REF_N +
    err_n; the held source's current: `current` A in a 25 ps pulse of ten times it each cycle;
    from t_switch on `current2` and `err2` in place of current and err."""
    t = np.arange(0.0, stop + 0.5e-12, 1e-12)
    ref = 0.1e-9 + np.arange(0, int(stop / T) + 2) * T
    amp = np.full_like(t, 10 * current)
    fb = ref + err
    if t_switch is not None:
        amp[t >= t_switch] = 10 * current2
        fb = np.where(ref >= t_switch, ref + err2, fb)
    cols = [clock(ref, T / 2, t), clock(fb, T / 2, t), clock(ref + T / 2, T / 2, t),
            clock(ref + T / 2 + err_n, T / 2, t),
            np.where(((t - 0.1e-9) % T) < 25e-12, amp, 0.0)]
    cols += [np.full_like(t, 0.3)] * (len(charge.COLUMNS) - len(cols))
    data = np.column_stack([c for col in cols for c in (t, col)])
    np.savetxt(path, data, fmt="%.12e")


def test_measure_point_reads_errors_and_current(tmp_path):
    wave = tmp_path / "w.txt"
    write_wave(wave, -2.4e-12, +1.1e-12, -3e-9)
    p = charge.measure_point(wave, VDD, 0.252, T, T_REL, T_STOP)
    assert p.error == pytest.approx(-2.4e-12, abs=0.02e-12)
    assert p.falling_error == pytest.approx(1.1e-12, abs=0.02e-12)
    assert p.current == pytest.approx(-3e-9, rel=1e-2)
    assert p.error_spread == pytest.approx(0.0, abs=0.02e-12)
    assert p.error_drift == pytest.approx(0.0, abs=0.02e-12)
    assert p.current_drift == pytest.approx(0.0, abs=0.03e-9)
    assert p.slow["vbn"] == pytest.approx(0.3)


def test_measure_point_reads_the_drift_across_the_window(tmp_path):
    # the window: 8 cycles from the first REF edge after 9.5 ns (9.6 ns); its second half from
    # 10.6 ns, where the current goes from -3 to -1 nA and the error from -2.4 to -2.0 ps
    wave = tmp_path / "w.txt"
    write_wave(wave, -2.4e-12, 0.0, -3e-9, current2=-1e-9, t_switch=10.6e-9 - 1e-12, err2=-2.0e-12)
    p = charge.measure_point(wave, VDD, 0.252, T, T_REL, T_STOP)
    assert p.current_drift == pytest.approx(2e-9, rel=2e-2)
    assert p.current == pytest.approx(-2e-9, rel=2e-2)
    assert p.error_drift == pytest.approx(0.4e-12, abs=0.02e-12)
    assert p.error_spread == pytest.approx(0.4e-12, abs=0.02e-12)


def test_measure_point_keeps_rising_and_falling_apart(tmp_path):
    wave = tmp_path / "w.txt"
    write_wave(wave, +1.1e-12, -2.4e-12, 3e-9)
    p = charge.measure_point(wave, VDD, 0.252, T, T_REL, T_STOP)
    assert p.error == pytest.approx(1.1e-12, abs=0.02e-12)
    assert p.falling_error == pytest.approx(-2.4e-12, abs=0.02e-12)
    assert p.current > 0


def test_measure_point_fails_on_a_short_run(tmp_path):
    wave = tmp_path / "w.txt"
    write_wave(wave, 0.0, 0.0, 0.0, stop=4.0e-9)
    with pytest.raises(MeasureError):
        charge.measure_point(wave, VDD, 0.252, T, T_REL, T_STOP)


def test_measure_point_fails_on_too_few_cycles(tmp_path):
    wave = tmp_path / "w.txt"
    write_wave(wave, 0.0, 0.0, 0.0, stop=4.0e-9)
    with pytest.raises(MeasureError):
        charge.measure_point(wave, VDD, 0.252, T, T_REL, 4.0e-9)


def test_measure_point_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(MeasureError):
        charge.measure_point(tmp_path / "none.txt", VDD, 0.252, T, T_REL, T_STOP)
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 2\nnot numbers\n")
    with pytest.raises(MeasureError):
        charge.measure_point(bad, VDD, 0.252, T, T_REL, T_STOP)


# ---- the bench's copy of kniq_ana

ANA = (ROOT / "cells" / "kniq_ana.sp").read_text()


def test_copy_brings_vctrl_out_and_renames():
    text = charge.bench_parent(ANA, "none")
    assert ".subckt kniq_ana_charge " in text and ".ends kniq_ana_charge" in text
    head = [line for line in text.split("\n") if line.startswith(".subckt kniq_ana_charge")][0]
    assert head.split()[-1] == "vctrl"
    assert head.split()[-3:-1] == ["VDD", "VSS"]


def test_variant_idles_one_pump_only():
    text = charge.bench_parent(ANA, "rising_pump_only")
    assert "xcpn idle_lo idle_hi idle_lo idle_hi " in text
    assert "\nxcp up upb dn dnb " in text
    assert "xidle_lo VSS VDD idle_hi idle_lo INVx1_ASAP7_75t_R" in text


def test_copy_fails_without_the_subckt():
    with pytest.raises(charge.ChargeError):
        charge.bench_parent(ANA.replace(".subckt kniq_ana ", ".subckt kniq_other "), "none")
    with pytest.raises(charge.ChargeError):
        charge.bench_parent(ANA.replace("xcpn upn", "xcpn upx"), "rising_pump_only")


def test_levels():
    assert charge.levels(0.25, 0.003, 3) == pytest.approx([0.247, 0.25, 0.253])
    with pytest.raises(charge.ChargeError):
        charge.levels(0.25, 0.0, 3)


def test_variant_no_early_ff_changes_both_pfds_through_a_copy():
    text = charge.bench_parent(ANA, "no_early_ff", (ROOT / "cells" / "kniq_pfd.sp").read_text())
    assert ".subckt kniq_pfd_v " in text
    # the PFD copy holds no EARLY flip-flop (kniq_ana's own line-activity flip-flops stay)
    pfd_v = text.split(".subckt kniq_pfd_v ", 1)[1].split(".ends", 1)[0]
    assert not [line for line in pfd_v.split("\n") if "DFFHQNx1" in line and not line.startswith("*")]
    assert len([line for line in text.split("\n") if line.startswith("xact")]) == 7
    assert "xearly_ck VSS VDD ref_ck early_ck_ld INVx1_ASAP7_75t_R" in text
    pfds = [line for line in text.split("\n") if line.startswith("xpfd")]
    assert len(pfds) == 2 and all(line.endswith(" kniq_pfd_v") for line in pfds)
    with pytest.raises(charge.ChargeError):
        charge.bench_parent(ANA, "no_early_ff")
