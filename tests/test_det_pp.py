"""Tests of bench det_pp's measurement and stimulus code (benches/det_pp.py): the trip fit, the
phases' figures, the settling time and the segments' phase sources. Known answers, both signs,
garbled input."""

import pathlib
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import det_pp as dp  # noqa: E402
from kniq.measure import MeasureError  # noqa: E402

PS = 1e-12
T = dp.PERIOD
VDD = 0.7


def test_fit_trip_known_answers_both_signs():
    x = np.array([-4, 0, 4]) * PS
    g, x0 = dp.fit_trip(x, 5e9 * (x - 1 * PS))
    assert g == pytest.approx(5e9)
    assert x0 == pytest.approx(1 * PS)
    g, x0 = dp.fit_trip(x[::-1], -8e9 * (x[::-1] + 2.5 * PS))
    assert g == pytest.approx(-8e9)
    assert x0 == pytest.approx(-2.5 * PS)


def test_fit_trip_refuses_garbled_input():
    with pytest.raises(MeasureError):
        dp.fit_trip([1 * PS], [1e-3])
    with pytest.raises(MeasureError):
        dp.fit_trip([1 * PS, 1 * PS], [1e-3, 2e-3])
    with pytest.raises(MeasureError):
        dp.fit_trip([1 * PS, 2 * PS], [1e-3, np.nan])
    with pytest.raises(MeasureError):
        dp.fit_trip([1 * PS, 2 * PS], [1e-3, 1e-3])
    with pytest.raises(MeasureError):
        dp.fit_trip([1 * PS, 2 * PS, 3 * PS], [1e-3, 2e-3])


def waves(segs, t_stop, step=0.25 * PS):
    t = np.arange(0, t_stop, step)
    out = []
    for k in range(4):
        pts = dp.phase_points(k, segs, t_stop, VDD)
        out.append(np.interp(t, [p[0] for p in pts], [p[1] for p in pts]))
    return t, out


def test_phase_sources_and_figures_known_answers():
    segs = [dp.seg(0), dp.seg(2, dr=(0, 2, 0, 0), dh=(3, 0, 0, 0)), dp.seg(3, dr=(0, 0, -1.5, 0), dh=(0, 0, 0, -2))]
    t, v = waves(segs, dp.seg_start(3))
    h, s, g = dp.phase_figures(t, v, VDD, dp.seg_window(0)[0])
    assert np.array(h) / PS == pytest.approx([0, 0, 0, 0], abs=0.01)
    assert np.array(s) / PS == pytest.approx([0, 0, 0, 0], abs=0.01)
    h, s, g = dp.phase_figures(t, v, VDD, dp.seg_window(1)[0])
    assert np.array(h) / PS == pytest.approx([3, 0, 0, 0], abs=0.01)
    assert np.array(s) / PS == pytest.approx([2, -2, 0, 0], abs=0.01)
    # falling spacing PH0 -> PH90: the rising one plus h(PH90) - h(PH0)
    assert g[0] / PS == pytest.approx(2 - 3, abs=0.01)
    h, s, g = dp.phase_figures(t, v, VDD, dp.seg_window(2)[0])
    assert np.array(h) / PS == pytest.approx([0, 0, 0, -2], abs=0.01)
    assert np.array(s) / PS == pytest.approx([0, -1.5, 1.5, 0], abs=0.01)


def test_phase_figures_refuse_missing_phase():
    segs = [dp.seg(0)]
    t, v = waves(segs, dp.seg_start(1))
    with pytest.raises(MeasureError):
        dp.phase_figures(t, v[:3], VDD, dp.seg_window(0)[0])
    with pytest.raises(MeasureError):
        dp.phase_figures(t, [v[0], v[1], v[2], np.zeros_like(t)], VDD, dp.seg_window(0)[0])


def test_sel_source_steps_at_segment_starts():
    segs = [dp.seg(1), dp.seg(2), dp.seg(3)]
    for bit, want in ((0, [1, 0, 1]), (1, [0, 1, 1])):
        pts = dp.sel_points(segs, bit, VDD, dp.seg_start(3))
        tt = [p[0] for p in pts]
        vv = [p[1] for p in pts]
        for i, w in enumerate(want):
            mid = (dp.seg_start(i) + dp.seg_start(i + 1)) / 2
            assert np.interp(mid, tt, vv) == pytest.approx(w * VDD)


def test_settle_time_known_answer_and_factor_two():
    t = np.arange(0, 20e-9, 1 * PS)
    t_step = 4e-9
    ripple = 2e-3 * np.sin(2 * np.pi * t / (T / 2))
    for tau in (1e-9, 2e-9):
        y = np.where(t < t_step, 0.0, -0.05 * (1 - np.exp(-(t - t_step) / tau))) + ripple
        # 10 % of the step: tau ln 10, and the one-period running mean lags by half a period
        assert dp.settle_time(t, y, t_step) == pytest.approx(tau * np.log(10) + T / 2, abs=0.05e-9)


def test_settle_time_refuses_flat_or_misplaced():
    t = np.arange(0, 10e-9, 1 * PS)
    with pytest.raises(MeasureError):
        dp.settle_time(t, np.zeros_like(t), 4e-9)
    with pytest.raises(MeasureError):
        dp.settle_time(t, np.ones_like(t), 9.9e-9)


def test_quantity_picks_duty_or_spacing():
    h = [1, 2, 3, 4]
    s = [10, 20, 30, 40]
    assert [dp.quantity(m, 2, h, s) for m in range(4)] == [3, 3, 30, 30]


def test_deck_body_keeps_circuit_and_drops_sources():
    body = dp.deck_body()
    assert "xdut ph0 ph90 sel0 sel1 dp0 dn0 vbncp vddet 0 kniq_qdet_pp" in body
    low = body.lower()
    for gone in ("vg0 g0", "vsel0", ".tran", ".meas", ".control", ".include"):
        assert gone not in low
    assert "vgck gck" in low and "vgen gen" in low


# ---- mismatch on one device group (--part groups) ----

CELL_TEXT = dp.CELL.read_text()
KIT = """* two kit cells
.subckt INVx1_ASAP7_75t_R VSS VDD A Y
NM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3 $x=0.1 $y=0.2
NM1 Y A VDD VDD pmos_rvt L=2e-08 nfin=3 $x=0.1 $y=0.3
.ends
.subckt NAND2xp5_ASAP7_75t_R VSS VDD A B Y
NM0 Y A n1 VSS nmos_rvt L=2e-08 nfin=1
.ends
"""


def cell_devices(text):
    block = dp.subckt_block(text, "kniq_qdet_pp")
    return [ln for ln in block[1:-1] if ln[:1] in "Nn"]


def test_device_groups_partition_the_cell():
    devices = cell_devices(CELL_TEXT)
    counts = {}
    for ln in devices:
        g = dp.device_group(ln)
        counts[g] = counts.get(g, 0) + 1
    assert None not in counts
    total = 0
    for g in dp.GROUPS[:-1]:
        text, kits, n = dp.group_cell(CELL_TEXT, g)
        assert n == counts.get(g, 0)
        total += n
        assert text.splitlines()[0].startswith(f".subckt kniq_qdet_pp_{g} ")
        assert text.splitlines()[-1] == f".ends kniq_qdet_pp_{g}"
        # the group's devices carry delvtrand, no other device does
        for ln in text.splitlines()[1:-1]:
            if ln[:1] in "Nn":
                assert ("delvtrand" in ln) == (dp.device_group(ln.split(" delvtrand")[0]) == g), ln
    assert total == len(devices)
    assert counts["pair"] == 7                      # two bottom, four top, the tail


def test_group_cell_moves_kit_instances_to_copies():
    text, kits, n = dp.group_cell(CELL_TEXT, "complement")
    assert kits == [] and n == 8                     # four hand-written inverters
    assert re.search(r"^Ninv_a_n pa_b PA VSS VSS nmos_lvt l=20n nfin=12 delvtrand=", text, re.M)
    assert "xsel0_b VSS VDD SEL0 s0b INVx1_ASAP7_75t_R\n" in text + "\n"
    text, kits, _ = dp.group_cell(CELL_TEXT, "select")
    assert kits == ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"]
    assert re.search(r"^Ninv_a_n pa_b PA VSS VSS nmos_lvt l=20n nfin=12$", text, re.M)
    assert "xq3_b VSS VDD s1 s0 q3b NAND2xp5_ASAP7_75t_R_mm" in text
    text, kits, _ = dp.group_cell(CELL_TEXT, "pair")
    assert kits == []


def test_device_group_refuses_unknown_device():
    with pytest.raises(dp.BenchError):
        dp.device_group("Nextra a b c d nmos_lvt l=20n nfin=2")
    with pytest.raises(dp.BenchError):
        dp.device_group("xbuf VSS VDD a b BUFx2_ASAP7_75t_R")
    assert dp.device_group("Rload_p VDD int_p {56k*r_scale}") is None
    assert dp.device_group("* Nbot_p in a comment") is None


def test_mismatched_copy_renames_and_refuses_missing():
    text, n = dp.mismatched_copy(KIT, "INVx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R_mm")
    assert n == 2
    assert text.startswith(".subckt INVx1_ASAP7_75t_R_mm VSS VDD A Y")
    assert text.endswith(".ends INVx1_ASAP7_75t_R_mm")
    # the parameter before the kit's $ comment, the 3-fin sigma
    assert "nfin=3 delvtrand={agauss(0, 0.011547, 1)} $x=0.1" in text
    with pytest.raises(dp.BenchError):
        dp.mismatched_copy(KIT, "INVx2_ASAP7_75t_R", "x")
    with pytest.raises(dp.BenchError):
        dp.mismatched_copy(KIT + KIT, "INVx1_ASAP7_75t_R", "x")
    with pytest.raises(dp.BenchError):
        dp.mismatched_copy(".subckt INVx1_ASAP7_75t_R A\nNM0 a b c d nmos_rvt nfin=1\n", "INVx1_ASAP7_75t_R", "x")


def test_group_assignment_rotates_every_group_over_every_slice():
    seen = set()
    for seed in range(1, 5):
        a = dp.group_assignment(seed)
        assert sorted(a.values()) == sorted(dp.GROUPS)
        seen.update(a.items())
    assert len(seen) == 16
    assert dp.group_assignment(1) == dp.group_assignment(5)
    assert dp.group_assignment(1) != dp.group_assignment(2)


def test_assign_cells_rewrites_slices_and_comparator():
    body = dp.deck_body()
    a = {0: "pair", 1: "comparator", 2: "select", 3: "complement"}
    out = dp.assign_cells(body, a)
    assert "xdut ph0 ph90 sel0 sel1 dp0 dn0 vbncp vddet 0 kniq_qdet_pp_pair" in out
    assert "xs1 ph90 ph180 sel0 sel1 dp1 dn1 vbncp vddet 0 kniq_qdet_pp\n" in out
    assert "xcmp1 dp1 dn1 ck q1 vdcmp 0 kniq_cmp_mm" in out
    assert "xcmp0 dp0 dn0 ck q0 vdcmp 0 kniq_cmp\n" in out
    assert "xs3 ph270 ph0 sel0 sel1 dp3 dn3 vbncp vddet 0 kniq_qdet_pp_complement" in out
    with pytest.raises(dp.BenchError):
        dp.assign_cells(body.replace("xcmp2 ", "xcmpx "), a)


def test_three_loop_spacings_known_answer_and_refusals():
    got = dp.three_loop_spacings([0.5 * PS, -0.2 * PS, 0.1 * PS, 9 * PS])
    assert np.array(got) / PS == pytest.approx([0.5, -0.2, 0.1, -0.4])
    got = dp.three_loop_spacings([-1 * PS, -1 * PS, -1 * PS, 0])
    assert got[3] / PS == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        dp.three_loop_spacings([1 * PS, 2 * PS, 3 * PS])
    with pytest.raises(MeasureError):
        dp.three_loop_spacings([1 * PS, np.nan, 3 * PS, 0])


# ---- the mismatch plan's order against the settled estimate's lean ----

GAINS = {0: 5.3e9, 1: -5.4e9, 2: 9.1e9, 3: -9.0e9}       # V/s, the modes' gains (signs as measured)


def ideal_quantities(sg):
    """(h, s, xq) of a segment's stimulus: h the high-time errors, s the rising spacings k -> k+1,
    xq the XOR's quantity s + (h_k+1 - h_k) / 2."""
    h = list(sg["dh"])
    s = [sg["dr"][(k + 1) % 4] - sg["dr"][k] for k in range(4)]
    return h, s, [s[k] + (h[(k + 1) % 4] - h[k]) / 2 for k in range(4)]


def leaning_points(segs, trips, c):
    """Points as measure() gives them, from a plant whose estimate of each segment leans with the
    step from the segment before: est = y + c (est_before - y), y = g (x - trip) per slice (the
    first segment follows the warm-up at its own value)."""
    points, before = [], None
    for sg in segs:
        h, s, xq = ideal_quantities(sg)
        y = [GAINS[sg["sel"]] * (dp.quantity(sg["sel"], k, h, xq) - trips[sg["sel"]][k]) for k in range(4)]
        est = y if before is None else [y[k] + c * (before[k] - y[k]) for k in range(4)]
        points.append((sg, (h, s, est, xq)))
        before = est
    return points


def chopped(points, k):
    tr = dp.trips_by(points, k, "mm", xor=True)
    return (tr[0][1] + tr[1][1]) / 2, (tr[2][1] + tr[3][1]) / 2


# trips at the sweeps' centre: duty 0, the spacing modes the top pair's lag with opposite signs in
# SEL 2 and 3 (a lean that scales the two-point gain moves neither chopped mean)
CENTRED = {0: [0.0] * 4, 1: [0.0] * 4, 2: [3.6 * PS, 3.2 * PS, 4.0 * PS, 3.5 * PS],
           3: [-3.6 * PS, -3.2 * PS, -4.0 * PS, -3.5 * PS]}
# unequal trips on every slice and mode
UNEQUAL = {0: [0.3, -0.5, 1.1, 0.0], 1: [0.5, -0.1, 0.7, 0.4],
           2: [3.6, 3.1, 4.0, 3.3], 3: [-3.4, -3.9, -3.0, -3.7]}
UNEQUAL = {m: [x * PS for x in v] for m, v in UNEQUAL.items()}


def old_plan(sign=1):
    """The mismatch plan of commit 46244ec (no lead-in; SEL 2's first point after SEL 1's last)."""
    out = []
    for sel, order in ((0, (-3, 3)), (1, (3, -3))):
        out += [dp.seg(sel, dh=(v * sign,) * 4, tag="mm") for v in order]
    for sel, order in ((2, (-3, 3)), (3, (3, -3))):
        out += [dp.seg(sel, dr=(0, u * sign, 0, u * sign), tag="mm") for u in order]
    return out


@pytest.mark.parametrize("sign", (1, -1))
@pytest.mark.parametrize("c", (-0.12, 0.1))
def test_mismatch_plan_cancels_a_leaning_estimate(sign, c):
    segs = dp.mismatch_plan(sign)
    tags = [s["tag"] for s in segs]
    assert tags.count("mm") == 8 and tags.count("lead") == 2
    points = leaning_points(segs, CENTRED, c)
    old = leaning_points(old_plan(sign), CENTRED, c)
    worst_old = 0.0
    for k in range(4):
        duty, xor = chopped(points, k)
        assert duty / PS == pytest.approx(0.0, abs=0.03)
        assert xor / PS == pytest.approx(0.0, abs=0.03)
        worst_old = max(worst_old, abs(chopped(old, k)[1]) / PS)
    # the old order, same plant: the spacing modes' chopped trip leans by tenths of a ps
    assert worst_old > 0.25


def test_mismatch_plan_exact_without_a_lean_both_orders():
    for sign in (1, -1):
        points = leaning_points(dp.mismatch_plan(sign), UNEQUAL, 0.0)
        for k in range(4):
            tr = dp.trips_by(points, k, "mm", xor=True)
            for m in range(4):
                assert tr[m][0] == pytest.approx(GAINS[m])
                assert tr[m][1] / PS == pytest.approx(UNEQUAL[m][k] / PS, abs=1e-9)


def test_mismatch_plan_precedes_each_pair_by_its_last_output():
    segs = dp.mismatch_plan()
    ys = [p[1][2] for p in leaning_points(segs, CENTRED, 0.0)]
    for mode in range(4):
        idx = [i for i, s in enumerate(segs) if s["sel"] == mode and s["tag"] == "mm"]
        assert len(idx) == 2 and idx[1] == idx[0] + 1 and idx[0] > 0
        before, last = ys[idx[0] - 1], ys[idx[1]]
        for k in range(4):                       # every slice: same sign, within the gains' 2 %
            assert before[k] * last[k] > 0
            assert before[k] == pytest.approx(last[k], rel=0.03)
    with pytest.raises(ValueError):
        dp.mismatch_plan(0)


# ---- the settled estimate with a fitted node resistance ----

def two_node_waves(currents, r_node, seg_len, cint=30e-15, rflt=40e3, cflt=40e-15, dt=0.5 * PS):
    """r_node: one resistance, or one a segment."""
    """Differential integrating node and output of the detector's load and filter driven by a
    steering current constant over each segment (plus a 4 GHz ripple): C dv/dt = I - v / r_node
    - (v - vo) / rflt, cflt dvo/dt = (v - vo) / rflt, from v = vo = I_0 r_node. Columns as the
    bench writes them (four phases, then vp, vn, op, on of each slice)."""
    n = int(round(len(currents) * seg_len / dt))
    t = np.arange(n) * dt + dp.T_FIRST
    per = int(round(seg_len / dt))
    i_t = np.repeat(currents, per)[:n] * (1 + 0.3 * np.sin(2 * np.pi * t / T))
    r_t = np.repeat(np.broadcast_to(r_node, len(currents)), per)[:n]
    v = np.empty(n)
    vo = np.empty(n)
    v[0] = vo[0] = currents[0] * r_t[0]
    for j in range(n - 1):
        iflt = (v[j] - vo[j]) / rflt
        v[j + 1] = v[j] + dt * (i_t[j] - v[j] / r_t[j] - iflt) / cint
        vo[j + 1] = vo[j] + dt * iflt / cflt
    cm = 0.3
    cols = [np.zeros(n)] * 4
    for k in range(4):
        cols += [cm + v / 2, cm - v / 2, cm + vo / 2, cm - vo / 2]
    return t, cols


def test_node_resistance_fit_recovers_settled_outputs():
    currents = np.array([-0.6, 0.8, -0.2, 1.4, -1.2]) * 1e-6
    r_node = 37e3
    old_settle = dp.SETTLE
    try:
        dp.SETTLE = 12
        seg_len = dp.seg_periods() * T
        t, cols = two_node_waves(currents, r_node, seg_len)
        outs, r = dp.settled_outputs(t, cols, [0] * len(currents), 30e-15, 56e3, 40e3)
        assert r[0] == pytest.approx(r_node, rel=0.03)
        for i, want in enumerate(currents * r_node):
            assert outs[i][0] == pytest.approx(want, abs=0.3e-3)
            assert outs[i][3] == pytest.approx(want, abs=0.3e-3)
        # two modes with their own resistances (one fit a mode), in either order
        sels = [0, 0, 2, 2, 0, 2]
        cur = np.array([-0.6, 0.8, -1.2, 1.4, -0.2, 0.5]) * 1e-6
        for flip in (False, True):
            s = [2 - x for x in sels] if flip else sels
            rn = np.array([42e3 if x == 0 else 34e3 for x in s])
            t, cols = two_node_waves(cur, rn, seg_len)
            outs, r = dp.settled_outputs(t, cols, s, 30e-15, 56e3, 40e3)
            assert r[0] == pytest.approx(42e3, rel=0.03) and r[2] == pytest.approx(34e3, rel=0.03)
            for i, want in enumerate(cur * rn):
                assert outs[i][1] == pytest.approx(want, abs=0.3e-3)
        # the load resistor alone in the estimate leans with the step: mV off after a 60 mV step
        i = 3
        m, d = dp.settled_terms(t, *cols[4:8], *dp.seg_window(i), 30e-15, 40e3)
        assert abs(m + 56e3 * d - currents[i] * r_node) > 1.5e-3
    finally:
        dp.SETTLE = old_settle


def test_node_resistance_fit_refuses_garbled_input():
    with pytest.raises(MeasureError):                       # no settling to read
        dp.fit_node_resistance([(0.01, 1e-7), (0.02, 2e-7)], [(0.01, 1e-7), (0.02, 2e-7)], 56e3)
    with pytest.raises(MeasureError):                       # a resistance far off the load's
        dp.fit_node_resistance([(0.0, 1e-6), (0.0, -1e-6)], [(0.5, 0.0), (-0.5, 0.0)], 56e3)
    with pytest.raises(MeasureError):
        dp.fit_node_resistance([(0.0, 1e-6)], [(0.0, 0.0)], 56e3)
    with pytest.raises(MeasureError):
        dp.fit_node_resistance([(0.0, 1e-6), (np.nan, 0.0)], [(0.0, 0.0), (0.0, 0.0)], 56e3)
    # a known answer, both signs of the step
    r = dp.fit_node_resistance([(0.010, 1e-7), (-0.010, -1e-7)], [(0.0137, 0.0), (-0.0137, 0.0)], 56e3)
    assert r == pytest.approx(37e3)
    t = np.arange(0, 1e-9, 1 * PS)
    with pytest.raises(MeasureError):                       # a window with too few samples
        dp.settled_terms(t, t, t, t, t, 2e-9, 3e-9, 30e-15, 40e3)


def test_old_plan_kept_for_rereading_and_reread_refuses_a_foreign_folder(tmp_path):
    assert dp.mismatch_plan_46244ec() == old_plan(1)
    assert dp.PROBE_OF_GROUP_46244EC["complement"] == "{s}.xinv_a.nm0"
    assert dp.PROBE_OF_GROUP["complement"].format(s="xdut") == "xdut.ninv_a_n"
    with pytest.raises(dp.BenchError):
        dp.Reread(tmp_path)
    (tmp_path / "header.spice").write_text(".param vdd=0.70\n.param r_scale=1.0\n")
    with pytest.raises(dp.BenchError):
        dp.Reread(tmp_path)
    (tmp_path / "header.spice").write_text(".param vdd=0.70\n.param r_scale=1.2\n.param c_scale=0.8\n"
                                           ".param c_wire=0.15e-15\n")
    rr = dp.Reread(tmp_path)
    assert rr.vdd == pytest.approx(0.70) and rr.rload == pytest.approx(56e3 * 1.2)
    assert rr.cint == pytest.approx(30e-15 * 0.8 + 0.15e-15)
    with pytest.raises(dp.BenchError):
        rr.chunk("mm_s01", dp.mismatch_plan())


# ---- --part loads: the phases at the buffers' outputs by SEL state


def test_buffered_body_puts_tap_and_buffer_on_every_phase():
    body = dp.buffered_body(dp.deck_body())
    for k in dp.PHASE_NAMES:
        assert re.search(rf"^xtap{k} tin{k} tl{k} bi{k} vdd 0 kniq_tap$", body, re.M)
        assert re.search(rf"^xbuf{k} bi{k} ph{k} vdd 0 kniq_buf$", body, re.M)
        assert re.search(rf"^xd{k}b 0 vdd m{k} tin{k} INVx1_ASAP7_75t_R$", body, re.M)
        assert not re.search(rf"^xd{k}b .*INVx3", body, re.M)
        assert re.search(rf"^Cph{k} ph{k} 0", body, re.M)       # the 8 fF stay on the phase
    with pytest.raises(dp.BenchError):
        dp.buffered_body("\n".join(ln for ln in dp.deck_body().split("\n") if not ln.startswith("xd180b")))


def test_load_reads_known_delays_and_refuse_a_moved_phase():
    segs = [dp.seg(m, tag="loads") for m in (0, 1, 2, 3)]
    t, v = waves(segs, dp.seg_start(4) + T)
    reads = dp.load_reads(t + 20 * PS, v, segs, VDD)       # every edge 20 ps after its source
    assert [r["sel"] for r in reads] == [0, 1, 2, 3]
    for r in reads:
        for q in ("h", "s", "xq"):
            assert np.array(r[q]) / PS == pytest.approx([0] * 4, abs=0.01)
        assert np.array(r["dr"]) / PS == pytest.approx([20] * 4, abs=0.01)
        assert np.array(r["df"]) / PS == pytest.approx([20] * 4, abs=0.01)
    moved = [dp.seg(0, dh=(1, 0, 0, 0), tag="loads")]
    t, v = waves(moved, dp.seg_start(1) + T)
    with pytest.raises(MeasureError):
        dp.load_reads(t + 20 * PS, v, moved, VDD)


def load_read(sel, h, dr=(0, 0, 0, 0), s=(0, 0, 0, 0)):
    """A read of one SEL with high times h (ps, four phases or one for all), consistent xq."""
    h = np.broadcast_to(np.asarray(h, dtype=float), (4,)) * PS
    s = np.asarray(s, dtype=float) * PS
    xq = s + (np.roll(h, -1) - h) / 2
    dr = np.broadcast_to(np.asarray(dr, dtype=float), (4,)) * PS
    return {"sel": sel, "h": list(h), "s": list(s), "xq": list(xq), "dr": list(dr), "df": list(dr)}


def test_loads_summary_known_answer():
    reads = [load_read(0, 0.3, dr=1.0), load_read(1, -0.1, dr=0.0), load_read(2, 0.5, dr=2.0),
             load_read(3, 0.5, dr=2.1), load_read(0, [0.35, 0.3, 0.3, 0.3], dr=1.0)]
    sm = dp.loads_summary(reads)
    assert sm["repeat"] / PS == pytest.approx(0.05)
    # SEL 0 less SEL 1 (SEL 0 read twice: PH0's mean 0.325)
    assert sm["chop"]["duty"]["h"] / PS == pytest.approx([0.425, 0.4, 0.4, 0.4])
    assert sm["chop"]["duty"]["dr"] / PS == pytest.approx([1.0] * 4)
    assert sm["chop"]["spacing"]["h"] / PS == pytest.approx([0] * 4, abs=1e-9)
    assert sm["chop"]["spacing"]["dr"] / PS == pytest.approx([-0.1] * 4)
    assert sm["spread"]["h"] / PS == pytest.approx([0.6] * 4)
    assert sm["spread"]["dr"] / PS == pytest.approx([2.1] * 4)
    # at rest: h(r) - (h(0) + h(1)) / 2, phases 1 to 3 (H = 0.1)
    assert sm["rest_duty"][0][1:] / PS == pytest.approx([0.2] * 3)
    assert sm["rest_duty"][1][1:] / PS == pytest.approx([-0.2] * 3)
    assert sm["rest_duty"][2][1:] / PS == pytest.approx([0.4] * 3)
    assert sm["best_rest"] in (0, 1)
    assert dp.signed_worst([0.1, -0.3, 0.2]) == pytest.approx(-0.3)
    assert dp.signed_worst([0.3, -0.1]) == pytest.approx(0.3)


def test_loads_summary_best_rest_both_orders_and_spacing_consistency():
    base = [load_read(0, 0.3), load_read(1, -0.1)]
    a = dp.loads_summary(base + [load_read(2, 0.1), load_read(3, 0.5)])
    b = dp.loads_summary(base + [load_read(2, 0.5), load_read(3, 0.1)])
    assert a["best_rest"] == 2
    assert b["best_rest"] == 3
    # a phase whose high time is long in every state: the spacing loop's reading of it through
    # the XOR is the duty trim's share, and the rest spacing error is nil
    h = [0.2, 0, 0, 0]
    c = dp.loads_summary([load_read(m, h) for m in range(4)])
    for m in range(4):
        assert c["rest_spacing"][m] / PS == pytest.approx([0] * 4, abs=1e-9)
        assert c["rest_duty"][m] / PS == pytest.approx([0] * 4, abs=1e-9)
    # a rising spacing that differs between the spacing modes: the loop trims their mean
    d = dp.loads_summary([load_read(0, 0), load_read(1, 0), load_read(2, 0, s=(0.2, 0, 0, 0)),
                          load_read(3, 0, s=(-0.1, 0, 0, 0))])
    assert d["rest_spacing"][2][0] / PS == pytest.approx(0.15)
    assert d["rest_spacing"][3][0] / PS == pytest.approx(-0.15)
    assert d["rest_spacing"][0][0] / PS == pytest.approx(-0.05)


def test_loads_summary_refuses_missing_or_garbled():
    full = [load_read(m, 0) for m in range(4)]
    with pytest.raises(MeasureError):
        dp.loads_summary(full[:3])
    bad = [dict(r) for r in full]
    bad[2]["h"] = [0, 0, np.nan, 0]
    with pytest.raises(MeasureError):
        dp.loads_summary(bad)
    bad = [dict(r) for r in full]
    bad[1]["dr"] = [0, 0, 0]
    with pytest.raises(MeasureError):
        dp.loads_summary(bad)
    with pytest.raises(MeasureError):
        dp.loads_summary(full + [load_read(4, 0)])


# ---- --part cmp: the comparator's trip from its decisions on a ramp


def comparator_waves(trip, fck=500e6, n=20, span=10e-3, dt=5 * PS, lag=0.0):
    """A clock, a differential ramp up over n cycles and down over n, and the Q of an ideal
    comparator of the given trip (V) that decides at each clock edge (its Q settles 50 ps later)."""
    per = 1 / fck
    t = np.arange(0, (2 * n + 2) * per, dt)
    ck = VDD * ((t % per) < per / 2)
    vd = np.interp(t, [0, n * per, 2 * n * per], [-span, span, -span])
    q = np.zeros_like(t)
    for k in range(2 * n + 2):
        edge = k * per
        dec = float(np.interp(edge, t, vd) > trip + lag * (1 if k > n else 0))
        q[(t >= edge + 50 * PS) & (t < edge + per + 50 * PS)] = VDD * dec
    return t, ck, vd, q, per


@pytest.mark.parametrize("trip", [2.3e-3, -4.1e-3])
def test_cmp_trips_known_answer_both_signs(trip):
    t, ck, vd, q, per = comparator_waves(trip)
    up, dn = dp.cmp_trips(t, ck, vd, q, VDD, 1 / per, 0.5 * per, 20 * per, 40 * per)
    step = 20e-3 / 20                      # the ramp's step a cycle: the trip is known to half of it
    assert up == pytest.approx(trip, abs=step / 2 + 1e-9)
    assert dn == pytest.approx(trip, abs=step / 2 + 1e-9)


def test_cmp_trips_reads_hysteresis_and_refuses():
    t, ck, vd, q, per = comparator_waves(0.0, lag=-3e-3)
    up, dn = dp.cmp_trips(t, ck, vd, q, VDD, 1 / per, 0.5 * per, 20 * per, 40 * per)
    assert up == pytest.approx(0.0, abs=0.6e-3)
    assert dn == pytest.approx(-3e-3, abs=0.6e-3)
    # a trip outside the ramp: no change on it
    t, ck, vd, q, per = comparator_waves(20e-3)
    with pytest.raises(MeasureError):
        dp.cmp_trips(t, ck, vd, q, VDD, 1 / per, 0.5 * per, 20 * per, 40 * per)
    # Q inverted: the decision turns the wrong way
    t, ck, vd, q, per = comparator_waves(1e-3)
    with pytest.raises(MeasureError):
        dp.cmp_trips(t, ck, vd, VDD - q, VDD, 1 / per, 0.5 * per, 20 * per, 40 * per)
    # a Q that toggles every cycle: more than one change
    with pytest.raises(MeasureError):
        dp.cmp_trips(t, ck, vd, VDD * ((t // per) % 2), VDD, 1 / per, 0.5 * per, 20 * per, 40 * per)


def test_cmp_params_read_from_the_deck_and_refused_when_missing():
    par = dp.cmp_params(dp.CMP_DECK.read_text())
    assert par["fck"] == pytest.approx(500e6)
    assert par["tck0"] == pytest.approx(1e-9)
    assert par["vspan"] == pytest.approx(30e-3)
    assert par["nramp"] == pytest.approx(30)
    with pytest.raises(dp.BenchError):
        dp.cmp_params(".param fck=500meg tck0=1n vspan=30m")


def test_integration_time_known_answer_either_node_and_refusal():
    per = 2e-9
    t = np.arange(0, 6 * per, 1 * PS)
    ck = VDD * ((t % per) < per / 2)
    # latch nodes ramp from each clock edge at 1 V/ns: lat_n in even cycles, lat_p (faster) in odd
    phase = t % per
    cyc = (t // per).astype(int)
    lat_n = np.where(cyc % 2 == 0, np.minimum(phase * 1e9, VDD), 0.0) * (phase < per / 2)
    lat_p = np.where(cyc % 2 == 1, np.minimum(phase * 2e9, VDD), 0.0) * (phase < per / 2)
    got = dp.integration_time(t, ck, lat_n, lat_p, VDD, 0.25, 0.5 * per, 4.5 * per)
    # edges at 1, 2, 3, 4 per: odd cycles 125 ps, even 250 ps
    assert got / PS == pytest.approx((250 + 125 + 250 + 125) / 4, abs=1.5)
    with pytest.raises(MeasureError):
        dp.integration_time(t, ck, np.zeros_like(t), np.zeros_like(t), VDD, 0.25, 0.5 * per, 4.5 * per)


def test_noise_figures_known_answer_and_refusals():
    f = np.logspace(6, 11, 51)
    white = 2e-9
    inoise = white * np.sqrt(1 + 1e8 / f)           # flicker corner at 100 MHz
    gm = 250e-6
    onoise = inoise * gm * 1e3
    w, fl, g = dp.noise_figures(f, inoise, onoise, 1e3)
    assert w == pytest.approx(white * np.sqrt(1.1), rel=1e-3)
    assert fl == pytest.approx(white * np.sqrt(101), rel=1e-3)
    assert g == pytest.approx(gm, rel=1e-6)
    with pytest.raises(MeasureError):
        dp.noise_figures(f[10:], inoise[10:], onoise[10:], 1e3)       # starts above 1 MHz
    bad = inoise.copy()
    bad[5] = 0
    with pytest.raises(MeasureError):
        dp.noise_figures(f, bad, onoise, 1e3)


def test_eval_cell_exposes_the_drains_and_refuses_a_foreign_cell():
    text = (dp.ROOT / "cells" / "kniq_cmp.sp").read_text()
    cell = dp.eval_cell(text)
    assert cell.split("\n")[0] == ".subckt kniq_cmp_eval INP INN CK Q VDD VSS drn_p drn_n"
    assert cell.split("\n")[-1] == ".ends kniq_cmp_eval"
    assert "Nin_p drn_p INP head VDD" in cell
    with pytest.raises(dp.BenchError):
        dp.eval_cell(".subckt kniq_cmp A B\nR1 A B 1k\n.ends kniq_cmp")
