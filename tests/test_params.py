"""Tests of the block measurements of bench model (model/kniq/params.py): known answers, a factor
of 2 or a swapped edge caught, both orders where an end or a worst is picked, garbled input."""

import numpy as np
import pytest

from kniq.measure import MeasureError
from kniq.params import (capacitance, high_widths, line_delay, local_gain, lock_voltage,
                         pfd_gain_offset, pump_window)

VDD = 0.7


def clock(t, first_rise, period, high, edge=10e-12, cycles=None):
    """A trapezoid clock with 0-100 % edges of `edge`, rising at first_rise + k period."""
    v = np.zeros_like(t)
    k_max = int((t[-1] - first_rise) / period) + 1 if cycles is None else cycles
    for k in range(k_max):
        r = first_rise + k * period
        f = r + high
        v = np.maximum(v, np.clip((t - r) / edge, 0, 1) * np.clip((f + edge - t) / edge, 0, 1))
    return v * VDD


def test_line_delay_known_answer_and_edge_order():
    t = np.arange(0, 3e-9, 0.5e-12)
    t0 = clock(t, 100e-12, 500e-12, 250e-12)
    # rising edges 120 ps late, falling edges 130 ps late: the average 125 ps
    t4 = np.zeros_like(t)
    for k in range(5):
        r = 100e-12 + k * 500e-12
        t4 = np.maximum(t4, np.clip((t - r - 120e-12) / 10e-12, 0, 1)
                        * np.clip((r + 250e-12 + 130e-12 + 10e-12 - t) / 10e-12, 0, 1))
    t4 *= VDD
    assert line_delay(t, t0, t4, VDD, use_edge=2) == pytest.approx(125e-12, abs=0.05e-12)
    # the first output pulse swallowed (a runt after rest): the same delay
    runt = np.where(t < 400e-12, 0.0, t4)
    assert line_delay(t, t0, runt, VDD, use_edge=2) == pytest.approx(125e-12, abs=0.05e-12)
    # swapped (T4 before T0): the delay comes out as the period less 125 ps, not 125 ps
    assert line_delay(t, t4, t0, VDD, use_edge=2) == pytest.approx(375e-12, abs=0.05e-12)


def test_line_delay_of_a_dead_line_fails():
    t = np.arange(0, 2e-9, 1e-12)
    t0 = clock(t, 100e-12, 500e-12, 250e-12)
    with pytest.raises(MeasureError):
        line_delay(t, t0, np.zeros_like(t), VDD)
    with pytest.raises(MeasureError):
        line_delay(t[:-3], t0[:-3], t0, VDD)


def test_pump_window_known_answer_both_ends():
    v = np.linspace(0, 0.7, 141)
    up = np.full_like(v, 50e-6)
    dn = 50e-6 * (1 + 0.5 * np.clip(0.15 - v, 0, None) / 0.05 + 0.5 * np.clip(v - 0.5, 0, None) / 0.05)
    lo, hi = pump_window(v, up, dn, 0.33)
    # |up - dn| / dn = 0.1 where dn = 55.6 uA: 0.15 - 0.0111 and 0.5 + 0.0111
    assert lo == pytest.approx(0.15 - 0.05 * 0.2222, abs=1e-3)
    assert hi == pytest.approx(0.5 + 0.05 * 0.2222, abs=1e-3)
    # the mismatch on the other side: the same ends, as the window is symmetric in up and down
    lo2, hi2 = pump_window(v, dn, up, 0.33)
    assert (lo2, hi2) == pytest.approx((lo, hi))


def test_pump_window_fails_where_vmid_is_not_matched():
    v = np.linspace(0, 0.7, 141)
    with pytest.raises(MeasureError):
        pump_window(v, np.full_like(v, 50e-6), np.full_like(v, 70e-6), 0.33)
    with pytest.raises(MeasureError):
        pump_window(v, np.full_like(v, 50e-6), np.full_like(v, 50e-6), 0.9)
    with pytest.raises(MeasureError):
        pump_window(v[::-1], np.full_like(v, 50e-6), np.full_like(v, 50e-6), 0.33)


def test_capacitance_known_answer():
    t = np.linspace(0, 600e-12, 601)
    # 2 uA for 100 ps = 0.2 fC over 10 mV: 20 fF; twice the current, twice the capacitance
    i = np.where((t > 200e-12) & (t < 300e-12), 2e-6, 0.0)
    assert capacitance(t, i, 10e-3, 50e-12, 590e-12) == pytest.approx(20e-15, rel=0.02)
    assert capacitance(t, 2 * i, 10e-3, 50e-12, 590e-12) == pytest.approx(40e-15, rel=0.02)
    with pytest.raises(MeasureError):
        capacitance(t, -i, 10e-3, 50e-12, 590e-12)
    with pytest.raises(MeasureError):
        capacitance(t, i, 10e-3, 50e-12, 700e-12)


def test_pfd_gain_offset_known_answer():
    x = np.array([-10, -5, 0, 5, 10]) * 1e-12
    y = 1.04 * x + 0.9e-12
    g, off = pfd_gain_offset(x, y)
    assert g == pytest.approx(1.04) and off == pytest.approx(0.9e-12)
    # a swapped UP and DN gives a negative gain: refused
    with pytest.raises(MeasureError):
        pfd_gain_offset(x, -y)
    with pytest.raises(MeasureError):
        pfd_gain_offset(x[:2], y[:2])


def test_lock_voltage_and_local_gain():
    v = np.array([0.28, 0.30, 0.32, 0.34])
    d = np.array([135, 130, 125, 120]) * 1e-12
    assert lock_voltage(v, d, 125e-12) == pytest.approx(0.32)
    assert lock_voltage(v, d, 127.5e-12) == pytest.approx(0.31)
    assert local_gain(0.30, 130e-12, 0.32, 125e-12) == pytest.approx(-250e-12)
    with pytest.raises(MeasureError):
        lock_voltage(v, d, 200e-12)
    with pytest.raises(MeasureError):
        local_gain(0.32, 125e-12, 0.30, 130e-12)


def test_high_widths():
    t = np.arange(0, 2e-9, 0.5e-12)
    v = clock(t, 100e-12, 250e-12, 40e-12, edge=5e-12)
    w = high_widths(t, v, VDD, 300e-12)
    assert np.allclose(w, 40e-12, atol=0.05e-12)
    with pytest.raises(MeasureError):
        high_widths(t, np.zeros_like(t), VDD, 0)


def test_step_lag_of_a_first_order_response_with_dead_time():
    from kniq.params import step_lag
    t = np.linspace(0, 3e-9, 12001)
    t_ref, t0, tau = 210e-12, 40e-12, 250e-12
    g = np.where(t > t_ref + t0, 1 - np.exp(-(t - t_ref - t0) / tau), 0)
    vbn = 0.3 + 0.01 * g            # rising
    vbp = 0.45 - 0.02 * g           # falling, twice the swing: each normalised to its change
    d, k = step_lag(t, (vbn, vbp), t_ref, 190e-12, ("VBN", "VBP"))
    assert d == pytest.approx(t0, abs=0.5e-12)
    assert k == pytest.approx(tau, rel=2e-3)
    # twice the time constant, twice tau and the same dead time; one node alone (a run long
    # enough for the end value to be the settled one: 12 time constants)
    t_long = np.linspace(0, 6e-9, 24001)
    g2 = np.where(t_long > t_ref + t0, 1 - np.exp(-(t_long - t_ref - t0) / (2 * tau)), 0)
    d2, k2 = step_lag(t_long, (0.3 + 0.01 * g2,), t_ref, 190e-12)
    assert k2 == pytest.approx(2 * tau, rel=5e-3) and d2 == pytest.approx(t0, abs=1e-12)
    # a pure step 60 ps late: no time constant to speak of, the dead time 60 ps
    d3, k3 = step_lag(t, (0.3 + 0.01 * (t > t_ref + 60e-12),), t_ref, 190e-12)
    assert k3 < 1e-12 and d3 == pytest.approx(60e-12, abs=1e-12)


def test_step_lag_refuses_garbled_input():
    from kniq.params import step_lag
    t = np.linspace(0, 3e-9, 12001)
    v = 0.3 + 0.01 * np.where(t > 250e-12, 1 - np.exp(-(t - 250e-12) / 250e-12), 0)
    with pytest.raises(MeasureError):
        step_lag(t, (np.full_like(t, 0.4),), 210e-12, 190e-12)          # does not move
    with pytest.raises(MeasureError):
        step_lag(t, (v,), 4e-9, 190e-12)                                 # step outside the run
    with pytest.raises(MeasureError):
        step_lag(t, (np.where(t > 1e-9, np.nan, v),), 210e-12, 190e-12)  # not finite
    with pytest.raises(MeasureError):
        step_lag(t, (v[:-1],), 210e-12, 190e-12)                         # length differs
    with pytest.raises(MeasureError):
        step_lag(t[::-1], (v,), 210e-12, 190e-12)                        # time runs backwards
    with pytest.raises(MeasureError):
        step_lag(t, (), 210e-12, 190e-12)                                # no waveform


def test_charge_of_a_known_current_and_its_line():
    from kniq.params import charge, charge_line
    t = np.linspace(0, 1e-9, 1001)
    i = np.where((t > 0.2e-9) & (t < 0.3e-9), 20e-6, 0.0)        # 20 uA for 100 ps: 2 fC
    assert charge(t, i, 0.0, 0.5e-9) == pytest.approx(2e-15, rel=0.02)
    assert charge(t, -i, 0.0, 0.5e-9) == pytest.approx(-2e-15, rel=0.02)
    assert charge(t, i, 0.5e-9, 1e-9) == pytest.approx(0.0, abs=1e-20)
    offs = np.array([-10e-12, -5e-12, 0.0, 5e-12, 10e-12])
    kq, q0 = charge_line(offs, 25e-6 * offs + 0.1e-15)
    assert kq == pytest.approx(25e-6) and q0 == pytest.approx(0.1e-15)
    # the offsets in the other order give the same line
    assert charge_line(offs[::-1], (25e-6 * offs + 0.1e-15)[::-1]) == pytest.approx((kq, q0))
    with pytest.raises(MeasureError):
        charge_line(offs, -25e-6 * offs)                           # a swapped sign
    with pytest.raises(MeasureError):
        charge_line(offs[:2], offs[:2])
    with pytest.raises(MeasureError):
        charge(t, i, 0.5e-9, 2e-9)
    with pytest.raises(MeasureError):
        charge(t, np.full(t.size, np.nan), 0.0, 0.5e-9)
