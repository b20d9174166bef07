"""Tests of kniq.actuator (bench act's measurements): known edges, signs, wraps, transfer figures
with a known answer, worst values in both orders, and input that must be refused."""

import numpy as np
import pytest

from kniq.actuator import moves, segment_offsets, staircase_means, transfer, wrap
from kniq.measure import MeasureError

P = 250e-12


def square(rise, high, cycles=6, t0=1e-9, dt=0.1e-12, vdd=0.7):
    """A square wave with sharp edges: rising at t0 + rise + k P, high for `high`."""
    t = np.arange(t0, t0 + (cycles + 1) * P, dt)
    ph = np.mod(t - t0 - rise, P)
    v = np.where(ph < high, vdd, 0.0)
    return t, v


def test_segment_offsets_known_edges():
    t, v = square(40e-12, 130e-12)
    r, f, h = segment_offsets(t, v, 0.35, 1e-9, 1e-9 + 5 * P, P, 3)
    assert r == pytest.approx(40e-12, abs=0.2e-12)
    assert f == pytest.approx(170e-12, abs=0.2e-12)
    assert h == pytest.approx(130e-12, abs=0.2e-12)


def test_moves_signs_and_factor():
    t, v = square(40e-12, 130e-12)
    ref = segment_offsets(t, v, 0.35, 1e-9, 1e-9 + 5 * P, P, 3)
    # rising 3 ps earlier, falling 5 ps later: high time +8 ps
    t2, v2 = square(37e-12, 138e-12)
    seg = segment_offsets(t2, v2, 0.35, 1e-9, 1e-9 + 5 * P, P, 3)
    rise, fall, high = moves(ref, seg, P)
    assert rise == pytest.approx(-3e-12, abs=0.2e-12)
    assert fall == pytest.approx(5e-12, abs=0.2e-12)
    assert high == pytest.approx(8e-12, abs=0.3e-12)


def test_moves_wrap_across_the_period():
    # a rising edge near the end of the period moved past it reads as a small later move
    t, v = square(248e-12, 100e-12, cycles=7)
    ref = segment_offsets(t, v, 0.35, 1e-9, 1e-9 + 6 * P, P, 3)
    t2, v2 = square(252e-12 - P, 100e-12, cycles=7)
    seg = segment_offsets(t2, v2, 0.35, 1e-9, 1e-9 + 6 * P, P, 3)
    rise, _, _ = moves(ref, seg, P)
    assert rise == pytest.approx(4e-12, abs=0.3e-12)
    assert wrap(0.6 * P, P) == pytest.approx(-0.4 * P)
    assert wrap(-0.6 * P, P) == pytest.approx(0.4 * P)


def test_segment_offsets_refuses_lost_edges_and_garbage():
    t, v = square(40e-12, 130e-12)
    with pytest.raises(MeasureError):
        segment_offsets(t, v, 0.35, 1e-9, 1e-9 + 2 * P, P, 5)        # too few edges
    v2 = v.copy()
    v2[(t > 1e-9 + 1.1 * P) & (t < 1e-9 + 2.5 * P)] = 0.7          # a lost low phase
    with pytest.raises(MeasureError):
        segment_offsets(t, v2, 0.35, 1e-9, 1e-9 + 5 * P, P, 3)
    v3 = v.copy()
    v3[10] = np.nan
    with pytest.raises(MeasureError):
        segment_offsets(t, v3, 0.35, 1e-9, 1e-9 + 5 * P, P, 3)
    with pytest.raises(MeasureError):
        segment_offsets(t, v, 0.35, 2e-9, 1e-9, P, 3)                # empty window
    with pytest.raises(MeasureError):
        moves((1, 2), (1, 2, 3), P)


def test_transfer_known_answer():
    codes = [0, 1, 2, 3, 10]
    vals = [0.0, 1.0, 2.5, 3.0, 10.0]            # LSB 1, steps 1, 1.5, 0.5
    x = transfer(codes, vals)
    assert x["lsb"] == pytest.approx(1.0)
    assert x["dnl_max"] == pytest.approx(0.5)
    assert x["dnl_min"] == pytest.approx(-0.5)
    assert x["worst_step_lsb"] == pytest.approx(0.5)
    assert x["monotonic"]
    assert x["steps"] == [(0, 1.0), (1, 1.5), (2, 0.5)]


def test_transfer_worst_in_both_orders_and_sign():
    up = transfer([0, 1, 2, 3], [0.0, 0.2, 1.2, 3.0])   # steps 0.2, 1.0, 1.8: worst first
    down = transfer([0, 1, 2, 3], [0.0, 1.8, 2.8, 3.0])  # steps 1.8, 1.0, 0.2: worst last
    assert up["worst_step_lsb"] == pytest.approx(0.2)
    assert down["worst_step_lsb"] == pytest.approx(0.2)
    # a falling transfer: the LSB is negative and a step that rises is the non-monotonic one
    fall = transfer([3, 2, 1, 0], [0.0, 1.0, 1.9, 3.1])  # given in falling code order
    assert fall["lsb"] == pytest.approx(-3.1 / 3)
    assert fall["monotonic"]
    bad = transfer([0, 1, 2, 3], [3.0, 2.0, 2.1, 0.0])
    assert not bad["monotonic"]
    assert bad["worst_step_lsb"] < 0
    # a flat step is not monotonic
    assert not transfer([0, 1, 2], [0.0, 0.0, 1.0])["monotonic"]
    # a non-monotonic change between codes that are not neighbours counts as well
    assert not transfer([0, 8, 16], [0.0, 2.0, 1.5])["monotonic"]


def test_transfer_refuses():
    with pytest.raises(MeasureError):
        transfer([0], [1.0])
    with pytest.raises(MeasureError):
        transfer([0, 1], [1.0])
    with pytest.raises(MeasureError):
        transfer([0, 0, 1], [1.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        transfer([0, 1], [1.0, float("nan")])
    with pytest.raises(MeasureError):
        transfer([0, 1], [1.0, 1.0])
    with pytest.raises(MeasureError):
        transfer([0, 0.5], [1.0, 2.0])


def test_staircase_means_known_levels():
    t = (np.arange(4000) + 0.5) * 1e-12
    y = np.repeat([0.0, 1e-6, 2e-6, 3e-6], 1000)  # 0, 1, 2, 3 uA holds of 1 ns
    m = staircase_means(t, y, 4, 1e-9, 0.5e-9)
    assert m == pytest.approx([0, 1e-6, 2e-6, 3e-6], abs=1e-12)
    with pytest.raises(MeasureError):
        staircase_means(t, y, 5, 1e-9, 0.5e-9)      # a hold past the end
    with pytest.raises(MeasureError):
        staircase_means(t, y, 4, 1e-9, 2e-9)        # window longer than the hold
    with pytest.raises(MeasureError):
        staircase_means(t[::-1], y, 4, 1e-9, 0.5e-9)


def test_step_ratio_known_answer_and_bad_steps():
    from kniq.actuator import step_ratio
    assert step_ratio([(0, 0.2e-12), (1, 0.4e-12), (2, 0.3e-12)]) == pytest.approx(2.0)
    assert step_ratio([(0, 0.4e-12), (1, 0.2e-12)]) == pytest.approx(2.0)
    assert step_ratio([(0, 0.4e-12), (1, -0.1e-12)]) is None        # a step back: no ratio
    assert step_ratio([(0, 0.4e-12), (1, 0.0)]) is None
    with pytest.raises(MeasureError):
        step_ratio([])
    with pytest.raises(MeasureError):
        step_ratio([(0, float("nan"))])


def test_merge_overlap_takes_each_side_and_checks_the_overlap():
    from kniq.actuator import merge_overlap
    low = {0: (1e-12, 2e-12, 1e-12), 1: (3e-12, 4e-12, 1e-12), 2: (5e-12, 6e-12, 1e-12)}
    high = {1: (3.1e-12, 4e-12, 0.9e-12), 2: (5e-12, 6.05e-12, 1.05e-12), 3: (7e-12, 8e-12, 1e-12)}
    out, diff = merge_overlap(low, high, (1, 2), 0.2e-12)
    assert sorted(out) == [0, 1, 2, 3]
    assert out[2] == low[2] and out[3] == high[3]
    assert diff == pytest.approx(0.1e-12)
    with pytest.raises(MeasureError):
        merge_overlap(low, high, (1, 2), 0.05e-12)      # the runs disagree
    with pytest.raises(MeasureError):
        merge_overlap(low, {3: high[3]}, (1, 2), 1e-12)  # no overlap measured
    with pytest.raises(MeasureError):
        merge_overlap(low, high, (), 1e-12)


def test_shift_table_round_trip(tmp_path):
    """A shift DAC whose rising edge moves 0.3 ps a code earlier and falling edge 0.2 ps: the table
    carries shift 0.25 ps a code and a high time growing 0.1 ps a code, and the trim's plant reads
    back the rising edge's move (0.3 ps a code, earlier positive) and the high time."""
    from kniq.actuator import shift_table_text
    from kniq.trimplant import read_shift_table
    T = 250e-12
    offsets = {c: (100e-12 - 0.3e-12 * (c - 64), 225e-12 - 0.2e-12 * (c - 64), 125e-12 + 0.1e-12 * (c - 64))
               for c in range(128)}
    text = shift_table_text(offsets, 64, T)
    lines = text.splitlines()
    assert lines[0] == "code,rise_ps,fall_ps,high_ps,shift_ps" and len(lines) == 129
    assert lines[1 + 127] == "127,-18.9000,-12.6000,6.3000,15.7500"
    path = tmp_path / "t.csv"
    path.write_text(text)
    vs, vh = read_shift_table(path, 7)
    assert vs[127] == pytest.approx(18.9e-12) and vs[0] == pytest.approx(-19.2e-12)
    assert vh[127] == pytest.approx(6.3e-12) and vh[64] == 0.0
    with pytest.raises(MeasureError):
        shift_table_text({0: offsets[0]}, 64, T)
