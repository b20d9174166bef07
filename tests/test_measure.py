"""Tests of the loop bench's measurements: signals with known answers, both orders where a worst
is picked, and missing or garbled input, which must fail."""

import math

import numpy as np
import pytest

from kniq.measure import (MeasureError, average_power, edges, phase_errors, read_wrdata, settle_time,
                          first_paired, repeated_instants, sign_magnitude_codes, window_stats)

VDD = 0.7


def ramp_clock(period, delay, cycles, dt=0.5e-12, edge=20e-12):
    """A trapezoid clock, 0 to VDD, first rising edge starting at `delay`, linear 0-100 % edges."""
    t = np.arange(0.0, cycles * period, dt)
    ph = np.mod(t - delay, period)
    v = np.clip(ph / edge, 0, 1) * VDD
    v = np.where(ph > period / 2, np.clip(1 - (ph - period / 2) / edge, 0, 1) * VDD, v)
    v = np.where(t < delay, 0.0, v)
    return t, v


def test_edges_of_a_known_clock():
    period, delay = 250e-12, 30e-12
    t, v = ramp_clock(period, delay, 6)
    rise = edges(t, v, VDD / 2, "rise")
    fall = edges(t, v, VDD / 2, "fall")
    # The crossing is half an edge after the edge starts: 30 ps + 10 ps, then every period.
    assert np.allclose(rise, 40e-12 + period * np.arange(rise.size), atol=0.05e-12)
    assert np.allclose(fall, 40e-12 + period / 2 + period * np.arange(fall.size), atol=0.05e-12)
    assert rise.size == 6 and fall.size == 6


def test_edges_interpolate_between_samples():
    t = np.array([0.0, 10e-12, 20e-12])
    v = np.array([0.0, 0.2, 0.6])
    # 0.35 lies 3/8 of the way from 0.2 to 0.6: 10 + 3.75 ps.
    assert edges(t, v, 0.35, "rise")[0] == pytest.approx(13.75e-12, abs=1e-18)
    assert edges(t, v, 0.35, "fall").size == 0


def test_edges_refuse_garbled_input():
    with pytest.raises(MeasureError):
        edges([0, 1, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasureError):
        edges([0, 1, 2], [0, float("nan"), 0], 0.5)
    with pytest.raises(MeasureError):
        edges([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasureError):
        edges([0, 1, 2], [0, 1, 0], 0.5, direction="up")


def test_phase_error_sign_fb_late_is_positive():
    period = 250e-12
    ref = 40e-12 + period * np.arange(10)
    fb = ref + 7e-12
    _, err = phase_errors(ref, fb, period)
    assert np.allclose(err, 7e-12)
    _, err = phase_errors(ref, ref - 5e-12, period)
    assert np.allclose(err, -5e-12)


def test_phase_error_pairs_nearest_edge_not_next():
    period = 250e-12
    ref = 100e-12 + period * np.arange(5)
    fb = ref - 20e-12  # FB early: the nearest FB edge is before REF, not the next one 230 ps later
    _, err = phase_errors(ref, fb, period)
    assert np.allclose(err, -20e-12)


def test_phase_error_refuses_a_missing_fb_edge():
    period = 250e-12
    ref = 100e-12 + period * np.arange(5)
    # FB at half the rate: the REF edges between FB edges have none within half a period.
    fb = ref[::2] + 3e-12
    with pytest.raises(MeasureError):
        phase_errors(ref, fb + period / 2 - 1e-12, period)
    with pytest.raises(MeasureError):
        phase_errors([], fb, period)
    with pytest.raises(MeasureError):
        phase_errors(ref, fb, -period)


def test_window_stats_known_values_in_both_orders():
    e = np.array([9.0, 9.0, 1.0, -3.0, 2.0])
    assert window_stats(e, 3) == (3.0, 5.0, 0.0)
    assert window_stats(e[::-1], 3) == (9.0, 8.0, pytest.approx(19.0 / 3))
    # The largest |e| must be picked whichever sign is larger.
    assert window_stats([-4.0, 1.0], 2)[0] == 4.0
    assert window_stats([1.0, -4.0], 2)[0] == 4.0
    assert window_stats([4.0, -1.0], 2)[0] == 4.0


def test_window_stats_refuses_a_short_record():
    with pytest.raises(MeasureError):
        window_stats([1.0, 2.0], 20)
    with pytest.raises(MeasureError):
        window_stats([1.0, 2.0], 0)


def test_average_power_known_answer():
    t = np.linspace(0, 1e-9, 1001)
    i = 1e-3 + 0.5e-3 * np.sin(2 * math.pi * 4e9 * t)  # 1 mA mean, whole cycles
    assert average_power(t, i, VDD, 0.0, 1e-9) == pytest.approx(0.7e-3, rel=1e-4)
    # A window of its own: a square current of 2 mA for the first half only.
    i2 = np.where(t < 0.5e-9, 2e-3, 0.0)
    assert average_power(t, i2, VDD, 0.0, 0.5e-9) == pytest.approx(1.4e-3, rel=2e-3)
    assert average_power(t, i2, VDD, 0.0, 1e-9) == pytest.approx(0.7e-3, rel=2e-3)


def test_average_power_refuses_a_window_outside_the_run():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        average_power(t, np.ones(11), VDD, 0.5e-9, 2e-9)
    with pytest.raises(MeasureError):
        average_power(t, np.ones(11), VDD, 0.5e-9, 0.5e-9)


def test_settle_time():
    times = np.arange(6) * 1.0
    err = np.array([20.0, 8.0, 3.0, 0.5, -0.4, 0.2])
    assert settle_time(times, err, 1.0) == 3.0
    assert settle_time(times, err[::-1] * 0 + 0.1, 1.0) == 0.0
    with pytest.raises(MeasureError):
        settle_time(times, np.array([0, 0, 0, 0, 0, 5.0]), 1.0)


def test_read_wrdata(tmp_path):
    path = tmp_path / "w.txt"
    t = np.arange(4) * 1e-12
    np.savetxt(path, np.column_stack([t, t * 2, t, t * 3]))
    time, (a, b) = read_wrdata(path, 2)
    assert np.allclose(time, t) and np.allclose(a, 2 * t) and np.allclose(b, 3 * t)
    with pytest.raises(MeasureError):
        read_wrdata(path, 3)
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1\n1 x\n")
    with pytest.raises(MeasureError):
        read_wrdata(bad, 1)
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "missing.txt", 1)


def test_read_wrdata_takes_the_last_sample_of_a_repeated_instant(tmp_path):
    # rows 2 and 3 share one printed instant (a step below the printed resolution): the second
    # row's values are the ones kept, in whichever order the values come
    for first, last in ((5.0, 7.0), (7.0, 5.0)):
        path = tmp_path / "rep.txt"
        t = np.array([0.0, 1e-12, 1e-12, 2e-12])
        v = np.array([0.0, first, last, 9.0])
        np.savetxt(path, np.column_stack([t, v, t, 2 * v]), fmt="%.8e")
        time, (a, b) = read_wrdata(path, 2)
        assert np.array_equal(time, [0.0, 1e-12, 2e-12])
        assert np.array_equal(a, [0.0, last, 9.0]) and np.array_equal(b, [0.0, 2 * last, 18.0])
        assert repeated_instants(path) == (1, 1e-12)
    # and the edges of the kept record are found (edges() refuses a repeated time itself)
    tt = np.array([0.0, 1e-12, 1e-12, 2e-12, 3e-12])
    vv = np.array([0.0, 0.2, 0.3, 0.5, 0.7])
    path = tmp_path / "edge.txt"
    np.savetxt(path, np.column_stack([tt, vv]))
    time, (v,) = read_wrdata(path, 1)
    assert edges(time, v, 0.35, "rise")[0] == pytest.approx(1.25e-12)
    with pytest.raises(MeasureError):
        edges(tt, vv, 0.35, "rise")


def test_read_wrdata_refuses_time_going_backwards_and_unequal_scales(tmp_path):
    path = tmp_path / "back.txt"
    t = np.array([0.0, 2e-12, 1e-12, 3e-12])
    np.savetxt(path, np.column_stack([t, t]))
    with pytest.raises(MeasureError, match="backwards"):
        read_wrdata(path, 1)
    path = tmp_path / "scale.txt"
    t = np.array([0.0, 1e-12, 2e-12])
    np.savetxt(path, np.column_stack([t, t, t + 1e-13, t]))
    with pytest.raises(MeasureError, match="scale"):
        read_wrdata(path, 2)
    path = tmp_path / "one.txt"
    np.savetxt(path, np.column_stack([[1e-12, 1e-12], [0.0, 1.0]]))
    with pytest.raises(MeasureError):
        read_wrdata(path, 1)
    path = tmp_path / "nan.txt"
    path.write_text("0 0\n1e-12 nan\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, 1)


def test_sign_magnitude_codes_known_values():
    vdd = 0.7
    hi, lo = vdd, 0.0
    # +5 (S=1, 00101), -18 (S=0, 10010), +31, 0
    s = np.array([hi, lo, hi, lo])
    d4 = np.array([lo, hi, hi, lo])
    d3 = np.array([lo, lo, hi, lo])
    d2 = np.array([hi, lo, hi, lo])
    d1 = np.array([lo, hi, hi, lo])
    d0 = np.array([hi, lo, hi, lo])
    codes = sign_magnitude_codes([s, d4, d3, d2, d1, d0], vdd)
    assert list(codes) == [5, -18, 31, 0]
    # the bit order matters: D0 first would read +5 as +20
    swapped = sign_magnitude_codes([s, d0, d1, d2, d3, d4], vdd)
    assert list(swapped) == [20, -9, 31, 0]


def test_sign_magnitude_codes_refuse_bad_input():
    vdd = 0.7
    good = [np.array([0.0, 0.7])] * 6
    with pytest.raises(MeasureError):
        sign_magnitude_codes(good[:5], vdd)
    with pytest.raises(MeasureError):
        sign_magnitude_codes(good[:5] + [np.array([0.0, 0.36])], vdd)
    with pytest.raises(MeasureError):
        sign_magnitude_codes(good[:5] + [np.array([0.0, np.nan])], vdd)


def test_first_paired_skips_an_unpaired_start():
    period = 250e-12
    ref = np.arange(6) * period
    # the line gives no edge in the first two cycles: those REF edges cannot be paired
    assert first_paired(ref, ref[2:] + 10e-12, period) == 2
    # FB 200 ps late at the first edge only: REF 0 is unpaired, REF 1 pairs with that FB edge
    late = ref + np.array([200e-12, 10e-12, 10e-12, 10e-12, 10e-12, 10e-12])
    assert first_paired(ref, late, period) == 1
    # twice the period (half a period 250 ps) pairs every edge: a factor of 2 shows
    assert first_paired(2 * ref, 2 * ref + 200e-12, 2 * period) == 0
    assert first_paired(ref, ref + 10e-12, period) == 0


def test_first_paired_refuses_an_unpaired_end_and_no_edges():
    period = 250e-12
    ref = np.arange(4) * period
    fb = ref + np.array([10e-12, 10e-12, 10e-12, 130e-12])
    with pytest.raises(MeasureError):
        first_paired(ref, fb, period)
    with pytest.raises(MeasureError):
        first_paired(ref, np.array([]), period)
    with pytest.raises(MeasureError):
        first_paired(ref, fb, -period)
