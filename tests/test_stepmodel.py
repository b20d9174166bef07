"""Tests of the model's step prediction from the transistors' lock (model/kniq/stepmodel.py): the
lock state it rests at (both PFDs' static errors, in both orders), the kick of a first-order loop,
the offset that holds the lock, and garbled input."""

import math

import numpy as np
import pytest

from kniq.cases import case_params
from kniq.dll import BlockParams, ModelError, SampledDLL
from kniq.plant import AnalogPlant
from kniq.stepmodel import holding_offset_s, lock_params, loop_gain_with_slope, step_from_lock

ZERO = (0, 0, 0, 0)


def params(**change):
    """The committed tt parameters with a prompt bias path (bias_tau_s 0: the known answers below
    are a first-order loop's) unless a test sets it."""
    return case_params(**{"bias_tau_s": 0.0, **change})


def falling_errors(p, duty, band, v, n_ckl=6):
    plant = AnalogPlant(p, 4e9, duty_in=duty, vctrl_v=v)
    plant.ckl_cycle(band, 3, 1, 1, 0, ZERO)
    plant.vctrl_v = v
    plant.trace.clear()
    for _ in range(n_ckl):
        plant.ckl_cycle(band, 3, 0, 1, 0, ZERO)
    rising = [x[2] for x in plant.trace if x[1] == 0]
    falling = [x[2] for x in plant.trace if x[1] == 1]
    return np.mean(rising[8:]), np.mean(falling[8:])


@pytest.mark.parametrize("e_r,e_f", [(-4.4e-12, 1.0e-12), (1.0e-12, -4.4e-12)])
def test_the_model_rests_at_both_static_errors(e_r, e_f):
    p = params()
    v = p.lock_vctrl_v(3, 4e9) + 0.015
    q, duty = lock_params(p, 3, 4e9, v, e_r, e_f)
    assert duty == pytest.approx(0.5 + (e_r - e_f) / 2 * 4e9)
    r, f = falling_errors(q, duty, 3, v)
    assert r == pytest.approx(e_r, abs=0.05e-12)
    assert f == pytest.approx(e_f, abs=0.05e-12)


def test_kick_of_the_step_is_the_loop_gain_times_the_step():
    p = params(pump_mismatch=[[0.0, 0.0], [1.0, 0.0]], bias_delay_s=0.0)
    v = p.lock_vctrl_v(3, 4e9)
    e, hold = step_from_lock(p, 3, 3, 4e9, 40e-12, 30, v, -2e-12, 2e-12)
    assert e.size == 20 + 1 + 30
    assert np.mean(e[:20]) == pytest.approx(-2e-12, abs=0.05e-12)
    assert e[20] == pytest.approx(-42e-12, abs=0.1e-12)        # the step cycle: the step itself
    a = p.loop_gain(3, 3, 4e9, v)
    assert e[21] + 2e-12 == pytest.approx(a * 40e-12, rel=0.25)   # FB late: the line slowed
    # a step the other way kicks the other way
    e2, _ = step_from_lock(p, 3, 3, 4e9, -40e-12, 30, v, -2e-12, 2e-12)
    assert e2[21] + 2e-12 == pytest.approx(-(e[21] + 2e-12), rel=0.05)
    # no mismatch: the offset that holds the lock is -Kpfd times the mean error (0 here)
    assert hold == pytest.approx(0.0, abs=1e-16)


def test_holding_offset_known_answers():
    p = params(pump_mismatch=[[0.0, 0.0], [1.0, 0.0]])
    assert holding_offset_s(p, 0.3, 1e-12, 3e-12) == pytest.approx(-p.kpfd * 2e-12, rel=1e-9)
    # a pump that sources 5 % more: the lock needs a negative offset of 5 % of the reset pulse more
    m = params(pump_mismatch=[[0.0, 0.05], [1.0, 0.05]])
    off = holding_offset_s(m, 0.3, 0.0, 0.0)
    assert off == pytest.approx(-0.05 * m.reset_pulse_s / (1 + 0.025), rel=0.02)


def test_garbled_lock_state_fails():
    p = params()
    v = p.lock_vctrl_v(3, 4e9)
    with pytest.raises(ModelError):
        lock_params(p, 3, 4e9, v, math.nan, 0.0)
    with pytest.raises(ModelError):
        lock_params(p, 3, 4e9, v, 60e-12, -60e-12)          # 120 ps apart: not one lock
    with pytest.raises(ModelError):
        lock_params(params(pfd_count=1), 3, 4e9, v, 0.0, 0.0)


def test_a_restoring_charge_slope_speeds_the_decay_and_keeps_the_kick():
    p = params(pump_mismatch=[[0.0, 0.0], [1.0, 0.0]], bias_delay_s=0.0)
    v = p.lock_vctrl_v(3, 4e9)
    plain, _ = step_from_lock(p, 3, 3, 4e9, 40e-12, 40, v, 0.0, 0.0)
    a = p.loop_gain(3, 3, 4e9, v)
    slope = -a * p.cap_at_f(v)                 # as much again as the phase error's own charge
    fast, _ = step_from_lock(p, 3, 3, 4e9, 40e-12, 40, v, 0.0, 0.0, charge_slope_c_per_v=slope)
    assert loop_gain_with_slope(p, 3, 3, 4e9, v, slope) == pytest.approx(2 * a)
    assert fast[21] == pytest.approx(plain[21], rel=0.1)          # the kick is the step's charge
    # ten cycles on, the deviation has decayed about twice as fast
    ratio = math.log(fast[31] / fast[21]) / math.log(plain[31] / plain[21])
    assert 1.6 < ratio < 2.4
    # the other sign holds VCTRL away: slower
    slow, _ = step_from_lock(p, 3, 3, 4e9, 40e-12, 40, v, 0.0, 0.0, charge_slope_c_per_v=-slope / 2)
    assert slow[31] > plain[31]
    with pytest.raises(ModelError):
        step_from_lock(p, 3, 3, 4e9, 40e-12, 40, v, 0.0, 0.0, charge_slope_c_per_v=math.inf)


def test_charge_curve_known_answers_and_its_lock():
    from kniq.stepmodel import ChargeCurve
    # 30 uA about zero charge at -7 ps, 25 uA on the way to -47 ps
    c = ChargeCurve([(-47e-12, -1.2e-15 - 0.0), (-10e-12, -0.09e-15), (-7e-12, 0.0), (-4e-12, 0.09e-15)])
    assert c(-7e-12) == pytest.approx(0.0, abs=1e-22)
    assert c(-5.5e-12) == pytest.approx(0.045e-15, rel=1e-9)
    assert c(-1e-12) == pytest.approx(0.18e-15, rel=1e-9)          # carried on at the end slope
    assert c.gain(-7e-12, 3e-12) == pytest.approx(30e-6, rel=1e-9)
    assert c.gain(-10e-12, -37e-12) == pytest.approx(1.11e-15 / 37e-12, rel=1e-9)
    # the shift that holds a lock: both PFDs' charges cancel
    de = c.holding_shift_s(-5e-12, -4e-12)
    assert de == pytest.approx(-2.5e-12, abs=1e-16)
    assert c(-5e-12 + de) + c(-4e-12 + de) == pytest.approx(0.0, abs=1e-22)
    # unequal errors in both orders give the one shift
    assert c.holding_shift_s(-4e-12, -5e-12) == pytest.approx(de, abs=1e-16)


@pytest.mark.parametrize("points", [
    [(-1e-12, 0.0), (1e-12, 1e-16)],                          # too few
    [(-1e-12, 1e-16), (0.0, 0.0), (1e-12, -1e-16)],           # falls with a later FB: a swapped sign
    [(-1e-12, 0.0), (-1e-12, 1e-16), (1e-12, 2e-16)],         # two charges at one offset
    [(-1e-12, 0.0), (0.0, math.nan), (1e-12, 2e-16)],
    [(-1e-12, 0.0), ("x", 1e-16), (1e-12, 2e-16)],
])
def test_garbled_charge_curve_fails(points):
    from kniq.stepmodel import ChargeCurve
    with pytest.raises(ModelError):
        ChargeCurve(points)


def test_a_linear_curve_gives_the_linear_models_step():
    p = params(pump_mismatch=[[0.0, 0.0], [1.0, 0.0]], bias_delay_s=0.0)
    v = p.lock_vctrl_v(3, 4e9)
    plain, hold = step_from_lock(p, 3, 3, 4e9, 40e-12, 30, v, -2e-12, 1e-12)
    # the plant's linear charge Icp Kpfd (e + off / Kpfd) as a curve: the same response
    g = p.icp_a(3) * p.kpfd
    line = [(e, g * (e + hold / p.kpfd)) for e in (-60e-12, -10e-12, 0.0, 10e-12)]
    curved, shift = step_from_lock(p, 3, 3, 4e9, 40e-12, 30, v, -2e-12, 1e-12, charge_curve=line)
    assert shift == pytest.approx(0.0, abs=1e-15)
    assert np.allclose(curved, plain, atol=0.02e-12)
    # two thirds of the gain below -10 ps: the step of -40 ps from -2 ps gets 8 + 32 x 2 / 3 of 40
    bent = [(-60e-12, g * (-10e-12 + hold / p.kpfd) + g * 2 / 3 * -50e-12)] + line[1:]
    small, _ = step_from_lock(p, 3, 3, 4e9, 40e-12, 30, v, -2e-12, 1e-12, charge_curve=bent)
    assert small[21] + 2e-12 == pytest.approx((plain[21] + 2e-12) * (1 - 32 / 40 / 3), rel=0.05)
