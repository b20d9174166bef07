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


# ---- the line's flight share (FlightShare, flight_share_table) in place of the bias path's lag

def lag_share_points(p, band, v):
    """The bias path's lag (dll.flight_share) as a FlightShare table: x from -D to 3 ns."""
    from kniq.dll import flight_share
    d = p.delay_s(band, v)
    return [(x, flight_share(x, d, p.bias_delay_s, p.bias_tau_s)) for x in np.linspace(-d, 3e-9, 800)]


def test_flight_share_known_answers():
    from kniq.stepmodel import FlightShare
    s = FlightShare([(-100e-12, 0.0), (0.0, 0.0), (100e-12, 0.5), (300e-12, 1.0)])
    assert s(-1e-9) == 0.0                      # launched long before the change: none of it
    assert s(50e-12) == pytest.approx(0.25)
    assert s(200e-12) == pytest.approx(0.75)
    assert s(5e-9) == pytest.approx(1.0)
    # comparisons half a period apart at 4 GHz, the charge 25 ps after REF: x = j 125 ps - 25 ps
    c = s.comparison_shares(4e9, 25e-12)
    assert c[:4] == pytest.approx([0.0, 0.5, 0.8125, 1.0])


@pytest.mark.parametrize("points", [
    [(0.0, 0.0), (1e-10, 0.5), (2e-10, 1.0)],                              # too few
    [(0.0, 0.0), (1e-10, 0.3), (2e-10, 0.5), (3e-10, 0.6)],                 # never reaches 1
    [(0.0, 0.5), (1e-10, 0.7), (2e-10, 0.9), (3e-10, 1.0)],                 # starts at a half
    [(0.0, 0.0), (1e-10, math.nan), (2e-10, 0.9), (3e-10, 1.0)],
    [(0.0, 0.0), (1e-10, 0.4), (1e-10, 0.9), (3e-10, 1.0)],                 # two shares at one x
    [(0.0, 0.0), ("x", 0.4), (2e-10, 0.9), (3e-10, 1.0)],
    [(0.0, 0.0), (1e-10, 3.0), (2e-10, 0.9), (3e-10, 1.0)],                 # garbled point
])
def test_garbled_flight_share_fails(points):
    from kniq.stepmodel import FlightShare
    with pytest.raises(ModelError):
        FlightShare(points)


def test_the_lag_as_a_flight_share_gives_the_lags_step():
    p = case_params()                            # the measured bias path: dead time and lag
    band = 2
    v = p.lock_vctrl_v(band, 4e9)
    plain, _ = step_from_lock(p, band, 3, 4e9, 40e-12, 30, v, -1.9e-12, -1.9e-12)
    table, _ = step_from_lock(p, band, 3, 4e9, 40e-12, 30, v, -1.9e-12, -1.9e-12,
                              flight_share=lag_share_points(p, band, v))
    assert np.allclose(table, plain, atol=0.01e-12)
    # a slower share: the first cycle after the step sees less of the kick, the peak comes later
    d = p.delay_s(band, v)
    from kniq.dll import flight_share
    slow = [(x, flight_share(x, d, p.bias_delay_s + 60e-12, p.bias_tau_s)) for x in np.linspace(-d, 3e-9, 800)]
    late, _ = step_from_lock(p, band, 3, 4e9, 40e-12, 30, v, -1.9e-12, -1.9e-12, flight_share=slow)
    assert late[21] - plain[20 - 1] < 0.75 * (plain[21] - plain[19])
    with pytest.raises(ModelError):
        step_from_lock(p, band, 3, 4e9, 40e-12, 30, v, -1.9e-12, -1.9e-12, flight_share=slow[:2])


def test_sampled_loop_from_shares():
    a = 0.07
    prompt = SampledDLL(a, 8e9)
    same = SampledDLL(a, 8e9, shares=[1.0, 1.0])
    assert same.time_constant_s() == pytest.approx(prompt.time_constant_s(), rel=1e-9)
    late = SampledDLL(a, 8e9, x=1.0)
    assert SampledDLL(a, 8e9, shares=[0.0, 1.0]).time_constant_s() == pytest.approx(late.time_constant_s(), rel=1e-9)
    with pytest.raises(ModelError):
        SampledDLL(a, 8e9, shares=[0.0, 0.5])             # never the whole correction
    with pytest.raises(ModelError):
        SampledDLL(a, 8e9, shares=[0.0, math.nan, 1.0])


def twin_lines(share_of, change_s, e_held_s=-2e-12, t_change_s=2e-9, n=18, T=250e-12, drop=None):
    """Waveforms of a flight-share run on twins: REF, FB, REF_N, FB_N of the held line, then of
    the stepped line, as 0 / 0.7 V square pulses (edges 1 ps) on a 0.1 ps grid; FB of each
    comparison e_held late of its REF, the stepped line's by change x share_of(x) more, x = t_REF -
    T / 2 - t_change. drop: (column, k) of an FB edge left out."""
    t = np.arange(0.0, n * T + 300e-12, 0.1e-12)
    cols = []
    for stepped in (0, 1):
        for phase in (0.0, T / 2):
            refs = 200e-12 + phase + T * np.arange(n)
            fbs = refs + e_held_s + (np.array([change_s * share_of(r - T / 2 - t_change_s) for r in refs])
                                     if stepped else 0.0)
            for times, col in ((refs, len(cols)), (fbs, len(cols) + 1)):
                v = np.zeros_like(t)
                for k, te in enumerate(times):
                    if drop == (col, k):
                        continue
                    v += 0.7 * np.clip((t - te) / 1e-12 + 0.5, 0, 1) * (t < te + T / 2)
                cols.append(v)
    order = [0, 1, 2, 3, 4, 5, 6, 7]
    return t, [cols[i] for i in order]


@pytest.mark.parametrize("change_s", [2.4e-12, -1.7e-12])
def test_flight_share_table_reads_a_known_share(change_s):
    from kniq.stepmodel import flight_share_table

    def truth(x):
        return float(np.clip((x - 20e-12) / 400e-12, 0.0, 1.0))
    t, cols = twin_lines(truth, change_s)
    share, change = flight_share_table(t, cols, 0.7, 2e-9, 250e-12)
    assert change == pytest.approx(change_s, abs=0.01e-12)
    for x, s in zip(share.x, share.s):
        assert s == pytest.approx(truth(x), abs=0.01)
    assert share.x[0] < -0.2e-9 and share.x[-1] > 1e-9
    # the held line's stepped twin swapped in: the share keeps its shape, the change its sign
    _, back = flight_share_table(t, cols[4:] + cols[:4], 0.7, 2e-9, 250e-12)
    assert back == pytest.approx(-change_s, abs=0.01e-12)


def test_flight_share_table_fails_on_a_missing_edge_or_a_garbled_run():
    from kniq.measure import MeasureError
    from kniq.stepmodel import flight_share_table

    def truth(x):
        return float(np.clip(x / 300e-12, 0.0, 1.0))
    t, cols = twin_lines(truth, 2e-12, drop=(5, 9))        # one FB of the stepped line missing
    with pytest.raises(MeasureError):
        flight_share_table(t, cols, 0.7, 2e-9, 250e-12)
    t, cols = twin_lines(truth, 2e-12)
    with pytest.raises(MeasureError):
        flight_share_table(t, cols[:7], 0.7, 2e-9, 250e-12)
    with pytest.raises(MeasureError):                      # no change to read
        flight_share_table(t, cols[:4] + cols[:4], 0.7, 2e-9, 250e-12)
    bad = list(cols)
    bad[6] = np.full_like(t, math.nan)
    with pytest.raises(MeasureError):
        flight_share_table(t, bad, 0.7, 2e-9, 250e-12)
