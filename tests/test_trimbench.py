"""Tests of the measurement helpers of benches quad and duty (benches/trimbench.py): the settled
detector estimate, the comparator's trip, the detector modes' quantities, the edge model, the
plan of segments and the dither's ends. Known answers, both orders, garbled input."""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import trimbench as tb  # noqa: E402
from kniq.measure import MeasureError  # noqa: E402

T = tb.PERIOD
VDD = 0.7


def square(t, rise, fall):
    """A 0/VDD waveform rising at rise + n T and falling at fall + n T (fall after rise, within a
    period), 10 ps linear edges centred on those times."""
    pts_t, pts_v = [-T], [0.0]
    for n in range(int(t[-1] / T) + 2):
        r, f = rise + n * T, fall + n * T
        pts_t += [r - 5e-12, r + 5e-12, f - 5e-12, f + 5e-12]
        pts_v += [0.0, VDD, VDD, 0.0]
    return np.interp(t, pts_t, pts_v)


def phases(dr, df, cycles=12):
    t = np.arange(0, cycles * T, 0.25e-12)
    out = [square(t, k * T / 4 + dr[k] + 20e-12, k * T / 4 + T / 2 + df[k] + 20e-12) for k in range(4)]
    return t, out


def test_x_of_phases_known_answers():
    t, v = phases([0] * 4, [0] * 4)
    x = tb.x_of_phases(t, v, VDD, 2 * T, 8)
    assert x == pytest.approx((0, 0, 0), abs=0.02e-12)
    # PH0 high 2 ps longer (rise -1, fall +1), PH180 2 ps shorter: x0 = +2 ps
    t, v = phases([-1e-12, 0, 1e-12, 0], [1e-12, 0, -1e-12, 0])
    assert tb.x_of_phases(t, v, VDD, 2 * T, 8)[0] == pytest.approx(2e-12, abs=0.02e-12)
    # pair B 3 ps late on every edge: xq = +3 ps, x1 = 0
    t, v = phases([0, 3e-12, 0, 3e-12], [0, 3e-12, 0, 3e-12])
    x = tb.x_of_phases(t, v, VDD, 2 * T, 8)
    assert x[2] == pytest.approx(3e-12, abs=0.02e-12) and x[1] == pytest.approx(0, abs=0.02e-12)
    # a duty-type move of pair B (rise earlier, fall later) leaves xq alone
    t, v = phases([0, -2e-12, 0, -2e-12], [0, 2e-12, 0, 2e-12])
    assert tb.x_of_phases(t, v, VDD, 2 * T, 8)[2] == pytest.approx(0, abs=0.02e-12)


def test_mode_errors_give_their_quantity():
    for mode, index in ((0, 0), (1, 1), (2, 2)):
        e = tb.mode_errors(mode, 3e-12)
        t, v = phases([a for a, _ in e], [b for _, b in e])
        assert tb.x_of_phases(t, v, VDD, 2 * T, 8)[index] == pytest.approx(3e-12, abs=0.03e-12)


def test_settled_estimate_of_a_first_order_approach():
    # int nodes approach a differential of -12 mV with tau = R C; outputs follow closely
    c = 30e-15
    tau = tb.DET_RLOAD * c
    t = np.linspace(0, 2e-9, 4001)
    vd = -12e-3 * (1 - np.exp(-t / tau))
    vp, vn = 0.3 + vd / 2, 0.3 - vd / 2
    est = tb.settled_estimate(t, vp, vn, vp, vn, 0.5e-9, 1.5e-9, c)
    assert est == pytest.approx(-12e-3, rel=0.01)
    with pytest.raises(MeasureError):
        tb.settled_estimate(t, vp, vn, vp, vn, 3e-9, 4e-9, c)
    # at ss the load is 56k x 1.2: the same approach with that tau needs that load to settle it
    r = 1.2 * tb.DET_RLOAD
    vd = -12e-3 * (1 - np.exp(-t / (r * c)))
    vp, vn = 0.3 + vd / 2, 0.3 - vd / 2
    assert tb.settled_estimate(t, vp, vn, vp, vn, 0.5e-9, 1.5e-9, c, r) == pytest.approx(-12e-3, rel=0.01)
    assert tb.settled_estimate(t, vp, vn, vp, vn, 0.5e-9, 1.5e-9, c) != pytest.approx(-12e-3, rel=0.01)


def write_wrdata(path, t, columns):
    data = np.column_stack([x for col in columns for x in (t, col)])
    np.savetxt(path, data)


def test_comparator_trip(tmp_path):
    tck = 1 / tb.FCK_HZ
    t0 = tb.T_START + 2 * tck
    t_up = t0 + tb.CMP_RAMP_CYCLES * tck
    t = np.arange(0, t_up + tck, 5e-12)
    ck = VDD * (np.mod(t - t0 + tck / 4, tck) < tck / 2)
    vd = np.interp(t, [0, t0, t_up], [-tb.CMP_RAMP_V, -tb.CMP_RAMP_V, tb.CMP_RAMP_V])
    trip = 3.1e-3
    edges_ck = t0 + tck / 4 + np.arange(-2, tb.CMP_RAMP_CYCLES + 2) * tck + 3 * tck / 4
    q = np.zeros_like(t)
    for e in edges_ck:
        q = np.where(t >= e, VDD * (np.interp(e, t, vd) > trip), q)
    write_wrdata(tmp_path / "c.txt", t, [ck, q, 0.3 + vd / 2, 0.3 - vd / 2])
    found, (below, above) = tb.comparator_trip(tmp_path / "c.txt", VDD, t0, t_up)
    step = 2 * tb.CMP_RAMP_V / tb.CMP_RAMP_CYCLES
    assert below < trip < above and abs(found - trip) <= step
    # a comparator that never flips cannot give a trip
    write_wrdata(tmp_path / "d.txt", t, [ck, np.zeros_like(t), 0.3 + vd / 2, 0.3 - vd / 2])
    with pytest.raises(MeasureError):
        tb.comparator_trip(tmp_path / "d.txt", VDD, t0, t_up)


class Fake:
    def __init__(self, s=(0, 0, 0, 0), g=(0, 0, 0, 0), duty=(0.5,) * 4, r=(0,) * 4, f=(0,) * 4):
        self.s, self.g, self.duty, self.r_off, self.f_off = list(s), list(g), list(duty), list(r), list(f)


def test_edge_model_moves_and_wrap():
    base = Fake()
    m = tb.EdgeModel(base)
    # duty DAC +8: each phase's rise 4 ps earlier, fall 4 ps later; one offset wraps round T
    seg = Fake(r=(-4e-12, -4e-12, -4e-12, T - 4e-12), f=(4e-12,) * 4)
    m.add_moved(seg, Fake(), (8, 8, 8, 8, 0))
    assert m.shift(3, (8, 8, 8, 8, 0))[0] == pytest.approx(-4e-12)
    assert m.shift(0, (4, 0, 0, 0, 0)) == pytest.approx((-2e-12, 2e-12))
    # x0 grows by the high-time change of PH0 (+4 ps at code 4) against PH180 (code -4: -4 ps)
    x = m.x((4, 0, -4, 0, 0))
    assert x[0] == pytest.approx(4e-12) and x[2] == pytest.approx(0)
    with pytest.raises(tb.BenchError):
        m.add_moved(seg, Fake(), (8, 0, 0, 0, 4))


def test_plan_and_dither_ends():
    starts, windows, stop = tb.plan([2 * T, 2 * T], T)
    assert windows[0] == (tb.T_SETTLE0, tb.T_SETTLE0 + 2 * T)
    assert starts[1] == pytest.approx(windows[0][1] + T)
    assert windows[1][0] == pytest.approx(starts[1] + T) and stop == pytest.approx(windows[1][1] + T)
    assert tb.dither_ends([(3, -2, 5), (4, -1, 5)]) == ((3, -2, 5), (4, -1, 5))
    assert tb.dither_ends([(4, -2, 5), (3, -1, 5)]) == ((3, -2, 5), (4, -1, 5))
    assert tb.dac_codes((3, -2, 5)) == (3, -2, -3, 2, 5)
    assert tb.worse(0.49, 0.505, 0.5) == 0.49 and tb.worse(0.505, 0.49, 0.5) == 0.49


def test_sign_magnitude():
    assert tb.sign_magnitude(5, 5) == (1, [1, 0, 1, 0, 0])
    assert tb.sign_magnitude(-5, 5) == (0, [1, 0, 1, 0, 0])
    assert tb.sign_magnitude(0, 5) == (0, [0] * 5)
    with pytest.raises(tb.BenchError):
        tb.sign_magnitude(32, 5)


def test_next_vctrl_secant_first_step_and_limits():
    window = (0.15, 0.50)
    # a straight line delay(v) = 150 ps - 200 ps/V (v - 0.25): half a period at v = 0.375 V
    line = lambda v: 150e-12 - 200e-12 * (v - 0.25) / 1.0  # noqa: E731
    v, est = tb.next_vctrl([0.25, 0.30], [line(0.25), line(0.30)], window)
    assert est == pytest.approx(0.375) and v == pytest.approx(0.375)
    # the two levels in the other order give the same secant, but 2 STAIR_DV from 0.25 V at most
    v2, est2 = tb.next_vctrl([0.30, 0.25], [line(0.30), line(0.25)], window)
    assert est2 == pytest.approx(0.375) and v2 == pytest.approx(0.35)
    # one level: the first step uses DELAY_SLOPE (-0.2 ns/V): 10 ps too slow -> +50 mV
    v3, est3 = tb.next_vctrl([0.30], [135e-12], window)
    assert est3 == pytest.approx(0.30 + 10e-12 / 0.2e-9) and v3 == pytest.approx(0.35)
    # clamped to the pump's window
    v4, est4 = tb.next_vctrl([0.17, 0.16], [110e-12, 112e-12], window)
    assert est4 < 0.15 and v4 == pytest.approx(0.15)
    # a delay that rises with VCTRL is no line to lock: it raises
    with pytest.raises(MeasureError):
        tb.next_vctrl([0.25, 0.30], [120e-12, 130e-12], window)


class FakeCorner:
    vdd = VDD
    dac_bits = 5


def test_code_and_band_levels_are_complements():
    lv = tb.code_levels(FakeCorner, (5, -3, 0, 31, -31))
    # kit inverters turn each source round: a 1 bit is a 0 V source
    assert lv["A_S"] == 0.0 and lv["A_D0"] == 0.0 and lv["A_D1"] == VDD and lv["A_D2"] == 0.0
    assert lv["B_S"] == VDD and lv["B_D0"] == 0.0 and lv["B_D1"] == 0.0 and lv["B_D2"] == VDD
    assert all(lv[f"C_D{k}"] == VDD for k in range(5)) and lv["C_S"] == VDD
    assert all(lv[f"D_D{k}"] == 0.0 for k in range(5)) and lv["D_S"] == 0.0
    assert all(lv[f"Q_D{k}"] == 0.0 for k in range(5)) and lv["Q_S"] == VDD
    assert len(lv) == 30
    bl = tb.band_levels(FakeCorner, 5)
    assert bl == {"B0": 0.0, "B1": VDD, "B2": 0.0, "B3": VDD}
    with pytest.raises(tb.BenchError):
        tb.code_levels(FakeCorner, (32, 0, 0, 0, 0))


def taps_and_phases(delay, dr, df, cycles=6):
    """t0p rising at 20 ps + n T, t4p `delay` later; the phases as in phases()."""
    t, ph = phases(dr, df, cycles)
    t0 = square(t, 20e-12, 20e-12 + T / 2)
    t4 = square(t, 20e-12 + delay, 20e-12 + delay + T / 2)
    return t, [t0, t4] + ph


def test_segment_kinds():
    dr, df = (1e-12, -2e-12, 0, 3e-12), (0, 1e-12, -1e-12, 2e-12)
    t, v = taps_and_phases(128e-12, dr, df)
    full = tb.Segment(t, v, VDD, T, 2, "all")
    assert full.delay == pytest.approx(128e-12, abs=0.02e-12)
    assert full.s[0] == pytest.approx(dr[1] - dr[0], abs=0.02e-12)
    assert full.s[3] == pytest.approx(dr[0] - dr[3], abs=0.02e-12)
    assert full.duty[1] == pytest.approx((T / 2 + df[1] - dr[1]) / T, abs=1e-4)
    # delay only: no spacing is asked for, so a short record (one cycle and the T4 edges) measures
    short = t <= 2 * T + 0.75 * T
    d = tb.Segment(t[short], [x[short] for x in v], VDD, T, 1, "delay")
    assert d.delay == pytest.approx(128e-12, abs=0.02e-12) and not hasattr(d, "s")
    # edge places only, right up to the window's end
    short = t <= 2 * T + 0.1 * T
    o = tb.Segment(t[short], [x[short] for x in v], VDD, T, 1, "offsets")
    for k in range(4):
        assert tb.wrap(o.r_off[k] - full.r_off[k]) == pytest.approx(0, abs=0.02e-12)
    assert tb.wrap(o.r_off[1] - o.r_off[0]) == pytest.approx(T / 4 + dr[1] - dr[0], abs=0.02e-12)
    # the same short record cannot give spacings: it raises
    with pytest.raises(MeasureError):
        tb.Segment(t[short], [x[short] for x in v], VDD, T, 1, "all")
    with pytest.raises(tb.BenchError):
        tb.Segment(t, v, VDD, T, 1, "spacings")
