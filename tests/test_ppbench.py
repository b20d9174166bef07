"""Tests of the measurement and plant code of benches quad and duty on the per-phase trim
(benches/ppbench.py, benches/quad.py, benches/duty.py): window means, edge places, high times,
the slices' quantities and trips, the plant, the DACs' scales, the dither's ends, the decisions'
check, the worse end, the code drivers, the benches' arguments, the decks' derived tops, the lock
deck's drivers, its charge line and the reading of its output, the trips' secant, refit, run_job's
stop, fallback, choice of end and failures (on fake sessions), and the benches' printing of failed
jobs. Known answers, unequal values whose order matters, garbled input."""

import math
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import duty as duty_bench  # noqa: E402
import ppbench as pb  # noqa: E402
import quad as quad_bench  # noqa: E402
from kniq.measure import MeasureError  # noqa: E402

T = pb.PERIOD
PS = 1e-12


def approx(expected, rel=1e-9, abs=1e-18):
    """pytest.approx with a slack fit for times in s: its default absolute one of 1e-12 is a whole
    ps on the times here, and would pass a value 1 ps off."""
    return pytest.approx(expected, rel=rel, abs=abs)


# ---- window means and edges

def test_mean_over_a_pulse_train_and_its_window():
    t = np.arange(0.0, 3e-9, 0.1e-12)
    i = np.where((t % T) < 25e-12, 10e-6, 0.0)
    assert pb.mean_over(t, i, 1e-9, 1e-9 + 4 * T) == approx(1e-6, rel=3e-3)
    # half a pulse of 20 ps left out changes it: not a mean of the whole record
    assert pb.mean_over(t, i, 1e-9 + 10e-12, 1e-9 + 4 * T) < 0.99e-6


def test_mean_over_refuses_a_window_outside_or_garbled_samples():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        pb.mean_over(t, np.ones(11), 0.5e-9, 2e-9)
    bad = np.ones(11)
    bad[3] = np.nan
    with pytest.raises(MeasureError):
        pb.mean_over(t, bad, 0.1e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        pb.mean_over(t[::-1], np.ones(11), 0.1e-9, 0.5e-9)


def test_edge_places_against_the_clock_and_their_sign():
    t_clk = 0.2e-9
    rises = [t_clk + 1e-9 + np.arange(8) * T + d for d in (10 * PS, 72.5 * PS, 135 * PS, -60 * PS)]
    got = pb.edge_places(rises, t_clk, T, 8)
    assert got == approx([10 * PS, 72.5 * PS, 135 * PS, 190 * PS], abs=1e-16)
    # a later edge is a larger place (not the other way round)
    later = pb.edge_places([r + 1 * PS for r in rises], t_clk, T, 8)
    assert all(b - a == approx(1 * PS, abs=1e-16) for a, b in zip(got, later))


def test_rising_places_from_spacings_and_wrap():
    r = pb.rising_places(10 * PS, [1 * PS, -2 * PS, 0.5 * PS, 0.5 * PS], T)
    assert r == approx([10 * PS, 73.5 * PS, 134 * PS, 197 * PS])
    # PH0 just past the wrap: brought back beside the centre, not a period away
    assert pb.rising_places(249 * PS, [0.0] * 4, T, centre=1 * PS)[0] == approx(-1 * PS)
    assert pb.rising_places(1 * PS, [0.0] * 4, T, centre=249 * PS)[0] == approx(251 * PS)
    with pytest.raises(MeasureError):
        pb.rising_places(math.nan, [0.0] * 4, T)
    with pytest.raises(MeasureError):
        pb.rising_places(0.0, [0.0] * 3, T)


def test_edge_places_refuse_too_few_or_wandering_edges():
    r = 1e-9 + np.arange(8) * T
    with pytest.raises(MeasureError):
        pb.edge_places([r[:5]] * 4, 0.0, T, 8)
    w = r.copy()
    w[4] += 0.4 * T
    with pytest.raises(MeasureError):
        pb.edge_places([w] * 4, 0.0, T, 8)


def test_high_times_known_and_unequal():
    r = 1e-9 + np.arange(9) * T
    highs = (125 * PS, 120 * PS, 130 * PS, 100 * PS)
    got = pb.high_times([r] * 4, [r + h for h in highs], T, 8)
    assert got == approx(list(highs), abs=1e-16)
    with pytest.raises(MeasureError):
        pb.high_times([r[:3]] * 4, [r + 1e-11] * 4, T, 8)


# ---- the slices' quantities and trips

def test_slice_quantities_follow_the_xor_reading():
    h = [125 * PS, 127 * PS, 123 * PS, 125 * PS]
    s = [1 * PS, -2 * PS, 0.5 * PS, 0.5 * PS]
    xd, xx = pb.slice_quantities(h, s, T)
    assert xd == h
    # x_k = s_k + T/4 + (h_{k+1} - h_k)/2: slice 0 sees +1 ps and +1 ps of half the duty difference
    assert xx[0] == approx(62.5 * PS + 1 * PS + 1 * PS)
    assert xx[1] == approx(62.5 * PS - 2 * PS - 2 * PS)
    assert xx[3] == approx(62.5 * PS + 0.5 * PS + 0.0)
    with pytest.raises(MeasureError):
        pb.slice_quantities(h[:3], s, T)
    with pytest.raises(MeasureError):
        pb.slice_quantities(h, [math.nan] * 4, T)


def test_trip_of_nominal_and_secant_gain():
    g = 76e-9 / PS
    # 2 ps above the trip at the nominal gain: 152 nA
    assert pb.trip_of(127 * PS, 152e-9, g)[0] == approx(125 * PS)
    # a chopped state (negative gain): a positive current means x below the trip
    assert pb.trip_of(123 * PS, 152e-9, -g)[0] == approx(125 * PS)
    # the secant of two points gives the true gain (twice the nominal) and the right trip
    trip, gain, secant = pb.trip_of(127 * PS, 304e-9, g, 124 * PS, -152e-9)
    assert gain == approx(2 * g) and secant
    assert trip == approx(125 * PS)
    # points too close: the nominal gain stays
    assert pb.trip_of(127 * PS, 152e-9, g, 127.1 * PS, 160e-9)[1:] == (g, False)


def test_trip_of_refuses_a_wrong_sign_or_garbled_input():
    g = 76e-9 / PS
    # the secant falls (a swapped sign) or is 10 times the nominal: the nominal gain is used
    assert pb.trip_of(127 * PS, 152e-9, g, 124 * PS, 400e-9)[1:] == (g, False)
    assert pb.trip_of(127 * PS, 1520e-9, g, 124 * PS, -760e-9)[1:] == (g, False)
    with pytest.raises(MeasureError):
        pb.trip_of(math.nan, 1e-9, g)
    with pytest.raises(MeasureError):
        pb.trip_of(1e-10, 1e-9, 0.0)


def point(duty=(256,) * 4, shift=(64,) * 4, high=(125 * PS,) * 4, rise=(0, 62.5 * PS, 125 * PS, 187.5 * PS),
          spacing=None, currents=None):
    rise = list(rise)
    if spacing is None:
        spacing = [((rise[(k + 1) % 4] - rise[k] + (T if k == 3 else 0)) - T / 4) for k in range(4)]
    return pb.Point(duty=tuple(duty), shift=tuple(shift), high=list(high), rise=rise, spacing=list(spacing),
                    currents=currents or [[0.0] * 4 for _ in range(4)], lock_current=0.0,
                    pfd_error=0.0, t_from=0.0)


def test_measured_trips_one_point_and_two():
    g = pb.GAIN_A_PER_S
    cur = [[g[0] * 1 * PS, g[1] * 2 * PS, g[2] * 0.5 * PS, g[3] * -0.5 * PS] for _ in range(4)]
    p = point(currents=cur)
    trips, _, _ = pb.measured_trips(p)
    for k in range(4):
        assert trips[k][0] == approx(T / 2 - 1 * PS)
        assert trips[k][1] == approx(T / 2 - 2 * PS)
        assert trips[k][2] == approx(T / 4 - 0.5 * PS)
        assert trips[k][3] == approx(T / 4 + 0.5 * PS)


# ---- the lock's secant

def test_pfd_error_sign():
    ref = 1e-9 + np.arange(8) * T
    assert pb.pfd_error(ref, ref - 2 * PS, T) == approx(-2 * PS)
    assert pb.pfd_error(ref, ref + 1.5 * PS, T) == approx(1.5 * PS)


# ---- the plant

def test_duty_tables_pass_through_bench_acts_ends():
    dh, dr = pb.duty_tables("tt")
    assert dh[256] == 0 and dr[256] == 0
    assert dh[511] == approx(53.87 * PS)
    assert dh[0] == approx(-35.50 * PS)
    assert dr[0] == approx(18.58 * PS)
    assert dh[384] == approx(53.87 * PS * 128 / 255)
    assert all(b > a for a, b in zip(dh, dh[1:]))
    with pytest.raises(KeyError):
        pb.duty_tables("nokit")


def linear_plant(trips, a=(1.0,) * 4, b=(1.0,) * 4, ref=None):
    """A plant with straight DAC tables: duty 0.2 ps of high time a code (rising edge 0.1 ps
    earlier a code), shift 0.4 ps earlier a code with no change of high time."""
    dh = tuple((c - 256) * 0.2 * PS for c in range(512))
    dr = tuple(-(c - 256) * 0.1 * PS for c in range(512))
    vs = tuple((c - 64) * 0.4 * PS for c in range(128))
    vh = (0.0,) * 128
    return pb.BenchPlant(T, ref or point(), dh, dr, vs, vh, list(a), list(b), trips)


def test_plant_phases_and_dets():
    trips = [(T / 2, T / 2, T / 4, T / 4)] * 4
    plant = linear_plant(trips)
    h, r = plant.phases((266, 256, 256, 256), (64, 74, 64, 64))
    assert h[0] == approx(127 * PS)         # +10 duty codes: +2 ps of high time
    assert r[0] == approx(-1 * PS)          # and the rising edge 1 ps earlier
    assert r[1] == approx(62.5 * PS - 4 * PS)   # +10 shift codes: 4 ps earlier
    assert plant.det(0, (266, 256, 256, 256), (64,) * 4) == (1, 0, 0, 0)
    assert plant.det(1, (246, 256, 256, 256), (64,) * 4) == (1, 0, 0, 0)
    # PH90 4 ps earlier: spacing 0 shorter (x_0 below T/4), spacing 1 longer
    assert plant.det(2, (256,) * 4, (64, 74, 64, 64))[:2] == (0, 1)
    assert plant.det(3, (256,) * 4, (64, 74, 64, 64))[:2] == (1, 0)
    with pytest.raises(MeasureError):
        plant.det(4, (256,) * 4, (64,) * 4)


def scales_after_a_move(a0, b0):
    """dac_scales from the middle codes to PH0's duty 300 and shift 80 on a linear plant whose PH0
    duty and shift DACs are a0 and b0 times the tables' (the other phases' codes unchanged)."""
    trips = [(T / 2, T / 2, T / 4, T / 4)] * 4
    plant = linear_plant(trips, a=(a0, 1.0, 1.0, 1.0), b=(b0, 1.0, 1.0, 1.0))
    q = point()
    duty, shift = (300, 256, 256, 256), (80, 64, 64, 64)
    h, r = plant.phases(duty, shift)
    p = point(duty=duty, shift=shift, high=h, rise=r)
    return pb.dac_scales(p, q, (plant.dh, plant.dr, plant.vs, plant.vh), [1.0] * 4, [1.0] * 4)


def test_dac_scales_recover_a_phase_scale():
    a, b = scales_after_a_move(1.5, 0.5)
    assert a[0] == approx(1.5) and b[0] == approx(0.5)
    assert a[1:] == [1.0] * 3 and b[1:] == [1.0] * 3       # codes unchanged: old scales kept


def test_dither_ends_settle_about_the_trips():
    # phases: PH0 high 3 ps long, PH90 rising 2 ps late; slice offsets zero
    trips = [(T / 2, T / 2, T / 4, T / 4)] * 4
    ref = point(high=(128 * PS, 125 * PS, 125 * PS, 125 * PS), rise=(0, 64.5 * PS, 125 * PS, 187.5 * PS))
    plant = linear_plant(trips, ref=ref)
    a, b, slots = pb.dither_ends(plant)
    for end in (a, b):
        h, r = plant.phases(*end)
        assert abs(h[0] - T / 2) <= 0.3 * PS                 # within about one LSB of 0.2 ps
        assert abs(r[1] - r[0] - T / 4) <= 1.0 * PS
    assert a[0][0] < 256                                     # a shorter high time: a lower code
    assert slots > 0


def test_dither_ends_fail_on_a_plant_out_of_range():
    trips = [(T / 2, T / 2, T / 4, T / 4)] * 4
    ref = point(high=(200 * PS, 125 * PS, 125 * PS, 125 * PS))
    with pytest.raises(MeasureError):
        pb.dither_ends(linear_plant(trips, ref=ref), max_slots=256)


def test_check_decisions_finds_a_swapped_sign():
    trips = [(T / 2 - 0.3 * PS, T / 2 + 0.3 * PS, T / 4 - 0.2 * PS, T / 4 + 0.2 * PS)] * 4
    ref = point(high=(126 * PS, 124 * PS, 125.5 * PS, 124.2 * PS), rise=(0, 63.4 * PS, 124.1 * PS, 187.9 * PS))
    plant = linear_plant(trips, ref=ref)
    duty, shift = (260, 250, 256, 258), (64, 66, 63, 64)
    xd, xx = plant.quantities(duty, shift)
    g = pb.GAIN_A_PER_S
    cur = [[g[sel] * ((xd if sel < 2 else xx)[k] - trips[k][sel]) for sel in range(4)] for k in range(4)]
    h, r = plant.phases(duty, shift)
    p = point(duty=duty, shift=shift, high=h, rise=r, currents=cur)
    assert pb.check_decisions(plant, p) == []
    cur[2][0] = -cur[2][0]            # slice 2's SEL 0 decision of the other sign
    assert pb.check_decisions(plant, p) == [(2, 0)]


def test_worse_end_keeps_the_sign_and_the_first_of_a_tie():
    # the value farther from the target, with its sign (not its distance)
    assert pb.worse_end([1.0, -3.0], [-2.0, 2.0], 0.0) == [-2.0, -3.0]
    assert pb.worse_end([0.49, 0.52], [0.51, 0.505], 0.5) == [0.49, 0.52]
    # the farther one below the target in one phase and above it in the other, each end first
    assert pb.worse_end([0.47, 0.505], [0.52, 0.49], 0.5) == [0.47, 0.49]
    # a tie: the first end, whichever it is (order matters here)
    assert pb.worse_end([0.25], [0.75], 0.5) == [0.25]
    assert pb.worse_end([0.75], [0.25], 0.5) == [0.75]


def test_code_bits_offset_binary_and_range():
    bits = pb.code_bits((256, 0, 511, 1), (64, 127, 0, 65))
    assert [bits[f"DU0_{b}"] for b in range(9)] == [0] * 8 + [1]
    assert [bits[f"DU2_{b}"] for b in range(9)] == [1] * 9
    assert bits["DU3_0"] == 1 and bits["DU3_8"] == 0
    assert [bits[f"SH0_{b}"] for b in range(7)] == [0] * 6 + [1]
    assert bits["SH3_0"] == 1 and bits["SH3_6"] == 1
    with pytest.raises(pb.BenchError):
        pb.code_bits((512, 0, 0, 0), (0,) * 4)
    with pytest.raises(pb.BenchError):
        pb.code_bits((0,) * 4, (-1, 0, 0, 0))


def test_control_bits_band_and_sel():
    c = pb.control_bits(2, 3, 2)
    assert [c[f"B{k}"] for k in range(4)] == [0, 1, 0, 0]
    assert [c[f"ICP{k}"] for k in range(4)] == [1, 1, 0, 0]
    assert (c["SEL0"], c["SEL1"], c["PRESET"], c["EN"]) == (0, 1, 0, 1)


def test_bench_arguments():
    assert quad_bench.seed_list([], {}) == list(range(1, 21))
    assert quad_bench.seed_list(["--seeds", "4"], {}) == [1, 2, 3, 4]
    assert quad_bench.seed_list(["--seed-list", "4,2,9,7"], {}) == [4, 2, 9, 7]
    assert quad_bench.seed_list([], {"KNIQ_QUAD_SEEDS": "5"}) == [1, 2, 3, 4, 5]
    for bad in (["--seeds", "1"], ["--seeds", "3"], ["--seed-list", "4,2"], ["--seed-list", "2,2,3,4"],
                ["--seed-list", "a"], ["--x"]):
        with pytest.raises(ValueError):
            quad_bench.seed_list(bad, {})
    assert duty_bench.duty_list([]) == [40, 45, 50, 55, 60]
    assert duty_bench.duty_list(["--duties", "50,40"]) == [50, 40]
    for bad in (["--duties", "90"], ["--duties", "x"], ["--duty"]):
        with pytest.raises(ValueError):
            duty_bench.duty_list(bad)


def test_dac_scales_hold_the_shift_scale_to_its_range():
    a, b = scales_after_a_move(0.1, 0.1)
    assert a[0] == approx(0.1)       # a weak duty DAC is taken
    assert b[0] == 1.0                      # a shift scale under lo_shift is not


def test_print_partial_names_the_failed_job():
    r = pb.JobResult(tag="s07", seed=7, duty_in=0.5, band=2, vctrl=0.2531, lock_current=12e-9,
                     pfd_error=-1.5 * PS, pre=point(high=(120 * PS, 121 * PS, 122 * PS, 123 * PS)))
    r.points_seen.append(point(duty=(260, 250, 256, 256)))
    lines = pb.print_partial(r)
    assert lines[0].startswith("failed job s07: VCTRL 0.253100 V")
    assert "48.000 / 48.400 / 48.800 / 49.200 %" in lines[0]
    assert "point 1 duty 260 250 256 256" in lines[1]
    assert all("=" not in l for l in lines)  # text, never a judged figure


def test_duty_tables_power_and_its_fit():
    dh1, _ = pb.duty_tables("tt", power=1.0)
    dh2, _ = pb.duty_tables("tt", power=2.0)
    assert dh2[511] == approx(dh1[511]) and dh2[0] == approx(dh1[0])   # ends kept
    assert dh2[384] == approx(53.87 * PS * (128 / 255) ** 2)
    assert pb.duty_power("tt", 256, 384, dh2[384]) == approx(2.0, abs=1e-6)
    # from a code below the middle to one further down, both orders of the move's sign
    assert pb.duty_power("tt", 200, 100, dh2[100] - dh2[200]) == approx(2.0, abs=1e-6)
    assert pb.duty_power("tt", 100, 200, dh2[200] - dh2[100]) == approx(2.0, abs=1e-6)
    assert pb.duty_power("tt", 256, 384, -1 * PS) is None          # the wrong sign
    assert pb.duty_power("tt", 200, 300, 1 * PS) is None           # across the middle
    assert pb.duty_power("tt", 256, 384, 60 * PS) is None          # more than any power gives


# ---- the decks' tops, derived from kniq_ana's text

ANA = """.subckt kniq_ana CKP CKN PH0 CKL DET0 ICP0 ICP1 ICP2 ICP3 PRESET EN VDD VSS
+ EARLY EARLY_N FBACT
* a comment line
xline CKP CKN ref ref_n fb fb_n bi0 ckd VDD VSS kniq_line
xpfd ref fb up upb dn dnb EARLY VDD VSS pfd_clr kniq_pfd
xpfdn ref_n fb_n upn upbn dnn dnbn early_n VDD VSS pfd_clr kniq_pfd
xearly_n_load VSS VDD early_n early_n_dummy INVx1_ASAP7_75t_R
xcp up upb dn dnb ICP0 ICP1 ICP2 ICP3 PRESET vctrl vmid vbncp vbpcp VDD VSS kniq_cp
xcpn upn upbn dnn dnbn ICP0 ICP1 ICP2 ICP3 PRESET vctrl vmid vbncp vbpcp VDD VSS kniq_cp
xlcap vctrl VDD VSS kniq_lcap
xbias vctrl EN vbn vbp vbncp vbpcp vmid VDD VSS kniq_bias
xclr_inv VSS VDD PRESET preset_n INVx1_ASAP7_75t_R
xclr_nand VSS VDD EN preset_n pfd_clr NAND2xp5_ASAP7_75t_R
xdumin_rf VSS VDD ref ref_d INVx1_ASAP7_75t_R
xdumld_rf VSS VDD ref_d ref_dd INVx1_ASAP7_75t_R
xdiv ckd CKL VDD VSS kniq_div8
xdumin_fb VSS VDD fb fb_d INVx1_ASAP7_75t_R
xdumld_fb VSS VDD fb_d fb_dd INVx1_ASAP7_75t_R
xdumin_rn VSS VDD ref_n ref_n_d INVx1_ASAP7_75t_R
xdumld_rn VSS VDD ref_n_d ref_n_dd INVx1_ASAP7_75t_R
xdumin_fn VSS VDD fb_n fb_n_d INVx1_ASAP7_75t_R
xdumld_fn VSS VDD fb_n_d fb_n_dd INVx1_ASAP7_75t_R
xact0 VSS VDD fb_dd act0 act0 DFFHQNx1_ASAP7_75t_R
xact1 VSS VDD act0 act1 act1 DFFHQNx1_ASAP7_75t_R
xact2 VSS VDD act1 act2 act2 DFFHQNx1_ASAP7_75t_R
xact3 VSS VDD act2 FBACT FBACT DFFHQNx1_ASAP7_75t_R
xact_dum VSS VDD fb_n_dd act_dum act_dum DFFHQNx1_ASAP7_75t_R
xact_drf VSS VDD ref_dd act_drf act_drf DFFHQNx1_ASAP7_75t_R
xact_drn VSS VDD ref_n_dd act_drn act_drn DFFHQNx1_ASAP7_75t_R
xbuf0 bi0 PH0 VDD VSS kniq_buf
xdet0 PH0 PH0 EN EN detp0 detn0 vbncp VDD VSS kniq_qdet_pp
xcmp0 detp0 detn0 CKL DET0 VDD VSS kniq_cmp
xcmp1 detp0 detn0 CKL DET0 VDD VSS kniq_cmp
xcmp2 detp0 detn0 CKL DET0 VDD VSS kniq_cmp
xcmp3 detp0 detn0 CKL DET0 VDD VSS kniq_cmp
cw_ref ref VSS {c_wire*wire_k}
cw_bi0 bi0 VSS {c_wire*wire_k}
cw_vctrl vctrl VSS {c_wire*wire_k}
.ends kniq_ana
"""


def test_phase_top_drops_the_pumps_capacitor_dividers_and_comparators_and_their_ports():
    text = pb.phase_top(ANA)
    head = text.splitlines()[0].split()
    assert head[:2] == [".subckt", pb.PHASE_TOP]
    assert head[2:] == ["CKP", "CKN", "PH0", "PRESET", "EN", "VDD", "VSS", "EARLY", "EARLY_N"]
    names = {l.split()[0] for l in text.splitlines()[1:-1]}
    # written out here, not read back from phase_top's own list
    assert not names & {"xcp", "xcpn", "xlcap", "xdiv", "xcmp0", "xcmp1", "xcmp2", "xcmp3", "xact0", "xact1",
                        "xact2", "xact3", "xact_dum", "xact_drf", "xact_drn"}
    assert names == {"xline", "xpfd", "xpfdn", "xearly_n_load", "xbias", "xclr_inv", "xclr_nand", "xdumin_rf", "xdumld_rf",
                     "xdumin_fb", "xdumld_fb", "xdumin_rn", "xdumld_rn", "xdumin_fn", "xdumld_fn", "xbuf0",
                     "xdet0", "cw_ref", "cw_bi0", "cw_vctrl"}
    assert "* a comment line" not in text


def test_lock_top_keeps_the_loop_side_and_its_wires_alone():
    text = pb.lock_top(ANA)
    lines = text.splitlines()
    assert lines[0].split()[:2] == [".subckt", pb.LOCK_TOP] and lines[-1] == f".ends {pb.LOCK_TOP}"
    names = [l.split()[0] for l in lines[1:-1]]
    # what lock_top itself decides, written out here (not read back from its own lists): the loop
    # side's blocks and the wires of their nets stay; the line, the loop capacitor, the divider,
    # the buffers, the detector slices, the comparators and the wire of a net only they use go
    kept = {"xpfd", "xpfdn", "xearly_n_load", "xcp", "xcpn", "xbias", "xclr_inv", "xclr_nand", "xdumin_rf", "xdumld_rf",
            "xdumin_fb", "xdumld_fb", "xdumin_rn", "xdumld_rn", "xdumin_fn", "xdumld_fn", "cw_ref", "cw_vctrl"}
    assert set(names) == kept and len(names) == len(kept)
    for dropped in ("xline", "xlcap", "xdiv", "xbuf0", "xdet0", "xcmp0", "xcmp3", "cw_bi0", "xact0", "xact_dum"):
        assert dropped not in names
    # the kept lines are kniq_ana's own, their connections unchanged
    ana = {l.split()[0]: l for l in ANA.splitlines() if l and l[0] in "xc"}
    assert all(l == ana[l.split()[0]] for l in lines[1:-1])


def test_lock_top_refuses_a_port_that_no_kept_block_uses():
    # EARLY only reaches the kept blocks through xpfd: rewired to an inner net, it would dangle
    with pytest.raises(pb.BenchError):
        pb.lock_top(ANA.replace("dn dnb EARLY VDD", "dn dnb early_int VDD"))
    # a wire on a net of a dropped block only is dropped with it, one on a kept net stays
    text = pb.lock_top(ANA.replace("cw_bi0 bi0 VSS", "cw_bi0 bi0 VSS\ncw_upn upn VSS"))
    names = {l.split()[0] for l in text.splitlines()[1:-1]}
    assert "cw_upn" in names and "cw_bi0" not in names


def test_a_top_that_lacks_a_block_is_refused():
    with pytest.raises(pb.BenchError):
        pb.phase_top(ANA.replace("xdiv ckd CKL VDD VSS kniq_div8\n", ""))
    with pytest.raises(pb.BenchError):
        pb.lock_top(ANA.replace("xclr_nand VSS VDD EN preset_n pfd_clr NAND2xp5_ASAP7_75t_R\n", ""))
    with pytest.raises(pb.BenchError):
        pb.ana_body(".subckt other A\n.ends\n")


# ---- the lock deck's drivers and its charge line

def test_driver_pwl_edges_offsets_and_inversion():
    pts = pb.driver_pwl(0.2e-9, T, 4, 30 * PS, 0.7, (0.0, 2 * PS), 0.2e-9 + 2 * T, False)
    assert pts[0] == (0.0, 0.0)
    rises = [t for (t, v), (_, w) in zip(pts[1::2], pts[2::2]) if v == 0.0 and w == 0.7]
    assert rises == approx([0.2e-9, 0.2e-9 + T, 0.2e-9 + 2 * T + 2 * PS, 0.2e-9 + 3 * T + 2 * PS])
    falls = [t for (t, v), (_, w) in zip(pts[1::2], pts[2::2]) if v == 0.7 and w == 0.0]
    assert falls[0] == approx(0.2e-9 + T / 2)
    inv = pb.driver_pwl(0.2e-9, T, 2, 30 * PS, 0.7, (0.0, 0.0), 1.0, True)
    assert inv[0] == (0.0, 0.7) and inv[1] == (approx(0.2e-9), 0.7) and inv[2][1] == 0.0
    with pytest.raises(MeasureError):
        pb.driver_pwl(0.2e-9, T, 2, 30 * PS, 0.7, (0.0, -0.3e-9), 0.2e-9 + T, False)


def test_charge_zero_on_a_known_line_in_both_orders():
    k = 0.25e-6 / PS
    pts = [(0.0, k * (0.0 + 1.9 * PS)), (2 * PS, k * (2 * PS + 1.9 * PS))]
    for order in (pts, pts[::-1]):
        e0, slope = pb.charge_zero(order)
        assert e0 == approx(-1.9 * PS, abs=1e-16)
        assert slope == approx(k)


def test_charge_zero_refuses_a_wrong_slope_and_garbled_points():
    k = 0.25e-6 / PS
    with pytest.raises(MeasureError):
        pb.charge_zero([(0.0, 0.0), (2 * PS, -k * 2 * PS)])      # falls with the error: wrong sign
    with pytest.raises(MeasureError):
        pb.charge_zero([(0.0, 0.0), (2 * PS, 10 * k * 2 * PS)])  # ten times the nominal
    with pytest.raises(MeasureError):
        pb.charge_zero([(1 * PS, 0.1e-6), (1 * PS, 0.2e-6)])
    with pytest.raises(MeasureError):
        pb.charge_zero([(0.0, float("nan")), (2 * PS, 0.5e-6)])
    with pytest.raises(MeasureError):
        pb.charge_zero([(0.0, 0.1e-6)])


# ---- the dither's other end, predicted from the measured end

def test_predicted_point_moves_the_phases_by_the_tables():
    plant = linear_plant([(T / 2, T / 2, T / 4, T / 4)] * 4)
    ref = plant.ref
    duty = (266, 256, 256, 256)      # PH0: 2 ps more high time, rising edge 1 ps earlier
    shift = (64, 64, 69, 64)         # PH180: rising edge 2 ps earlier
    p = pb.predicted_point(plant, duty, shift)
    assert p.duty == duty and p.shift == shift
    assert p.high[0] - ref.high[0] == approx(2 * PS)
    assert p.high[1:] == approx(ref.high[1:])
    # spacings: PH270 -> PH0 shorter by 1 ps, PH0 -> PH90 longer by 1 ps; PH90 -> PH180 shorter by
    # 2 ps, PH180 -> PH270 longer by 2 ps
    want = [ref.spacing[0] + 1 * PS, ref.spacing[1] - 2 * PS, ref.spacing[2] + 2 * PS, ref.spacing[3] - 1 * PS]
    assert p.spacing == approx(want, abs=1e-18)


def test_within_lsb_each_sign_of_the_difference():
    a = ((256, 256, 256, 256), (64, 64, 64, 64))
    assert pb.within_lsb(a, ((257, 255, 256, 256), (64, 65, 63, 64)))
    # two codes apart in one DAC, the first code the lower, then the higher: neither within
    assert not pb.within_lsb(a, ((258, 256, 256, 256), (64, 64, 64, 64)))
    assert not pb.within_lsb(a, ((254, 256, 256, 256), (64, 64, 64, 64)))
    # the same in a shift code alone (the last phase's)
    assert not pb.within_lsb(a, ((256, 256, 256, 256), (64, 64, 64, 66)))
    assert not pb.within_lsb(a, ((256, 256, 256, 256), (64, 64, 64, 62)))


def test_phases_within_each_sign_of_the_difference():
    a = point(high=(125 * PS,) * 4)
    assert pb.phases_within(a, point(high=(125.1 * PS, 124.9 * PS, 125 * PS, 125 * PS)))
    # a high time 0.3 ps longer, then shorter, in the second point: neither within
    assert not pb.phases_within(a, point(high=(125 * PS, 125 * PS, 125.3 * PS, 125 * PS)))
    assert not pb.phases_within(a, point(high=(125 * PS, 125 * PS, 124.7 * PS, 125 * PS)))
    # a spacing 0.2 ps longer, then shorter
    assert not pb.phases_within(a, point(spacing=(0, 0, 0.2 * PS, 0)))
    assert not pb.phases_within(a, point(spacing=(0, 0, -0.2 * PS, 0)))


def test_measured_tables_pass_through_the_points_and_keep_the_shape_outside():
    base_dh = tuple((c - 256) * 0.2 * PS for c in range(512))
    base_dr = tuple(-(c - 256) * 0.1 * PS for c in range(512))
    vs = tuple((c - 64) * 0.4 * PS for c in range(128))
    vh = tuple((c - 64) * 0.05 * PS for c in range(128))
    p1 = point(duty=(256, 256, 256, 256), shift=(64,) * 4, high=(110 * PS,) * 4)
    # phase 1 at code 300 and shift 68: its high time 120 ps, 0.2 ps of it the shift DAC's
    p2 = point(duty=(256, 300, 256, 256), shift=(64, 68, 64, 64), high=(110 * PS, 120.2 * PS, 110 * PS, 110 * PS),
               rise=(0, 61.0 * PS, 125 * PS, 187.5 * PS))
    dh, dr = pb.measured_tables([p1, p2], 1, base_dh, base_dr, vs, vh, 1.0)
    assert dh[256] == approx(110 * PS) and dh[300] == approx(120 * PS)
    assert dh[278] == approx(115 * PS)
    assert dh[400] - dh[300] == approx(base_dh[400] - base_dh[300])
    assert dh[100] - dh[256] == approx(base_dh[100] - base_dh[256])
    # the rising edge: 61.0 ps at code 300 with 1.6 ps of shift (earlier) taken back off
    assert dr[300] == approx(61.0 * PS + 1.6 * PS)
    # phase 0 saw one code only: the base tables
    assert pb.measured_tables([p1, p2], 0, base_dh, base_dr, vs, vh, 1.0) == (base_dh, base_dr)


def test_measured_tables_fall_back_where_the_points_are_not_monotonic():
    base_dh = tuple((c - 256) * 0.2 * PS for c in range(512))
    base_dr = tuple(0.0 for c in range(512))
    vs = vh = (0.0,) * 128
    pts = [point(duty=(u, 256, 256, 256), high=(h * PS, 125 * PS, 125 * PS, 125 * PS))
           for u, h in ((256, 110), (280, 118), (300, 116))]
    assert pb.measured_tables(pts, 0, base_dh, base_dr, vs, vh, 1.0) == (base_dh, base_dr)


def test_measured_tables_average_a_code_measured_twice_scale_the_shift_part_and_take_a_falling_table():
    base_dh = tuple((c - 256) * 0.2 * PS for c in range(512))
    base_dr = tuple(-(c - 256) * 0.1 * PS for c in range(512))
    vs = tuple((c - 64) * 0.4 * PS for c in range(128))
    vh = tuple((c - 64) * 0.05 * PS for c in range(128))
    b_k = 2.0
    # phase 0: code 300 measured twice, the second time at shift 68 (0.4 ps of high time and
    # 3.2 ps of earlier rising edge the shift DAC's at scale 2); phase 1's high time falls with
    # its code (a monotonic table, if falling)
    p1 = point(high=(110 * PS, 110 * PS, 125 * PS, 125 * PS), rise=(64.0 * PS, 62.5 * PS, 125 * PS, 187.5 * PS))
    p2 = point(duty=(300, 300, 256, 256), high=(120.0 * PS, 100 * PS, 125 * PS, 125 * PS),
               rise=(63.0 * PS, 62.5 * PS, 125 * PS, 187.5 * PS))
    p3 = point(duty=(300, 256, 256, 256), shift=(68, 64, 64, 64), high=(120.6 * PS, 110 * PS, 125 * PS, 125 * PS),
               rise=(61.0 * PS, 62.5 * PS, 125 * PS, 187.5 * PS))
    dh, dr = pb.measured_tables([p1, p2, p3], 0, base_dh, base_dr, vs, vh, b_k)
    assert dh[256] == approx(110 * PS)
    assert dh[300] == approx((120.0 + 120.2) / 2 * PS)       # the mean of the two, 0.4 ps off the second
    assert dr[300] == approx((63.0 + 64.2) / 2 * PS)         # 3.2 ps put back on the second
    assert dr[256] == approx(64.0 * PS)
    dh1, _ = pb.measured_tables([p1, p2, p3], 1, base_dh, base_dr, vs, vh, b_k)
    assert dh1[300] == approx(100 * PS) and dh1[278] == approx(105 * PS)


def test_check_draws_takes_six_printed_digits_and_refuses_another_draw():
    draws = {"xdut.xdet0.ninv_a_n": 0.01770654, "xdut.xbias.nref_sw": -0.00424496}
    pb.check_draws({"xdet0.ninv_a_n": 0.0177065, "xbias.nref_sw": -0.00424496}, draws, "t")
    pb.check_draws({"xdet0.ninv_a_n": 0.0, "xbias.nref_sw": 0.0}, {}, "t")      # no mismatch
    with pytest.raises(pb.BenchError):
        pb.check_draws({"xdet0.ninv_a_n": 0.0187065, "xbias.nref_sw": -0.00424496}, draws, "t")
    with pytest.raises(pb.BenchError):
        pb.check_draws({"xdet0.ninv_a_n": 0.0177065}, draws, "t")                  # a probe missing
    with pytest.raises(pb.BenchError):
        pb.check_draws({"xdet0.ninv_a_n": 0.0, "xbias.nref_sw": 0.0}, draws, "t")  # drawn, not applied


def test_next_level_nominal_secant_and_the_whole_distance():
    g = pb.LINE_GAIN_S_PER_V
    # one level: the nominal gain; the error 1 ps above the target wants VCTRL higher
    v = pb.next_level([0.25], [1 * PS], 0.0)
    assert v == approx(0.25 - 1 * PS / g) and v > 0.25
    # two levels on a line of twice the nominal gain: the secant lands on the target
    levels = [0.25, 0.251]
    errs = [1 * PS, 1 * PS + 2 * g * 0.001]
    v = pb.next_level(levels, errs, 0.0)
    assert 1 * PS + 2 * g * (v - 0.25) == approx(0.0, abs=1e-18)
    assert pb.next_level(levels[::-1], errs[::-1], 0.0) == approx(v)
    # a secant that rises with VCTRL is not taken; a far target takes the whole distance on the
    # line's gain (40 ps over 258 ps/V: 155 mV), not a fixed largest step
    assert pb.next_level([0.25, 0.251], [1 * PS, 2 * PS], 0.0) == approx(0.251 - 2 * PS / g)
    assert pb.next_level([0.25], [-40 * PS], 0.0) == approx(0.25 - 40 * PS / 258e-12)
    assert pb.next_level([0.25], [+40 * PS], 0.0) == approx(0.25 + 40 * PS / 258e-12)
    with pytest.raises(MeasureError):
        pb.next_level([0.25, 0.26], [1 * PS], 0.0)
    with pytest.raises(MeasureError):
        pb.next_level([0.25], [float("nan")], 0.0)


def test_phase_levels_leave_the_pumps_code_out_and_carry_the_trim_codes():
    class C:
        band, icp = 2, 3
    lv = pb.phase_levels(C(), 3, (256, 257, 0, 511), (64, 0, 127, 1))
    assert not any(k.startswith("ICP") for k in lv)
    assert lv["B1"] == 1 and lv["B0"] == 0 and lv["SEL0"] == 1 and lv["SEL1"] == 1
    assert lv["PRESET"] == 0 and lv["EN"] == 1
    assert lv["DU1_0"] == 1 and lv["DU0_0"] == 0 and lv["DU3_8"] == 1 and lv["SH2_6"] == 1 and lv["SH3_0"] == 1
    lines = pb.driver_lines({"EN": 1, "SEL0": 0}, 0.7)
    assert "vc_en en_b 0 0" in lines and "vc_sel0 sel0_b 0 0.7" in lines


# ---- the trips' secant gain from two points

def test_measured_trips_take_the_secant_of_two_points():
    # every slice's current on a line of twice the nominal gain (each mode's own sign), trips
    # 1 ps off their nominal places; the two points move every duty and XOR quantity by 1 ps or more
    g_true = [2 * g for g in pb.GAIN_A_PER_S]
    want = [(T / 2 + 0.5 * PS, T / 2 - 1 * PS, T / 4 + 1 * PS, T / 4 - 0.5 * PS) for _ in range(4)]

    def with_currents(p):
        xd, xx = pb.point_quantities(p, T)
        p.currents = [[g_true[sel] * ((xd if sel < 2 else xx)[k] - want[k][sel]) for sel in range(4)]
                      for k in range(4)]
        return p
    p = with_currents(point(high=(125 * PS,) * 4))
    q = with_currents(point(high=(127 * PS, 123 * PS, 126.5 * PS, 124 * PS)))
    trips, gains, notes = pb.measured_trips(p, q)
    for k in range(4):
        assert trips[k] == approx(want[k], abs=1e-18)
        assert gains[k] == approx(tuple(g_true))
    # one point alone: the nominal gain, which puts the trip twice as far from the point
    one, _, why = pb.measured_trips(p)
    assert one[0][0] == approx(126 * PS, abs=1e-18)


# ---- refit: each phase's duty table's power and its shift scale after a move

def test_refit_recovers_a_power_a_shift_scale_and_falls_back_across_the_middle():
    corner = type("C", (), {"process": "tt"})()
    base_dh, base_dr = pb.duty_tables("tt")                  # power 1: the plant's tables
    true_dh, true_dr = pb.duty_tables("tt", power=2.0)
    vs = tuple((c - 64) * 0.4 * PS for c in range(128))
    vh = tuple((c - 64) * 0.05 * PS for c in range(128))
    plant = pb.BenchPlant(T, point(), base_dh, base_dr, vs, vh, [1.0] * 4, [1.0] * 4,
                          [(T / 2, T / 2, T / 4, T / 4)] * 4)
    q = point(duty=(256, 200, 256, 256), high=(125 * PS,) * 4)
    # phase 0: duty 256 -> 384 on the power-2 table, shift 64 -> 80 at scale 1.5; phase 1:
    # duty 200 -> 300 (across the middle: no power fits) at scale 1.3, shift 64 -> 72 at scale 0.8
    duty, shift = (384, 300, 256, 256), (80, 72, 64, 64)
    h = [125 * PS + true_dh[384] - true_dh[256] + 1.5 * (vh[80] - vh[64]),
         125 * PS + 1.3 * (base_dh[300] - base_dh[200]) + 0.8 * (vh[72] - vh[64]), 125 * PS, 125 * PS]
    r = [q.rise[0] + true_dr[384] - true_dr[256] - 1.5 * (vs[80] - vs[64]),
         q.rise[1] + 1.3 * (base_dr[300] - base_dr[200]) - 0.8 * (vs[72] - vs[64]), q.rise[2], q.rise[3]]
    p = point(duty=duty, shift=shift, high=h, rise=r)
    a, b, powers = pb.refit(corner, p, q, plant, [1.0, 1.0, 1.7, 1.0])
    assert powers[0] == approx(2.0, abs=1e-6) and a[0] == 1.0
    assert b[0] == approx(1.5)
    assert powers[1] == 1.0 and a[1] == approx(1.3) and b[1] == approx(0.8)
    assert (a[2], b[2], powers[2]) == (1.0, 1.0, 1.7)          # codes unchanged: kept


# ---- run_lock: its deck's output read back (a fake ngspice writes the waves and the log)

def lock_corner(tmp_path, draws=None):
    class C:
        name, process, band, icp, vdd, v_start = "tt_0.70V_25C", "tt", 2, 3, 0.7, 0.25
        header = "header.spice"
        folder = tmp_path

        def files(self):
            return []

        def top(self, seed, which, tag):
            return which, None, dict(draws or {})
    return C()


def fake_lock_ngspice(log_text, garble=None, fb_offsets=(0.5 * PS, 0.8 * PS), e0=-1.9 * PS, k=0.25e-6 / PS):
    """A stand-in for `ngspice -b` on the lock deck: waves whose FB edges follow REF by the deck's
    offsets plus fb_offsets (rising, falling PFD), and a held-source current on the charge line
    k (error - e0), the error the mean of both PFDs'."""
    decks = []

    def run(cmd, cwd, text, capture_output):
        t0 = pb.T_CLK
        t = np.arange(0.0, t0 + (pb.LOCK_CYCLES_TOTAL + 0.3) * T, 1 * PS)

        def square(first, delays):
            pts = [(0.0, 0.0)]
            for n in range(pb.LOCK_CYCLES_TOTAL + 2):
                d = delays[0] if n < pb.LOCK_SWITCH else delays[1]
                r = first + n * T + d
                pts += [(r, 0.0), (r + 10 * PS, 0.7), (r + T / 2, 0.7), (r + T / 2 + 10 * PS, 0.0)]
            x, y = zip(*pts)
            return np.interp(t, x, y)
        first = t0 + 20 * PS
        deck = (pathlib.Path(cwd) / cmd[-1]).read_text()
        d = [float(x) for x in re.search(r"^\* fb delays: (\S+) (\S+)$", deck, re.M).groups()]
        decks.append(tuple(d))
        ref = square(first, (0, 0))
        fb = square(first, (d[0] + fb_offsets[0], d[1] + fb_offsets[0]))
        ref_n = square(first + T / 2, (0, 0))
        fb_n = square(first + T / 2, (d[0] + fb_offsets[1], d[1] + fb_offsets[1]))
        errs = [np.mean([d[j] + fb_offsets[0], d[j] + fb_offsets[1]]) for j in range(2)]
        cur = np.where(t < t0 + (pb.LOCK_SWITCH + 0.5) * T, k * (errs[0] - e0), k * (errs[1] - e0))
        cols = []
        for v in (ref, fb, ref_n, fb_n, cur):
            cols += [t, v]
        data = np.column_stack(cols)
        wave = pathlib.Path(cwd) / (pathlib.Path(cmd[-1]).stem + ".txt")
        np.savetxt(wave, data, fmt="%.12e")
        if garble:
            garble(wave)
        return type("Done", (), {"returncode": 0, "stdout": log_text, "stderr": ""})()
    run.decks = decks
    return run


def test_run_lock_reads_its_charge_line_and_printed_offset(tmp_path, monkeypatch):
    log = "Circuit: lock deck\n@n.xdut.xbias.nref_sw[delvtrand] = 1.234560e-02\n"
    monkeypatch.setattr(pb, "subprocess", type("S", (), {"run": staticmethod(fake_lock_ngspice(log))}))
    e0, k, offset, pts, power_up = pb.run_lock(lock_corner(tmp_path, {"xdut.xbias.nref_sw": 0.01234560}), 3, "s03")
    assert e0 == approx(-1.9 * PS, abs=0.01 * PS)
    assert k == approx(0.25e-6 / PS, rel=1e-3)
    assert offset == approx(0.0123456) and power_up is False
    # the two windows' errors: the mean of both PFDs' (0.5 and 0.8 ps), then 2 ps more
    assert pts[0][0] == approx(0.65 * PS, abs=0.01 * PS)
    assert pts[1][0] == approx(2.65 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("log, draws, garble", [
    ("no offset printed\n", {}, None),                                                 # the line missing
    ("@n.xdut.xbias.nref_sw[delvtrand] = garbled\n", {}, None),                        # not a number
    ("@n.xdut.xbias.nref_sw[delvtrand] = 0.000000e+00\n", {"xdut.xbias.nref_sw": 0.01}, None),  # not applied
    ("Error: unknown subckt kniq_pfd\n@n.xdut.xbias.nref_sw[delvtrand] = 0\n", {}, None),
    ("@n.xdut.xbias.nref_sw[delvtrand] = 0\n", {},
     lambda w: w.write_text(w.read_text().replace("e-", "x-", 1))),                   # a garbled wave row
    ("@n.xdut.xbias.nref_sw[delvtrand] = 0\n", {},
     lambda w: w.write_text("\n".join(w.read_text().splitlines()[:1500]) + "\n")),    # waves cut short
])
def test_run_lock_fails_on_a_missing_or_garbled_output(tmp_path, monkeypatch, log, draws, garble):
    monkeypatch.setattr(pb, "subprocess", type("S", (), {"run": staticmethod(fake_lock_ngspice(log, garble))}))
    with pytest.raises(pb.BenchError):
        pb.run_lock(lock_corner(tmp_path, draws), 1, "s01")


# ---- run_job: its stop, its fallback and its choice of end (fake sessions, a scripted trim)

V_LOCK = 0.26


WINDOW = (0.1230, 0.5172)     # the VCTRL window of the fake corner (tt's pump window)


class FakeSession:
    """A phase deck's session: the line's error falls with VCTRL on the nominal gain, zero at
    V_LOCK; the phases are a linear plant's at the session's codes. Every VCTRL and band it is
    set to is kept (levels, bands)."""
    opened = []
    levels = []
    bands = []

    def __init__(self, corner, top, extra, duty_in, path, vctrl, duty, shift, band=None):
        self.vctrl, self.duty, self.shift = vctrl, tuple(duty), tuple(shift)
        self.band = corner.band if band is None else band
        self.now, self.offset, self.power_up = 0.0, 0.0, False
        FakeSession.opened.append((self.duty, self.shift))
        FakeSession.bands.append(self.band)

    def error(self):
        return pb.LINE_GAIN_S_PER_V * (self.vctrl - V_LOCK)

    def set(self, vctrl=None, band=None, **_):
        self.vctrl = vctrl if vctrl is not None else self.vctrl
        self.band = band if band is not None else self.band
        FakeSession.levels.append(self.vctrl)
        FakeSession.bands.append(self.band)

    def run_to(self, t):
        self.now = t

    def close(self):
        return {p: 0.0 for p in pb.PROBES}

    def kill(self):
        pass


def job_harness(monkeypatch, tmp_path, script):
    """run_job on fakes: `script` a list of what each dither_ends call gives ((end A, end B) or an
    exception to raise); returns (a function running the job, the plants the trim was run on)."""
    truth = linear_plant([(T / 2, T / 2, T / 4, T / 4)] * 4,
                         ref=point(high=(127 * PS, 125 * PS, 125 * PS, 125 * PS)))
    dh, dr = pb.duty_tables("tt")

    class C:
        process, band, folder, v_start = "tt", 2, tmp_path, 0.25
        tables = (dh, dr, truth.vs, truth.vh)
        window = WINDOW

        def top(self, seed, which, tag):
            return which, None, {}

    def window(s, centre=None):
        p = pb.predicted_point(truth, s.duty, s.shift)
        p.pfd_error = p.pfd_error_n = s.error()
        p.t_from = p.drift = 0.0
        p.currents = [[0.0] * 4 for _ in range(4)]
        return p
    plants, script = [], list(script)

    def ends(plant, max_slots=pb.MAX_SLOTS):
        plants.append(plant)
        step = script.pop(0)
        if isinstance(step, Exception):
            raise step
        return step[0], step[1], 12.0
    FakeSession.opened, FakeSession.levels, FakeSession.bands = [], [], []
    monkeypatch.setattr(pb, "point_session", FakeSession)
    # the two PFDs 1 ps either side of the line's error: their mean is the error
    monkeypatch.setattr(pb, "line_window", lambda s, cycles: (s.error() + 1 * PS, s.error() - 1 * PS))
    monkeypatch.setattr(pb, "figure_window", window)
    monkeypatch.setattr(pb, "dither_ends", ends)
    lock = (0.0, 0.25e-6 / PS, 0.0, [], False)
    return (lambda: pb.run_job(C(), None, 0.5, "d50", lock=lock)), plants


MID = (pb.MID_DUTY, pb.MID_SHIFT)
X = ((250, 256, 256, 256), pb.MID_SHIFT)           # the first freeze: PH0's duty 6 codes down


def test_run_job_stops_where_the_freeze_lies_within_a_code_and_predicts_end_b(monkeypatch, tmp_path):
    xa = ((251, 256, 256, 256), pb.MID_SHIFT)      # within one code of the point measured at X
    xb = ((250, 257, 256, 256), pb.MID_SHIFT)
    run, plants = job_harness(monkeypatch, tmp_path, [(X, X), (xa, xb)])
    r = run()
    assert FakeSession.opened == [MID, X]          # the pre-trim point, one code point: stopped there
    assert r.points == 1 and r.converged == 1 and r.vctrl == approx(V_LOCK)
    assert r.ends[0] is r.points_seen[-1]          # end A: the measured point
    assert (r.ends[1].duty, r.ends[1].shift) == xb  # end B: the dither's other end, not end A's freeze
    assert math.isnan(r.ends[1].t_from)            # predicted, not measured


def test_run_job_takes_the_freeze_as_end_b_where_the_other_end_is_the_point(monkeypatch, tmp_path):
    xa = ((251, 256, 256, 256), pb.MID_SHIFT)
    run, _ = job_harness(monkeypatch, tmp_path, [(X, X), (xa, X)])
    r = run()
    assert (r.ends[1].duty, r.ends[1].shift) == xa
    # the plant's prediction at those codes (PH0's table through its points at codes 250 and 256,
    # 0.2 ps a code): one code up, 0.2 ps longer than measured
    assert r.ends[1].high[0] - r.ends[0].high[0] == approx(0.2 * PS, abs=1e-18)


def test_run_job_falls_back_to_the_refitted_tables(monkeypatch, tmp_path):
    run, plants = job_harness(monkeypatch, tmp_path,
                              [(X, X), pb.MeasureError("the trim saturates on the plant"), (X, X)])
    r = run()
    assert r.converged == 1 and r.points == 1
    measured, refitted = plants[1], plants[2]
    # the first plant after the point: PH0's table through the measured high times (about 127 ps
    # at the middle code); the fallback: the refitted tables, zero at the middle code
    assert measured.table(0)[0][256] == approx(127 * PS, abs=0.5 * PS)
    assert refitted.table(0)[0][256] == 0.0
    assert refitted.ref is r.points_seen[-1]


def test_run_job_fails_where_the_trim_settles_on_neither_plant(monkeypatch, tmp_path):
    run, _ = job_harness(monkeypatch, tmp_path, [(X, X), pb.MeasureError("the trim saturates (cal_fail)"),
                                                 pb.MeasureError("the trim saturates (cal_fail) again")])
    with pytest.raises(pb.JobFailed) as err:
        run()
    assert "settled on neither plant" in str(err.value) and "cal_fail" in str(err.value)
    partial = err.value.result
    assert partial.converged == 0 and partial.points == 1 and "cal_fail" in partial.failure
    assert any("why: " in line and "cal_fail" in line for line in pb.print_partial(partial))


def test_run_job_fails_where_the_search_runs_out_of_points(monkeypatch, tmp_path):
    far = [((256 - 6 * (n + 1), 256, 256, 256), pb.MID_SHIFT) for n in range(pb.MAX_POINTS + 1)]
    run, _ = job_harness(monkeypatch, tmp_path, [(c, c) for c in far])
    with pytest.raises(pb.JobFailed) as err:
        run()
    assert f"did not converge in {pb.MAX_POINTS} points" in str(err.value)
    partial = err.value.result
    assert partial.converged == 0 and partial.points == pb.MAX_POINTS
    assert len(FakeSession.opened) == pb.MAX_POINTS + 1


def test_run_job_fails_where_the_lock_search_runs_out_of_steps(monkeypatch, tmp_path):
    run, _ = job_harness(monkeypatch, tmp_path, [])
    monkeypatch.setattr(FakeSession, "error", lambda self: 5 * PS)      # the line never moves
    with pytest.raises(pb.JobFailed) as err:
        run()
    assert "not within" in str(err.value) and err.value.result.pre is None


# ---- the benches' printing of failed jobs

def test_run_all_prints_a_failed_jobs_band_and_why_and_leaves_it_out(monkeypatch, capsys):
    def job(corner, seed, duty_in, tag, lock=None):
        r = pb.JobResult(tag=tag, seed=seed, duty_in=duty_in, band=3, vctrl=0.25, lock_current=0.0,
                         pfd_error=0.0, pre=point())
        if seed == 2:
            r.failure = "the search did not converge in 4 points"
            raise pb.JobFailed(f"{tag}: {r.failure}", r)
        return r
    monkeypatch.setattr(pb, "run_job", job)
    monkeypatch.setenv("KNIQ_PARALLEL", "1")
    results, failures = pb.run_all(None, [(1, 0.5, "s01"), (2, 0.5, "s02")], prefix=lambda j: f"seed_{j[0]}")
    out = capsys.readouterr()
    assert [r.seed for r in results] == [1] and [t for t, _ in failures] == ["s02"]
    assert "seed_2_band = 3" in out.out.splitlines()
    assert "failed job s02: why: the search did not converge in 4 points" in out.out
    assert "did not converge" in out.err


def fake_result(seed, spacing):
    p = point(spacing=spacing)
    r = pb.JobResult(tag=f"s{seed:02d}", seed=seed, duty_in=0.5, band=2, vctrl=0.25, lock_current=0.0,
                     pfd_error=0.0, pre=p, ends=[p, p], slots=10.0, trips=[(T / 2, T / 2, T / 4, T / 4)] * 4)
    r.draws = {pb.PROBES[0]: 0.001 * seed}
    return r


FIGURE = __import__("re").compile(r"^\s*\w+\s*=\s*\S+\s*$")


def run_quad(monkeypatch, capsys, argv, failures):
    class C:
        devices = 332
    results = [fake_result(s, [0.1 * s * PS, -0.1 * s * PS, 0.0, 0.0]) for s in (1, 3, 4, 5)]
    called = []
    monkeypatch.setattr(pb, "Corner", lambda mismatch: called.append(1) or C())
    monkeypatch.setattr(pb, "run_all", lambda corner, jobs, prefix=None: (results, failures))
    monkeypatch.setattr(sys, "argv", ["quad.py"] + argv)
    try:
        quad_bench.main()
        code = None
    except SystemExit as done:
        code = done.code
    return code, capsys.readouterr(), called


def test_quad_refuses_fewer_than_four_seeds_before_any_simulation(monkeypatch, capsys):
    code, out, called = run_quad(monkeypatch, capsys, ["--seeds", "3"], [])
    assert code == 1 and not called and "qerr_trim_ps" in out.err and "4 or more" in out.err
    assert out.out == ""


def test_quad_names_no_figure_of_a_run_with_a_failed_job(monkeypatch, capsys):
    code, out, _ = run_quad(monkeypatch, capsys, ["--seeds", "5"], [("s02", "s02: did not converge")])
    figures = [l for l in out.out.splitlines() if FIGURE.match(l)]
    assert code == 1 and "quad_seeds = 5" in figures and "jobs_failed = 1" in figures
    assert not any(l.startswith(("qerr_", "converged_jobs")) for l in figures)
    assert any(l.startswith("partial, not a result (1 of 5 jobs failed): qerr_trim_ps ") for l in out.out.splitlines())


def test_quad_names_its_figures_where_every_job_ran_through(monkeypatch, capsys):
    code, out, called = run_quad(monkeypatch, capsys, ["--seed-list", "1,3,4,5"], [])
    figures = [l for l in out.out.splitlines() if FIGURE.match(l)]
    assert code is None and called and "quad_seeds = 4" in figures and "seed_3_band = 2" in figures
    assert "qerr_trim_ps = 0.837" in figures and "jobs_failed = 0" in figures


def test_duty_summary_is_a_figure_only_where_no_job_failed():
    results = [fake_result(1, [0.0] * 4)]
    results[0].duty_in = 0.4
    good = duty_bench.result_lines(results, [], 1)
    assert "duty_pct = 50.000" in good and "in40_band = 2" in good
    bad = duty_bench.result_lines(results, [("d45", "d45: why")], 2)
    assert not any(l.startswith(("duty_pct", "duty_worst_dev_pct")) for l in bad)
    assert "partial, not a result (1 of 2 jobs failed): duty_pct 50.000" in bad
    assert "in40_band = 2" in bad                    # the job that ran through keeps its figures


def test_run_job_lock_search_takes_the_secant_where_the_line_is_twice_as_steep(monkeypatch, tmp_path):
    # on twice the nominal gain every nominal step overshoots by the whole error (and the search
    # would swing between +-2.58 ps); the secant of the first two levels lands on the lock
    run, _ = job_harness(monkeypatch, tmp_path, [(X, X), (X, X)])
    monkeypatch.setattr(FakeSession, "error", lambda self: 2 * pb.LINE_GAIN_S_PER_V * (self.vctrl - V_LOCK))
    r = run()
    assert r.lock_windows == 2 and r.vctrl == approx(V_LOCK, abs=1e-9)
    assert abs(r.pre.pfd_error) <= pb.LOCK_TOL_S


# ---- each sign of a difference that these functions take abs() of

def test_abs_checks_hold_for_each_sign_of_the_difference():
    g = 76e-9 / PS
    # trip_of: a second point 3 ps above (not only below) gives the secant; 0.1 ps below is too close
    trip, gain, secant = pb.trip_of(124 * PS, -152e-9, g, 127 * PS, 304e-9)
    assert secant and gain == approx(2 * g) and trip == approx(125 * PS)
    assert pb.trip_of(127 * PS, 152e-9, g, 126.9 * PS, 140e-9)[1:] == (g, False)
    # check_draws: a printed offset 1 mV below its draw is another draw, as one 1 mV above is
    draws = {"xdut.xdet0.ninv_a_n": 0.01770654, "xdut.xbias.nref_sw": -0.00424496}
    with pytest.raises(pb.BenchError):
        pb.check_draws({"xdet0.ninv_a_n": 0.0167065, "xbias.nref_sw": -0.00424496}, draws, "t")
    # edge_places: an edge that wanders early by 0.4 T, as one that wanders late
    r = 1e-9 + np.arange(8) * T
    w = r.copy()
    w[4] -= 0.4 * T
    with pytest.raises(MeasureError):
        pb.edge_places([w] * 4, 0.0, T, 8)


# ---- where TrimPP settles on no plant: the next point is its own codes, until they repeat

Y = ((244, 256, 256, 256), pb.MID_SHIFT)           # where the trim stopped after point 1
W = ((300, 256, 256, 256), pb.MID_SHIFT)           # where it stopped on the refitted tables


def unsettled(codes, why="the trim saturates on the plant (cal_fail, rule 1)"):
    return pb.TrimUnsettled(why, codes)


def test_dither_ends_report_the_trims_codes_where_it_saturates():
    # PH0 75 ps long: its duty searches run into the code range; the codes are the trim's means
    trips = [(T / 2, T / 2, T / 4, T / 4)] * 4
    ref = point(high=(200 * PS, 125 * PS, 125 * PS, 125 * PS))
    with pytest.raises(pb.TrimUnsettled) as err:
        pb.dither_ends(linear_plant(trips, ref=ref), max_slots=256)
    duty, shift = err.value.codes
    assert len(duty) == 4 and len(shift) == 4
    assert duty[0] < 64                            # driven far down, towards the end of its range
    assert "duty " + " ".join(map(str, duty)) in str(err.value)


def test_run_job_goes_on_from_the_trims_codes_where_it_settles_on_neither_plant(monkeypatch, tmp_path):
    run, plants = job_harness(monkeypatch, tmp_path, [(X, X), unsettled(Y), unsettled(W), (Y, Y)])
    r = run()
    # the old search stopped at point 1; now point 2 is measured at the codes where the trim
    # stopped on the measured tables (Y, not the refitted tables' W), and the job converges there
    assert FakeSession.opened == [MID, X, Y]
    assert r.converged == 1 and r.points == 2
    assert r.plant_notes and r.plant_notes[0][0] == 1 and "cal_fail" in r.plant_notes[0][1]
    lines = pb.print_job(r, "in50")
    assert "in50_plant_unsettled = 1" in lines
    assert any(l.startswith("in50_trim_unsettled_after_point_1: ") and "cal_fail" in l for l in lines)


def test_run_job_goes_on_where_the_trim_settles_on_no_plant_of_the_pre_trim_point(monkeypatch, tmp_path):
    run, _ = job_harness(monkeypatch, tmp_path, [unsettled(X, "the trim does not settle within 512 slots"),
                                                 (X, X)])
    r = run()
    assert FakeSession.opened == [MID, X] and r.converged == 1
    assert r.plant_notes[0][0] == 0


def test_run_job_stops_where_the_trims_codes_repeat_a_point(monkeypatch, tmp_path):
    run, _ = job_harness(monkeypatch, tmp_path, [(X, X), unsettled(X), unsettled(W)])
    with pytest.raises(pb.JobFailed) as err:
        run()
    assert FakeSession.opened == [MID, X]          # no second session at the same codes
    assert "repeat point 1" in str(err.value) and "cal_fail" in str(err.value)
    partial = err.value.result
    assert partial.converged == 0 and "cal_fail" in partial.failure
    lines = pb.print_partial(partial)
    assert any("why: " in l and "repeat point 1" in l for l in lines)
    assert any("settled on no plant after point 1" in l for l in lines)
    # the pre-trim point's own codes again: it fails there too, with no code point measured
    run, _ = job_harness(monkeypatch, tmp_path, [unsettled(MID)])
    with pytest.raises(pb.JobFailed) as err:
        run()
    assert FakeSession.opened == [MID] and "repeat the pre-trim point" in str(err.value)


def test_run_job_fails_where_unsettled_codes_run_out_of_points(monkeypatch, tmp_path):
    codes = [((256 - 6 * (n + 1), 256, 256, 256), pb.MID_SHIFT) for n in range(pb.MAX_POINTS + 1)]
    script = [(codes[0], codes[0])]
    for c in codes[1:]:
        script += [unsettled(c), unsettled(W)]
    run, _ = job_harness(monkeypatch, tmp_path, script)
    with pytest.raises(pb.JobFailed) as err:
        run()
    assert f"did not converge in {pb.MAX_POINTS} points" in str(err.value)
    assert "settled on neither plant of the last point" in str(err.value)
    assert len(FakeSession.opened) == pb.MAX_POINTS + 1


# ---- the secant gain only inside the slice's linear range

def test_linear_current_from_the_nominal_gain_and_the_swing():
    # 12 ps on the nominal gains: 912 nA in the duty modes, 1512 nA in the spacing modes
    assert pb.linear_current(pb.GAIN_A_PER_S[0]) == approx(912e-9)
    assert pb.linear_current(pb.GAIN_A_PER_S[1]) == approx(912e-9)
    assert pb.linear_current(pb.GAIN_A_PER_S[3]) == approx(1512e-9)
    # never beyond the held reading's swing, half the 14.3 uA tail
    assert pb.linear_current(1e-3 / PS) == approx(7.15e-6)


def test_trip_of_keeps_the_nominal_gain_where_a_current_lies_outside_the_linear_range():
    g = 76e-9 / PS
    # a line 1.5 times the nominal gain through a trip at 125 ps: points 20 and 15 ps above it
    # (2.28 and 1.71 uA, beyond 0.912 uA) would give a secant within the factor of 4; it is refused
    far, near, inside = 145 * PS, 140 * PS, 130 * PS
    cur = lambda x: 1.5 * g * (x - 125 * PS)
    for a, b in ((far, near), (near, far)):
        trip, gain, secant = pb.trip_of(a, cur(a), g, b, cur(b))
        assert (gain, secant) == (g, False)
        assert pb.gain_note(a, cur(a), g, b, cur(b)) == "outside the linear range"
    # one of the two outside (1.71 uA and 0.57 uA), in both orders: refused too
    for a, b in ((near, inside), (inside, near)):
        assert pb.trip_of(a, cur(a), g, b, cur(b))[1:] == (g, False)
    # both inside (0.57 uA and 0.23 uA): the secant, and the true trip
    trip, gain, secant = pb.trip_of(inside, cur(inside), g, 127 * PS, cur(127 * PS))
    assert secant and gain == approx(1.5 * g) and trip == approx(125 * PS)
    assert pb.gain_note(inside, cur(inside), g, 127 * PS, cur(127 * PS)) == "secant"
    # a negative current beyond the range (a chopped state below its trip) counts as outside too
    assert pb.trip_of(105 * PS, -cur(145 * PS), -g, 110 * PS, -cur(140 * PS))[1:] == (-g, False)


def test_a_job_prints_where_its_trips_kept_the_nominal_gain():
    g = pb.GAIN_A_PER_S
    # slice 0's SEL 0 currents 20 and 15 ps of its quantity from the trip: outside; the others 2 ps
    p = point(high=(145 * PS,) + (127 * PS,) * 3)
    q = point(high=(140 * PS,) + (125 * PS,) * 3)
    for pt in (p, q):
        xd, xx = pb.point_quantities(pt, T)
        pt.currents = [[g[s] * ((xd if s < 2 else xx)[k] - (T / 2 if s < 2 else T / 4)) for s in range(4)]
                       for k in range(4)]
    _, gains, notes = pb.measured_trips(p, q)
    assert notes[0][0] == "outside the linear range" and gains[0][0] == g[0]
    assert notes[1][0] == "secant"
    r = fake_result(1, [0.0] * 4)
    r.gains, r.gain_notes = gains, notes
    lines = pb.print_job(r, "seed_1")
    n_out = sum(n == "outside the linear range" for row in notes for n in row)
    assert n_out >= 2 and f"seed_1_gains_nominal_outside_linear = {n_out}" in lines
    assert any(l.startswith("seed_1_gain_source_slice0: outside the linear range / ") for l in lines)


# ---- the lock search held to the band's window, stepping the band at its bounds

G_LINE = pb.LINE_GAIN_S_PER_V


def banded_line(v_lock_band2, band_step_s):
    """The line's error at (VCTRL, band): the nominal gain about v_lock_band2 in band 2, each band
    code band_step_s slower (a larger code slower: FB later, the error larger)."""
    return lambda self: G_LINE * (self.vctrl - v_lock_band2) + band_step_s * (self.band - 2)


def test_run_job_lock_search_steps_to_a_slower_band_at_the_windows_bottom(monkeypatch, tmp_path):
    # band 2 locks at 0.05 V, below the window (its bottom still 18.8 ps fast); band 3, 25 ps slower,
    # locks at 0.1469 V inside it
    run, _ = job_harness(monkeypatch, tmp_path, [(X, X), (X, X)])
    monkeypatch.setattr(FakeSession, "error", banded_line(0.05, 25 * PS))
    r = run()
    assert all(WINDOW[0] <= v <= WINDOW[1] for v in FakeSession.levels)   # never out of the window
    assert r.band == 3 and r.bands == [2, 3]
    assert r.vctrl == approx(0.05 + 25 * PS / -G_LINE, abs=1e-6)
    assert WINDOW[0] <= r.vctrl <= WINDOW[1] and abs(r.pre.pfd_error) <= pb.LOCK_TOL_S
    assert FakeSession.bands[-1] == 3                # the code point's session runs in band 3 too
    lines = pb.print_job(r, "seed_8")
    assert "seed_8_band = 3" in lines and "seed_8_bands_tried: 2 3" in lines and "seed_8_band_steps = 1" in lines


def test_run_job_lock_search_steps_to_a_faster_band_at_the_windows_top(monkeypatch, tmp_path):
    # band 2 locks at 0.60 V, above the window; band 1, 25 ps faster, inside it
    run, _ = job_harness(monkeypatch, tmp_path, [(X, X), (X, X)])
    monkeypatch.setattr(FakeSession, "error", banded_line(0.60, 25 * PS))
    r = run()
    assert all(WINDOW[0] <= v <= WINDOW[1] for v in FakeSession.levels)
    assert r.band == 1 and r.bands == [2, 1]
    assert WINDOW[0] <= r.vctrl <= WINDOW[1] and abs(r.pre.pfd_error) <= pb.LOCK_TOL_S


def test_run_job_fails_plainly_where_the_lock_lies_in_no_bands_window(monkeypatch, capsys, tmp_path):
    # band 2 too fast at its bottom, band 3 (200 ps slower) too slow at its top: a gap between them
    run, _ = job_harness(monkeypatch, tmp_path, [])
    monkeypatch.setattr(FakeSession, "error", banded_line(0.05, 200 * PS))
    with pytest.raises(pb.JobFailed) as err:
        run()
    assert "no band's window reaches" in str(err.value) and "tried already" in str(err.value)
    partial = err.value.result
    assert partial.bands == [2, 3] and partial.band == 3 and partial.pre is None
    assert all(WINDOW[0] <= v <= WINDOW[1] for v in FakeSession.levels)
    # run_all prints the band it failed in as its figure line
    job = pb.run_job
    monkeypatch.setattr(pb, "run_job", lambda corner, seed, duty_in, tag, lock=None: job(
        type("C", (), {"process": "tt", "band": 2, "folder": tmp_path, "v_start": 0.25, "window": WINDOW,
                       "top": lambda self, seed, which, tag: (which, None, {})})(),
        seed, duty_in, tag, lock=(0.0, 0.25e-6 / PS, 0.0, [], False)))
    monkeypatch.setenv("KNIQ_PARALLEL", "1")
    pb.run_all(None, [(8, 0.5, "s08")], prefix=lambda j: f"seed_{j[0]}")
    assert "seed_8_band = 3" in capsys.readouterr().out.splitlines()


def test_run_job_lock_search_steps_the_whole_distance_on_the_lines_gain(monkeypatch, tmp_path):
    # the line starts 40 ps from its lock (155 mV of VCTRL on the nominal gain): one step lands,
    # where 30 mV steps would take six
    run, _ = job_harness(monkeypatch, tmp_path, [(X, X), (X, X)])
    monkeypatch.setattr(FakeSession, "error", lambda self: G_LINE * (self.vctrl - 0.405) + 0 * self.band)
    r = run()
    assert r.lock_windows == 1 and r.vctrl == approx(0.405, abs=1e-9) and r.bands == [2]


def test_run_job_lock_search_fails_plainly_at_its_count(monkeypatch, tmp_path):
    # a line that moves a tenth of the nominal gain (the secant refused: outside a factor of 4)
    # inside the window: the count's limit is reached, not a time
    run, _ = job_harness(monkeypatch, tmp_path, [])
    monkeypatch.setattr(FakeSession, "error", lambda self: 0.1 * G_LINE * (self.vctrl - 0.30) + 0 * self.band)
    with pytest.raises(pb.JobFailed) as err:
        run()
    assert f"after {pb.MAX_LOCK_STEPS} steps, the count's limit" in str(err.value)
    assert err.value.result.lock_windows == pb.MAX_LOCK_STEPS


def test_vctrl_window_is_the_corners_pump_window_and_a_missing_one_fails():
    lo, hi = pb.vctrl_window("tt_0.70V_25C")
    assert lo == approx(0.12298161865613134) and hi == approx(0.5172456602225118)
    for name in ("ss_0.665V_100C", "ff_0.735V_0C"):
        lo, hi = pb.vctrl_window(name)
        assert 0.1 < lo < 0.2 and 0.4 < hi < 0.6
    with pytest.raises(pb.BenchError):
        pb.vctrl_window("xx_0.70V_25C")


def test_session_set_steps_the_band_code_on_its_drivers():
    s = object.__new__(pb.Session)
    s.corner = type("C", (), {"vdd": 0.7})()
    s.vctrl, s.duty, s.shift, s.sel, s.pending = 0.25, pb.MID_DUTY, pb.MID_SHIFT, 0, []
    s.levels = pb.phase_levels(type("C", (), {"band": 2, "icp": 3})(), 0, pb.MID_DUTY, pb.MID_SHIFT)
    s.set(band=3)                                # 0010 -> 0011: B0 rises, its driver's input falls
    assert s.pending == ["alter @vc_b0[dc] = 0"] and s.levels["B0"] == 1 and s.levels["B1"] == 1
    s.set(band=4)                                # 0011 -> 0100
    assert sorted(s.pending[1:]) == ["alter @vc_b0[dc] = 0.7", "alter @vc_b1[dc] = 0.7", "alter @vc_b2[dc] = 0"]
    with pytest.raises(pb.BenchError):
        s.set(band=16)


# ---- the lock deck's zero from points around it

def curved_charge(e_zero, k=0.25e-6 / PS, c=0.02e-6 / PS ** 2, offset=0.65 * PS):
    """add_point for lock_zero on a charge curve q = k (e - e_zero) + c (e - e_zero)^2 (A), the
    PFDs' error the drivers' delta plus offset; also the deck's first two windows (deltas 0, 2 ps)."""
    q = lambda e: k * (e - e_zero) + c * (e - e_zero) ** 2
    calls = []

    def add(delta):
        calls.append(delta)
        e = delta + offset
        return (e, q(e), delta)
    first = [(d + offset, q(d + offset), d) for d in pb.LOCK_DELTAS]
    return first, add, calls


@pytest.mark.parametrize("e_zero", [6.0 * PS, -4.0 * PS])
def test_lock_zero_adds_a_point_near_a_far_zero_on_each_side(e_zero):
    # a curve bending by 0.01 uA/ps^2: the line through the two windows misses its zero by 1.1 ps
    # (6 ps) and 0.85 ps (-4 ps); through the added point and the nearer window, by 0.16 and 0.13 ps
    first, add, calls = curved_charge(e_zero, c=0.01e-6 / PS ** 2)
    far, _ = pb.charge_zero([p[:2] for p in first])
    assert abs(far - e_zero) > 0.8 * PS and not pb.zero_is_near([p[:2] for p in first], far)
    e0, k, pts = pb.lock_zero(first, add)
    assert calls and len(pts) == 2 + len(calls) <= 2 + pb.LOCK_EXTRA_POINTS
    assert abs(e0 - e_zero) < 0.2 * PS
    # the first added point lies at the far line's zero (its delta from the drivers' line)
    assert calls[0] + 0.65 * PS == approx(far, abs=1e-18)


def test_lock_zero_adds_no_point_where_the_zero_is_near_its_points():
    first, add, calls = curved_charge(3.0 * PS)        # 0.35 ps past the second point (spacing 2 ps)
    e0, _, pts = pb.lock_zero(first, add)
    assert calls == [] and len(pts) == 2
    assert pb.zero_is_near([(0.0, 0.0), (2 * PS, 1.0)], 4 * PS)
    assert not pb.zero_is_near([(0.0, 0.0), (2 * PS, 1.0)], 4.01 * PS)
    assert not pb.zero_is_near([(2 * PS, 1.0), (0.0, 0.0)], -2.01 * PS)


def test_lock_zero_fails_plainly_where_added_points_do_not_reach_the_zero():
    # the zero 20 ps away, and each added point read a tenth of a ps past the last one (as if the
    # drivers moved by that alone): the zero stays far outside the two nearest
    first, _, _ = curved_charge(20 * PS, c=0.0)
    q = lambda e: 0.25e-6 / PS * (e - 20 * PS)
    calls = []

    def stuck(delta):
        calls.append(delta)
        e = first[1][0] + 0.1 * PS * len(calls)
        return (e, q(e), e - 0.65 * PS)
    with pytest.raises(MeasureError) as err:
        pb.lock_zero(first, stuck)
    assert "after 2 added points" in str(err.value) and len(calls) == pb.LOCK_EXTRA_POINTS


def test_run_lock_runs_one_more_deck_where_its_zero_is_far(tmp_path, monkeypatch):
    log = "@n.xdut.xbias.nref_sw[delvtrand] = 0\n"
    for e0, decks in ((-1.9 * PS, 2), (1.5 * PS, 1)):
        fake = fake_lock_ngspice(log, e0=e0)
        monkeypatch.setattr(pb, "subprocess", type("S", (), {"run": staticmethod(fake)}))
        z, _, _, pts, _ = pb.run_lock(lock_corner(tmp_path), 1, "s01")
        assert len(fake.decks) == decks and len(pts) == decks + 1
        assert z == approx(e0, abs=0.01 * PS)
    # the added deck's drivers at the far zero: -1.9 ps less the PFDs' 0.65 ps, both windows
    fake = fake_lock_ngspice(log, e0=-1.9 * PS)
    monkeypatch.setattr(pb, "subprocess", type("S", (), {"run": staticmethod(fake)}))
    pb.run_lock(lock_corner(tmp_path), 1, "s01")
    assert fake.decks[0] == pb.LOCK_DELTAS and fake.decks[1] == approx((-2.55 * PS,) * 2, abs=0.01 * PS)


def test_run_all_prints_the_band_of_a_failed_job_that_left_no_result(monkeypatch, capsys):
    def job(corner, seed, duty_in, tag, lock=None):
        raise pb.BenchError(f"{tag}: the netlist has no kniq_cp")
    monkeypatch.setattr(pb, "run_job", job)
    monkeypatch.setenv("KNIQ_PARALLEL", "1")
    _, failures = pb.run_all(type("C", (), {"band": 4})(), [(1, 0.5, "s01")], prefix=lambda j: f"seed_{j[0]}")
    assert failures and "seed_1_band = 4" in capsys.readouterr().out.splitlines()
