"""Tests of the quadrature and duty benches' measurements (kniq.spacing) and of the mismatch
insertion (kniq.mismatch): known answers, both orders where a worst is picked, garbled input."""

import numpy as np
import pytest

from kniq.measure import MeasureError
from kniq.mismatch import MismatchError, sigma_v, with_mismatch
from kniq.spacing import (duty, line_delay, mean_plus_3sigma, phase_delays, phase_edges, sign_change, spacing_errors,
                          window_edges, worst_over_phases)

T = 250e-12
VDD = 0.7


def rises_with(offsets, cycles=10):
    """Rising edges of four phases at k T/4 + offsets[k] in each cycle."""
    return [np.arange(cycles) * T + k * T / 4 + offsets[k] for k in range(4)]


def test_spacing_known_answer():
    # PH90 late by 2 ps: PH0 -> PH90 is +2 ps, PH90 -> PH180 is -2 ps, the others 0.
    err = spacing_errors(rises_with([0, 2e-12, 0, 0]), T, 8)
    assert err == pytest.approx([2e-12, -2e-12, 0, 0], abs=1e-16)
    # PH0 late by 3 ps: PH270 -> PH0 (next cycle) is +3 ps and PH0 -> PH90 is -3 ps.
    err = spacing_errors(rises_with([3e-12, 0, 0, 0]), T, 8)
    assert err == pytest.approx([-3e-12, 0, 0, 3e-12], abs=1e-16)


def test_spacing_sums_to_zero_and_order_of_edges_does_not_matter():
    rises = rises_with([0.5e-12, -1e-12, 2e-12, 0.25e-12])
    err = spacing_errors(rises, T, 8)
    assert sum(err) == pytest.approx(0, abs=1e-16)
    shuffled = [r[::-1] for r in rises]
    assert spacing_errors(shuffled, T, 8) == pytest.approx(err, abs=1e-18)


def test_spacing_refuses_missing_or_garbled():
    rises = rises_with([0, 0, 0, 0])
    with pytest.raises(MeasureError):
        spacing_errors(rises[:3], T, 8)
    with pytest.raises(MeasureError):
        spacing_errors(rises, T, 20)          # fewer edges than cycles asked
    bad = [r.copy() for r in rises]
    bad[2][4] = np.nan
    with pytest.raises(MeasureError):
        spacing_errors(bad, T, 8)
    gap = [r.copy() for r in rises]
    gap[1] = np.delete(gap[1], 3)             # a missing edge makes a gap over a period
    with pytest.raises(MeasureError):
        spacing_errors(gap, T, 8)


def test_duty_known_answer_and_garbled():
    rise = np.arange(10) * T
    fall = rise + 0.45 * T
    assert duty(rise, fall, T, 8) == pytest.approx(0.45, abs=1e-12)
    assert duty(rise, rise + 0.55 * T, T, 8) == pytest.approx(0.55, abs=1e-12)
    with pytest.raises(MeasureError):
        duty(rise, fall[:5], T, 8)
    with pytest.raises(MeasureError):
        duty(rise[:3], fall, T, 8)


def test_line_delay_averages_both_edges():
    t0r = np.arange(10) * T
    t0f = t0r + T / 2
    total, rising, falling = line_delay(t0r, t0f, t0r + 120e-12, t0f + 130e-12, T, 8)
    assert (total, rising, falling) == pytest.approx((125e-12, 120e-12, 130e-12), abs=1e-18)
    with pytest.raises(MeasureError):
        line_delay(t0r, t0f, t0r[:2] + 120e-12, t0f + 130e-12, T, 8)


def test_window_edges_from_a_waveform():
    t = np.linspace(0, 4 * T, 4001)
    v = VDD * (np.mod(t, T) < T / 2)
    r = window_edges(t, v, VDD / 2, T / 2, 3.5 * T, "rise", "x")
    assert r == pytest.approx([T, 2 * T, 3 * T], abs=0.2e-12)


def test_mean_plus_3sigma_and_worst_both_orders():
    a = [1.0, -1.0, 1.0, -1.0]              # mean 0, sample sigma 2/sqrt(3)
    assert mean_plus_3sigma(a) == pytest.approx(3 * np.std(a, ddof=1))
    assert mean_plus_3sigma([2.0, 2.0]) == pytest.approx(2.0)
    assert mean_plus_3sigma([-2.0, -2.0]) == pytest.approx(2.0)
    table = np.zeros((5, 4))
    table[:, 1] = [1, 2, 3, 4, 5]
    table[:, 3] = [0.5, 0.5, 0.5, 0.5, 0.6]
    worst, k, figs = worst_over_phases(table)
    assert k == 1 and worst == pytest.approx(3 + 3 * np.std([1, 2, 3, 4, 5], ddof=1))
    swapped = table[:, [3, 2, 1, 0]]
    worst2, k2, _ = worst_over_phases(swapped)
    assert k2 == 2 and worst2 == pytest.approx(worst)
    with pytest.raises(MeasureError):
        mean_plus_3sigma([1.0])
    with pytest.raises(MeasureError):
        worst_over_phases(np.zeros((5, 3)))
    with pytest.raises(MeasureError):
        mean_plus_3sigma([1.0, float("nan")])


def test_sign_change():
    assert sign_change([-2, -1, 0, 1, 2], [1, 1, 1, -1, -1]) == (0, 1)
    assert sign_change([3, 4], [1, -1]) == (3, 4)
    with pytest.raises(MeasureError):
        sign_change([0, 1, 2], [1, 1, 1])          # no change: the search must widen
    with pytest.raises(MeasureError):
        sign_change([0, 1, 2], [-1, 1, 1])         # runs away
    with pytest.raises(MeasureError):
        sign_change([0, 2], [1, -1])               # not adjacent
    with pytest.raises(MeasureError):
        sign_change([0, 1, 2, 3], [1, -1, 1, -1])  # not monotonic
    with pytest.raises(MeasureError):
        sign_change([1, 0], [1, -1])               # not increasing
    with pytest.raises(MeasureError):
        sign_change([0, 1], [1, 0])                # not a decision


NETLIST = """.subckt cell A Y VDD VSS
N1 Y A VSS VSS nmos_lvt l=20n nfin=4
N2 Y A VDD VDD pmos_slvt l=20n nfin=1
R1 A Y 1k
.ends cell
.subckt INVx1_ASAP7_75t_R VSS VDD A Y
NM0 N_M0_d N_M0_g VSS VSS nmos_rvt l=2e-08 nfin=3 $x=0.071 $y=0.027
.ends INVx1_ASAP7_75t_R"""


def test_mismatch_on_every_device_before_the_comment():
    text, count = with_mismatch(NETLIST)
    assert count == 3
    lines = text.split("\n")
    assert lines[1].endswith("delvtrand={agauss(0, 0.01, 1)}")
    assert lines[2].endswith("delvtrand={agauss(0, 0.02, 1)}")
    assert lines[3] == "R1 A Y 1k"
    kit = lines[6]
    assert kit.index("delvtrand") < kit.index("$x=")
    assert "agauss(0, 0.011547, 1)" in kit
    assert sigma_v(4) == pytest.approx(0.010)


def test_mismatch_refuses():
    with pytest.raises(MismatchError):
        with_mismatch("R1 a b 1k")                                      # no device
    with pytest.raises(MismatchError):
        with_mismatch("N1 d g s b nmos_lvt l=20n")                      # no nfin
    with pytest.raises(MismatchError):
        with_mismatch("N1 d g s b nmos_lvt l=20n nfin=2 delvtrand=0.01")
    with pytest.raises(MismatchError):
        with_mismatch("N1 d g s b nmos_lvt l=20n\n+ nfin=2")


def square(t, rise, high, period=T, edge=1e-12):
    """A clock at 0 / VDD rising from rise + k period and falling from that plus `high`, each edge a
    ramp of `edge` (so both cross VDD / 2 edge / 2 later: the high time is `high`)."""
    ph = np.mod(t - rise, period)
    return VDD * np.clip(np.minimum(ph, high - ph + edge) / edge, 0, 1)


def test_phase_edges_known_answer():
    t = np.arange(0, 12 * T, 0.1e-12)
    # PH90 rises 2 ps late and is 3 ps longer; the others are ideal at 50 %
    rises = [20e-12, 20e-12 + T / 4 + 2e-12, 20e-12 + T / 2, 20e-12 + 3 * T / 4]
    highs = [T / 2, T / 2 + 3e-12, T / 2, T / 2]
    v = [square(t, r, h) for r, h in zip(rises, highs)]
    s, g, high = phase_edges(t, v, VDD, T, T, 8)
    assert s == pytest.approx([2e-12, -2e-12, 0, 0], abs=0.05e-12)
    # falling edges: PH90 falls 5 ps late
    assert g == pytest.approx([5e-12, -5e-12, 0, 0], abs=0.05e-12)
    assert high == pytest.approx(highs, abs=0.05e-12)
    with pytest.raises(MeasureError):
        phase_edges(t, v[:3], VDD, T, T, 8)
    with pytest.raises(MeasureError):
        phase_edges(t, v, VDD, T, T, 40)          # more cycles than the run holds


def delayed_phases(rise_delay, fall_delay, t0=100e-12, cycles=12, step=0.25e-12, edge=10e-12):
    """Four phases whose rising edges lag t0 + n T + k T/4 by rise_delay[k] and whose falling
    edges lag the same plus T/2 by fall_delay[k] (linear edges of `edge` around each crossing)."""
    t = np.arange(0, t0 + (cycles + 1) * T, step)
    v = []
    for k in range(4):
        pts = [(0.0, 0.0)]
        for n in range(cycles):
            r = t0 + n * T + k * T / 4 + rise_delay[k]
            f = t0 + n * T + k * T / 4 + T / 2 + fall_delay[k]
            pts += [(r - edge / 2, 0.0), (r + edge / 2, VDD), (f - edge / 2, VDD), (f + edge / 2, 0.0)]
        v.append(np.interp(t, [p[0] for p in pts], [p[1] for p in pts]))
    return t, v


def test_phase_delays_known_answer_each_phase_and_edge():
    rise = [30e-12, 31e-12, 32.5e-12, 29e-12]
    fall = [40e-12, 38e-12, 41e-12, 39.5e-12]
    t, v = delayed_phases(rise, fall)
    dr, df = phase_delays(t, v, VDD, 3 * T, T, 5, 100e-12)
    assert np.array(dr) == pytest.approx(rise, abs=1e-15)
    assert np.array(df) == pytest.approx(fall, abs=1e-15)
    # the same window from a start between edges: the first reference at or after it
    dr2, _ = phase_delays(t, v, VDD, 3 * T + 0.4 * T, T, 5, 100e-12)
    assert np.array(dr2) == pytest.approx(rise, abs=1e-15)


def test_phase_delays_refuse_missing_or_garbled():
    t, v = delayed_phases([30e-12] * 4, [30e-12] * 4)
    with pytest.raises(MeasureError):
        phase_delays(t, v[:3], VDD, 3 * T, T, 5, 100e-12)
    with pytest.raises(MeasureError):        # a flat phase: no edge after its references
        phase_delays(t, [v[0], v[1], np.zeros_like(t), v[3]], VDD, 3 * T, T, 5, 100e-12)
    with pytest.raises(MeasureError):        # more cycles than the waveform holds
        phase_delays(t, v, VDD, 3 * T, T, 20, 100e-12)
    with pytest.raises(MeasureError):
        phase_delays(t, v, VDD, 3 * T, T, 0, 100e-12)
