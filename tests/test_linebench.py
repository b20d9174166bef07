"""Tests of the line bench's measurements (model/kniq/linebench.py): signals and tables with known
answers, unequal values in both orders where a worst or a best is picked, and missing or garbled
input, which must fail."""

import numpy as np
import pytest

from kniq.linebench import (LineError, band_figures, band_for, duty, mean_delay, narrowest,
                            phase_spacings, pulse_delays, pump_window, secant)
from kniq.measure import MeasureError

VDD = 0.7


def clock(t, delay, period, high, edge=20e-12):
    """A trapezoid clock 0..VDD whose first rising edge starts at delay, high for `high` (s)."""
    ph = np.mod(t - delay, period)
    v = np.clip(ph / edge, 0, 1)
    v = np.where(ph > high, np.clip(1 - (ph - high) / edge, 0, 1), v)
    return np.where(t < delay, 0.0, v) * VDD


# ---- pump window

def test_window_of_a_known_mismatch():
    v = np.arange(0, 0.7001, 0.005)
    i_dn = np.full_like(v, 10e-6)
    # up current matches in 0.2..0.5 V and falls off linearly outside: 10 % off at 0.15 and 0.55 V
    i_up = 10e-6 * (1 - 0.1 * np.clip((0.2 - v) / 0.05, 0, None) - 0.1 * np.clip((v - 0.5) / 0.05, 0, None))
    lo, hi = pump_window(v, i_up, i_dn, 0.33)
    assert lo == pytest.approx(0.15, abs=1e-4)
    assert hi == pytest.approx(0.55, abs=1e-4)


def test_window_refuses_vmid_outside_the_match():
    v = np.arange(0, 0.7001, 0.005)
    i_dn = np.full_like(v, 10e-6)
    i_up = np.where(v < 0.3, 10e-6, 5e-6)
    with pytest.raises(LineError):
        pump_window(v, i_up, i_dn, 0.4)
    with pytest.raises(LineError):
        pump_window(v, i_up, i_dn, 0.9)


def test_window_refuses_garbled_sweeps():
    v = np.arange(0, 0.7001, 0.005)
    i = np.full_like(v, 1e-6)
    with pytest.raises(LineError):
        pump_window(v[::-1], i, i, 0.3)
    bad = i.copy()
    bad[10] = np.nan
    with pytest.raises(LineError):
        pump_window(v, bad, i, 0.3)
    with pytest.raises(LineError):
        pump_window(v, i[:-1], i, 0.3)


def test_narrowest_in_both_orders():
    assert narrowest([(0.1, 0.5), (0.12, 0.45)]) == (0.12, 0.45)
    assert narrowest([(0.12, 0.45), (0.1, 0.5)]) == (0.12, 0.45)
    with pytest.raises(LineError):
        narrowest([])
    with pytest.raises(LineError):
        narrowest([(0.1, 0.2), (0.3, 0.4)])


# ---- one pulse through the line

def pulse(t, start, width, edge=20e-12):
    up = np.clip((t - start) / edge, 0, 1)
    down = np.clip((t - start - width) / edge, 0, 1)
    return (up - down) * VDD


def test_pulse_delays_rise_and_fall_apart():
    t = np.arange(0, 1e-9, 0.5e-12)
    vin = pulse(t, 50e-12, 200e-12)
    vout = pulse(t, 50e-12 + 130e-12, 200e-12 + 10e-12)     # rising 130 ps later, falling 140 ps
    d_r, d_f = pulse_delays(t, vin, vout, VDD / 2)
    assert d_r == pytest.approx(130e-12, abs=0.01e-12)
    assert d_f == pytest.approx(140e-12, abs=0.01e-12)


def test_pulse_delays_longer_than_the_pulse():
    t = np.arange(0, 1e-9, 0.5e-12)
    vin = pulse(t, 20e-12, 100e-12)
    vout = pulse(t, 20e-12 + 300e-12, 100e-12)              # the pulse is shorter than the delay
    assert pulse_delays(t, vin, vout, VDD / 2) == pytest.approx((300e-12, 300e-12), abs=0.01e-12)


def test_pulse_delays_missing_output_fails():
    t = np.arange(0, 1e-9, 0.5e-12)
    vin = pulse(t, 20e-12, 100e-12)
    with pytest.raises(MeasureError):
        pulse_delays(t, vin, np.zeros_like(t), VDD / 2)
    with pytest.raises(MeasureError):
        pulse_delays(t, np.zeros_like(t), vin, VDD / 2)
    # an output that only rises (never falls back) fails too
    with pytest.raises(MeasureError):
        pulse_delays(t, vin, np.clip((t - 400e-12) / 20e-12, 0, 1) * VDD, VDD / 2)


# ---- bands

def test_band_figures_known_table():
    # band 0: 100 ps (slow end) to 80 ps; band 1: 120 to 95 ps
    d_low = [100e-12, 120e-12]
    d_high = [80e-12, 95e-12]
    bf = band_figures(d_low, d_high)
    f_lo0, f_hi0, f_lo1, f_hi1 = 5.0, 6.25, 1e3 / 240, 1e3 / 190
    assert bf["f_low_ghz"] == pytest.approx(f_lo1)
    assert bf["f_high_ghz"] == pytest.approx(f_hi0)
    span = min(f_hi0 - f_lo0, f_hi1 - f_lo1)
    assert bf["overlap_min_pct"] == pytest.approx((f_hi1 - f_lo0) / span * 100)
    assert bf["harmonic_margin_ratio"] == pytest.approx(min(3 * 80 / 100, 3 * 95 / 120))


def test_band_figures_gap_is_negative_and_least_is_picked_in_both_orders():
    d_low = [100e-12, 150e-12, 120e-12]
    d_high = [80e-12, 120e-12, 95e-12]
    bf = band_figures(d_low, d_high)
    assert bf["overlap_pct"][0] < 0                         # band 1 tops at 4.17 GHz < 5 GHz
    assert bf["overlap_min_pct"] == pytest.approx(bf["overlap_pct"].min())
    bf2 = band_figures(d_low[::-1], d_high[::-1])
    assert bf2["overlap_min_pct"] == pytest.approx(bf2["overlap_pct"].min())


def test_band_figures_refuses_bad_tables():
    with pytest.raises(LineError):
        band_figures([100e-12], [80e-12])
    with pytest.raises(LineError):
        band_figures([100e-12, 0.0], [80e-12, 90e-12])
    with pytest.raises(LineError):
        band_figures([100e-12, 120e-12], [80e-12, 130e-12])  # band 1 slower at the high end
    with pytest.raises(LineError):
        band_figures([100e-12, np.nan], [80e-12, 90e-12])


def test_band_for_picks_the_nearest_centre_in_both_orders():
    d_low = [130e-12, 140e-12]
    d_high = [100e-12, 120e-12]                             # centres 115 and 130 ps
    assert band_for(d_low, d_high, 125e-12) == 1
    assert band_for(d_low[::-1], d_high[::-1], 125e-12) == 0
    assert band_for(d_low, d_high, 200e-12) is None


# ---- secant

def test_secant_finds_a_known_root():
    f = lambda v: 200e-12 - 300e-12 * v + 100e-12 * v * v    # falls with v, like a line's delay
    v, y, n = secant(f, 125e-12, 0.2, 0.3, 0.01e-12, 10, 0.0, 0.7)
    assert y == pytest.approx(125e-12, abs=0.01e-12)
    assert 200e-12 - 300e-12 * v + 100e-12 * v * v == pytest.approx(125e-12, abs=0.01e-12)
    assert n <= 10


def test_secant_fails_when_out_of_evaluations_or_flat():
    with pytest.raises(LineError):
        secant(lambda v: 1.0, 0.0, 0.1, 0.2, 1e-3, 5, 0, 1)
    with pytest.raises(LineError):
        secant(lambda v: v * v + 1, 0.0, 0.1, 0.2, 1e-6, 5, 0, 1)   # no root


# ---- phases at lock

def four_phases(errors, period=250e-12, cycles=12, high=0.5):
    """PH0..PH270 with given spacing errors (s); the four sum to zero."""
    t = np.arange(0, cycles * period, 0.25e-12)
    starts = [10e-12]
    for e in errors[:3]:
        starts.append(starts[-1] + period / 4 + e)
    return t, [clock(t, s, period, high * period) for s in starts]


def test_spacings_known_errors_and_worst_in_both_orders():
    errs = [2e-12, -3e-12, 1.5e-12, -0.5e-12]
    t, ph = four_phases(errs)
    got, worst, n = phase_spacings(t, ph, 250e-12, VDD / 2, 0.5e-9)
    assert got == pytest.approx(errs, abs=0.01e-12)
    assert worst == pytest.approx(3e-12, abs=0.01e-12)
    assert n >= 8
    errs2 = [-2e-12, 3.5e-12, -1e-12, -0.5e-12]
    t, ph = four_phases(errs2)
    assert phase_spacings(t, ph, 250e-12, VDD / 2, 0.5e-9)[1] == pytest.approx(3.5e-12, abs=0.01e-12)


def test_spacings_swapped_phases_show():
    t, ph = four_phases([0, 0, 0, 0])
    got, worst, _ = phase_spacings(t, [ph[0], ph[2], ph[1], ph[3]], 250e-12, VDD / 2, 0.5e-9)
    assert worst > 50e-12


def test_spacings_fail_on_missing_phases():
    t, ph = four_phases([0, 0, 0, 0])
    with pytest.raises(LineError):
        phase_spacings(t, ph[:3], 250e-12, VDD / 2, 0.5e-9)
    with pytest.raises(MeasureError):
        phase_spacings(t, [ph[0], np.zeros_like(t), ph[2], ph[3]], 250e-12, VDD / 2, 0.5e-9)


def test_duty_and_mean_delay():
    period = 250e-12
    t = np.arange(0, 12 * period, 0.25e-12)
    v = clock(t, 10e-12, period, 0.45 * period)
    assert duty(t, v, period, VDD / 2, 0.5e-9) == pytest.approx(0.45, abs=1e-4)
    w = clock(t, 10e-12 + 125e-12, period, 0.45 * period)
    assert mean_delay(t, v, w, VDD / 2, 0.5e-9) == pytest.approx(125e-12, abs=0.01e-12)
    with pytest.raises(MeasureError):
        duty(t, np.zeros_like(t), period, VDD / 2, 0.5e-9)
