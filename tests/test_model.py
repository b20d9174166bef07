"""Tests of the phase-domain model (model/kniq/dll.py, model/kniq/plant.py): known answers, a
factor of 2 and swapped signs caught, both orders where a worst is picked, and garbled input."""

import json
import math
import pathlib

import numpy as np
import pytest

from kniq.cases import case_params
from kniq.dll import BlockParams, ModelError, SampledDLL, bandwidth_first_order, model_error_pct
from kniq.plant import AnalogPlant, step_prediction

CASES = pathlib.Path(__file__).resolve().parent / "cases"
ZERO = (0, 0, 0, 0)


def params(**change):
    """The committed tt parameters with a prompt bias path (bias_tau_s 0: the known answers below
    are a first-order loop's) unless a test sets it."""
    return case_params(**{"bias_tau_s": 0.0, **change})


# ---- the sampled loop: known answers
def test_first_order_bandwidth_known_answer():
    # a = 0.065 a cycle at 4 GHz: a f / (2 pi) = 41.4 MHz for a small a
    dll = SampledDLL(0.065, 4e9)
    assert dll.bandwidth_hz() == pytest.approx(0.065 * 4e9 / (2 * math.pi), rel=0.05)
    assert dll.bandwidth_hz() == pytest.approx(bandwidth_first_order(0.065, 4e9), rel=1e-6)
    assert 39e6 < dll.bandwidth_hz() < 44e6


def test_bandwidth_doubles_with_the_gain():
    # a loop gain off by 2 moves the bandwidth by 2, not by a few %
    b1 = SampledDLL(0.03, 4e9).bandwidth_hz()
    b2 = SampledDLL(0.06, 4e9).bandwidth_hz()
    assert b2 / b1 == pytest.approx(2.0, rel=0.05)


def test_closed_loop_is_a_high_pass_of_the_line_disturbance():
    dll = SampledDLL(0.065, 4e9)
    assert abs(dll.closed_loop(1e5)) < 0.01          # slow disturbances removed
    assert abs(dll.closed_loop(1e9)) > 0.95          # fast ones pass
    f3 = dll.bandwidth_hz()
    assert abs(dll.closed_loop(f3)) == pytest.approx(1 / math.sqrt(2), rel=1e-6)


def test_both_edges_double_the_sample_rate_and_the_bandwidth():
    p = params()
    one = SampledDLL.from_params(params(pfd_count=1), 3, 3, 4e9)
    two = SampledDLL.from_params(p, 3, 3, 4e9)
    assert one.a == pytest.approx(two.a)
    assert two.bandwidth_hz() / one.bandwidth_hz() == pytest.approx(2.0, rel=0.1)


def test_loop_gain_from_the_block_figures():
    # a = Kpfd Icp |Kdl| / C at the lock voltage; at tt, 4 GHz, the band bench model's search picks
    # (band 2) and the table's code 2: about 0.046 a comparison (bench model, tt)
    p = params()
    a = p.loop_gain(2, 2, 4e9)
    v = p.lock_vctrl_v(2, 4e9)
    assert a == pytest.approx(p.kpfd * 3 * p.i_step_a * abs(p.kdl_s_per_v(2, v)) / p.cap_at_f(v))
    assert 0.03 < a < 0.07
    assert p.delay_s(2, v) == pytest.approx(125e-12, rel=1e-6)


def test_unstable_loop_has_no_bandwidth():
    with pytest.raises(ModelError):
        SampledDLL(2.5, 4e9).bandwidth_hz()
    assert not SampledDLL(2.5, 4e9).is_stable()
    assert SampledDLL(0.1, 4e9, x=0.3).is_stable()


def test_time_constant_of_a_first_order_loop():
    # 1 / (f ln(1 / (1 - a))): a = 0.065 at 4 GHz gives 3.72 ns (about T / a = 3.85 ns)
    assert SampledDLL(0.065, 4e9).time_constant_s() == pytest.approx(1 / (4e9 * -math.log(0.935)), rel=1e-9)


def test_step_response_decays_with_one_minus_a():
    e = SampledDLL(0.1, 4e9).step_response(10e-12, 5, e_static_s=1e-12)
    assert np.allclose(e - 1e-12, 9e-12 * 0.9 ** np.arange(5))


# ---- the event plant against the sampled loop
def locked_plant(p, band=3, icp=3, cycles=200, f=4e9):
    plant = AnalogPlant(p, f)
    plant.ckl_cycle(band, icp, 1, 1, 0, ZERO)
    for _ in range(cycles):
        plant.ckl_cycle(band, icp, 0, 1, 0, ZERO)
    return plant


def step_deviation(p, ckl_cycles, step_s=10e-12):
    """The rising PFD's phase error after an input phase step of step_s on a plant locked in band 3
    (ICP code 3, 4 GHz), less its mean over the 20 comparisons before the step (s), one value a
    comparison from the step's cycle on, over ckl_cycles logic cycles."""
    plant = locked_plant(p)
    n0 = len([x for x in plant.trace if x[1] == 0])
    plant.step_input_phase(step_s)
    for _ in range(ckl_cycles):
        plant.ckl_cycle(3, 3, 0, 1, 0, ZERO)
    e = np.array([x[2] for x in plant.trace if x[1] == 0])
    return e[n0:] - e[n0 - 20:n0].mean()


@pytest.mark.parametrize("count", [1, 2])
def test_plant_decay_matches_the_sampled_loop(count):
    p = params(pfd_count=count)
    dev = step_deviation(p, 10)
    # the cycle of the step sees the step itself: FB early by 10 ps
    assert dev[0] == pytest.approx(-10e-12, abs=0.2e-12)
    ratio = dev[4:10] / dev[3:9]
    dll = SampledDLL.from_params(p, 3, 3, 4e9)
    pole = max(abs(dll.poles())) ** count
    assert np.allclose(ratio, pole, atol=0.005)
    # and the kick after the step is about one comparison's loop gain times the step: a step at
    # REF's rising edge moves REF_N and FB_N alike, so only the rising PFD sees it
    assert dev[1] == pytest.approx(dll.a * 10e-12, rel=0.25)


def test_plant_static_error_follows_the_pfd_offset():
    for off in (+1e-12, -1e-12):
        plant = locked_plant(params(pfd_offset_s=off))
        e = np.array([x[2] for x in plant.trace if x[1] == 0])[-20:]
        # UP wider by off: the loop settles with FB early by off / Kpfd
        assert e.mean() == pytest.approx(-off / plant.p.kpfd, abs=0.05e-12)


def test_early_sign():
    p = params()
    # band 0 is far too fast for 2 GHz at VMID, band 15 too slow
    for band, want in ((0, 1), (15, 0)):
        plant = AnalogPlant(p, 2e9)
        early = [plant.ckl_cycle(band, 3, 1, 1, 0, ZERO)[0] for _ in range(4)]
        assert early[-1] == want


def test_preset_holds_vmid_and_en_low_is_silent():
    p = params()
    plant = AnalogPlant(p, 4e9, vctrl_v=0.1)
    plant.ckl_cycle(3, 3, 1, 1, 0, ZERO)
    assert plant.vctrl_v == p.vmid_v
    plant.ckl_cycle(3, 3, 0, 1, 0, ZERO)
    v = plant.vctrl_v
    assert v != p.vmid_v
    assert plant.ckl_cycle(3, 3, 0, 0, 0, ZERO) == (0, 0)
    assert plant.vctrl_v == v


def test_detector_signs_and_dac_moves():
    p = params(det_off_d_s=0.0, det_off_q2_s=0.0, det_off_q3_s=0.0, buf_duty_offset=0.0,
               tap_skew_s=(0.0, 0.0, 0.0, 0.0))
    plant = locked_plant(p)
    # a positive code on PH0 lengthens its high time: SEL 0 reads 1; a negative one reads 0
    for code, want in ((+8, 1), (-8, 0)):
        det = [plant.ckl_cycle(3, 3, 0, 1, 0, (code, 0, -code, 0))[1] for _ in range(10)]
        assert det[-1] == want
    # PH90's rising edge earlier (positive codes on PH90 and PH270): the spacing PH0 -> PH90 shrinks
    before = plant.spacing_errors_s(ZERO)[0]
    after = plant.spacing_errors_s((0, 8, 0, 8))[0]
    assert after == pytest.approx(before - 8 * p.dac_move_pos_s, rel=1e-6)
    for sel, want in ((2, 0), (3, 1)):
        det = [plant.ckl_cycle(3, 3, 0, 1, sel, (0, 8, 0, 8))[1] for _ in range(10)]
        assert det[-1] == want
    assert plant.duties((8, 0, 0, 0))[0] - 0.5 == pytest.approx(2 * 8 * p.dac_move_pos_s / plant.period_s,
                                                                 rel=0.02, abs=0.005)


def test_input_duty_does_not_move_the_two_edge_lock():
    for duty in (0.45, 0.55):
        plant = AnalogPlant(params(pfd_offset_s=0.0), 4e9, duty_in=duty)
        plant.ckl_cycle(3, 3, 1, 1, 0, ZERO)
        for _ in range(200):
            plant.ckl_cycle(3, 3, 0, 1, 0, ZERO)
        # within the ripple of the two comparisons' opposite kicks (a x 12.5 ps)
        assert plant.delay_s() == pytest.approx(125e-12, abs=0.5e-12)
    # with the rising edges alone the lock moves to (1 - d) T
    plant = AnalogPlant(params(pfd_offset_s=0.0, pfd_count=1), 4e9, duty_in=0.45)
    plant.ckl_cycle(3, 3, 1, 1, 0, ZERO)
    for _ in range(300):
        plant.ckl_cycle(3, 3, 0, 1, 0, ZERO)
    assert plant.delay_s() == pytest.approx(0.55 * 250e-12, abs=0.5e-12)


# ---- the step comparison (loop.model_error_pct)
def response(a, n=80, step=40e-12, static=2e-12, pre=20):
    """Per-cycle errors: pre cycles at the static error, the step's cycle, then the decay."""
    e = [static] * pre + [static - step]
    dev = a * step
    for _ in range(n):
        e.append(static + dev)
        dev *= 1 - a
    return np.array(e)


def test_model_error_known_answers():
    truth = response(0.1)
    assert model_error_pct(truth, response(0.1), step_index=20, tau_cycles=10) == pytest.approx(0, abs=1e-9)
    # a model whose loop gain is off by 2 either way misses by 50 % or more
    assert model_error_pct(truth, response(0.2), step_index=20, tau_cycles=10) >= 50
    assert model_error_pct(truth, response(0.05), step_index=20, tau_cycles=10) >= 49.99


def test_model_error_picks_the_worst_in_both_orders():
    truth = response(0.1)
    model = truth.copy()
    model[22] += 0.1e-12
    model[30] += 0.3e-12
    first = model_error_pct(truth, model, step_index=20, tau_cycles=10)
    model2 = truth.copy()
    model2[22] += 0.3e-12
    model2[30] += 0.1e-12
    second = model_error_pct(truth, model2, step_index=20, tau_cycles=10)
    peak = 0.1 * 40e-12
    assert first == pytest.approx(100 * 0.3e-12 / peak, rel=1e-6)
    assert second == pytest.approx(first, rel=1e-6)


def test_step_prediction_of_the_plant_matches_a_first_order_loop():
    # the known answer (the kick a x step in the first cycle after the step) holds for a correction
    # that reaches the line within the cycle: the bias path delay is pinned at 0, as the committed
    # file's (175 ps at tt, the bias's filter capacitors: 1.4 comparisons late) delays the kick
    p = params(bias_delay_s=0.0)
    e = step_prediction(p, band=3, icp=3, f_in_hz=4e9, step_s=40e-12, cycles_after=40,
                        static_s=1.5e-12)
    dll = SampledDLL.from_params(p, 3, 3, 4e9)
    assert e[20] == pytest.approx(1.5e-12 - 40e-12, abs=0.5e-12)
    assert np.mean(e[:20]) == pytest.approx(1.5e-12, abs=0.05e-12)
    assert e[21] - 1.5e-12 == pytest.approx(dll.a * 40e-12, rel=0.25)


# ---- garbled inputs
def test_garbled_parameters_fail():
    good = json.loads((CASES / "params_tt_0.70V_25C.json").read_text())
    bad = dict(good)
    del bad["kpfd"]
    with pytest.raises(ModelError):
        BlockParams.from_dict(bad)
    with pytest.raises(ModelError):
        BlockParams.from_dict({**good, "kpfd": "fast"})
    with pytest.raises(ModelError):
        BlockParams.from_dict({**good, "i_step_a": float("nan")})
    with pytest.raises(ModelError):
        BlockParams.from_dict({**good, "cap_f": [[0.3, 1e-13], [0.2, 1e-13]]})
    with pytest.raises(ModelError):
        BlockParams.from_dict({**good, "line_delay_s": good["line_delay_s"][:15]})
    with pytest.raises(ModelError):
        BlockParams.from_dict({**good, "vmid_v": 0.9})
    with pytest.raises(ModelError):
        BlockParams.from_dict({**good, "surprise": 1})
    with pytest.raises(ModelError):
        BlockParams.from_dict([1, 2])


def test_missing_or_unreadable_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError):
        BlockParams.load(tmp_path / "none.json")
    broken = tmp_path / "broken.json"
    broken.write_text("{ not json")
    with pytest.raises(ModelError):
        BlockParams.load(broken)


def test_garbled_plant_inputs_fail():
    plant = AnalogPlant(params(), 4e9)
    for args in ((16, 3, 0, 1, 0, ZERO), (3, 16, 0, 1, 0, ZERO), (3, 3, 2, 1, 0, ZERO),
                 (3, 3, 0, 1, 8, ZERO), (3, 3, 0, 1, 0, (0, 0, 32, 0)), (3, 3, 0, 1, 0, (0, 0, 0)),
                 (3.0, 3, 0, 1, 0, ZERO)):
        with pytest.raises(ModelError):
            plant.ckl_cycle(*args)
    with pytest.raises(ModelError):
        AnalogPlant(params(), -4e9)
    with pytest.raises(ModelError):
        AnalogPlant(params(), 4e9, duty_in=1.2)


def test_garbled_comparison_inputs_fail():
    truth = response(0.1)
    with pytest.raises(ModelError):
        model_error_pct(truth, truth[:-5], step_index=20, tau_cycles=10)
    with pytest.raises(ModelError):
        model_error_pct(truth, truth, step_index=10, tau_cycles=10)     # fewer than 20 before
    with pytest.raises(ModelError):
        model_error_pct(truth, truth, step_index=20, tau_cycles=100)    # run too short
    nan = truth.copy()
    nan[25] = np.nan
    with pytest.raises(ModelError):
        model_error_pct(nan, truth, step_index=20, tau_cycles=10)
    flat = np.full_like(truth, 2e-12)
    with pytest.raises(ModelError):
        model_error_pct(flat, truth, step_index=20, tau_cycles=10)     # no response to compare


def test_a_model_with_its_loop_gain_off_by_2_misses_by_half_or_more():
    # the transistors stand in as the plant with the measured parameters; models with the pump's
    # current doubled or halved (the loop gain off by 2) must miss by 50 % or more
    p = params()
    dll = SampledDLL.from_params(p, 3, 3, 4e9)
    tau = dll.time_constant_s() * 4e9
    truth = step_prediction(p, 3, 3, 4e9, 40e-12, int(5 * tau) + 5, 2e-12)
    same = step_prediction(p, 3, 3, 4e9, 40e-12, int(5 * tau) + 5, 2e-12)
    assert model_error_pct(truth, same, 20, tau) < 1
    # doubled: the first kick is twice the truth's, a miss of 100 %; halved: a first-order loop
    # misses by exactly 50 % in the first cycle (a/2 against a), the event plant by 49.5 %: either
    # is far outside the specification's 20 %
    for scale, least in ((2.0, 90), (0.5, 49)):
        off = step_prediction(params(i_step_a=p.i_step_a * scale), 3, 3, 4e9, 40e-12,
                              int(5 * tau) + 5, 2e-12)
        assert model_error_pct(truth, off, 20, tau) >= least


def test_no_edge_is_lost_at_call_boundaries():
    # 3 GHz: a period that no sum of periods keeps exact; after many calls under PRESET the loop
    # must still pair REF with its own FB and lock (a lost edge made +330 ps pulses)
    p = params()
    for n_preset in (10, 13, 200):
        plant = AnalogPlant(p, 3e9)
        for _ in range(n_preset):
            plant.ckl_cycle(5, 6, 1, 1, 0, ZERO)
        for _ in range(30):
            plant.ckl_cycle(5, 6, 0, 1, 0, ZERO)
        e = [x[2] for x in plant.trace]
        assert max(abs(x) for x in e) < 10e-12
        assert p.vwin_lo_v < plant.vctrl_v < p.vwin_hi_v


def test_frequency_step_keeps_the_edge_phase():
    p = params()
    plant = AnalogPlant(p, 4e9)
    for _ in range(3):
        plant.ckl_cycle(3, 3, 1, 1, 0, ZERO)
    t_before = plant.t_s
    plant.set_frequency(3.8e9)
    # the next rising edge comes one new period after the last old one
    assert plant.t_s == pytest.approx(t_before - 250e-12 + 1 / 3.8e9, abs=1e-18)
    plant.ckl_cycle(3, 3, 1, 1, 0, ZERO)
    assert plant.t_s == pytest.approx(t_before - 250e-12 + 9 / 3.8e9, abs=1e-18)
    with pytest.raises(ModelError):
        plant.set_frequency(0)


def test_early_of_delay_matches_the_plant():
    from kniq.plant import early_of_delay
    p = params()
    for band in (0, 2, 3, 4, 8, 15):
        plant = AnalogPlant(p, 4e9)
        for _ in range(3):
            early, _ = plant.ckl_cycle(band, 3, 1, 1, 0, ZERO)
        assert early == early_of_delay(p.delay_s(band, p.vmid_v), 250e-12)
    assert early_of_delay(100e-12, 250e-12) == 1 and early_of_delay(150e-12, 250e-12) == 0
    # beyond a period the sampled flip-flop sees the delay modulo the period
    assert early_of_delay(350e-12, 250e-12) == 1


def test_q_dac_moves_pair_b_centre():
    p = params(det_off_q2_s=0.0, det_off_q3_s=0.0)
    plant = locked_plant(p)
    base = plant.detector_input_s(2, ZERO + (0,))
    # q > 0: PH90 and PH270 earlier by q * move, so the spacing PH0 -> PH90 shrinks by that much
    assert plant.detector_input_s(2, ZERO + (6,)) == pytest.approx(base - 6 * p.dac_q_move_s, rel=1e-6)
    assert plant.detector_input_s(2, ZERO + (-6,)) == pytest.approx(base + 6 * p.dac_q_move_s, rel=1e-6)
    # the duties stay
    assert plant.duties(ZERO + (6,)) == pytest.approx(plant.duties(ZERO + (0,)))
    assert plant.ckl_cycle(3, 3, 0, 1, 2, (0, 0, 0, 0, 5)) in ((0, 0), (0, 1), (1, 0), (1, 1))
    with pytest.raises(ModelError):
        plant.ckl_cycle(3, 3, 0, 1, 2, (0, 0, 0, 0, 32))


def test_a_late_correction_slows_and_rings_the_loop():
    # x = 0: first order; x = 1.5: the correction lands one and a half comparisons late
    prompt, late = SampledDLL(0.3, 8e9), SampledDLL(0.3, 8e9, x=1.5)
    assert late.weights == pytest.approx([0.0, 0.5, 0.5])
    e = late.step_response(10e-12, 6)
    # e[1] = e[0] (nothing landed), e[2] = e[1] - a (0.5 e[0]) ...
    assert e[1] == pytest.approx(10e-12)
    assert e[2] == pytest.approx(10e-12 - 0.3 * 0.5 * 10e-12)
    assert max(abs(late.closed_loop(np.geomspace(1e6, 4e9, 400)))) > max(abs(prompt.closed_loop(np.geomspace(1e6, 4e9, 400))))
    assert not SampledDLL(1.2, 8e9, x=2.0).is_stable()


def test_plant_with_a_slow_bias_path_matches_the_sampled_loop():
    p = params(bias_delay_s=100e-12)
    dev = step_deviation(p, 10)
    dll = SampledDLL.from_params(p, 3, 3, 4e9)
    assert dll.x > 1
    pole = max(abs(dll.poles())) ** 2
    assert np.allclose(dev[5:10] / dev[4:9], pole, atol=0.01)


def test_pump_mismatch_moves_the_lock_by_its_share_of_the_reset_pulse():
    # up 5 % stronger than down: the loop settles with DN wider by about 5 % of the reset pulse
    for m in (0.05, -0.05):
        p = params(pfd_offset_s=0.0, pump_mismatch=[[0.0, m], [1.0, m]])
        plant = locked_plant(p)
        e = np.array([x[2] for x in plant.trace if x[1] == 0])[-20:]
        want = -m * p.reset_pulse_s / (1 + abs(m) / 2) / p.kpfd
        assert e.mean() == pytest.approx(want, rel=0.05)


def test_pump_window_bound_stops_a_railed_loop_at_the_window():
    # every band 200 ps at 0 V to 150 ps at 0.7 V: at 4 GHz too slow at any VCTRL but within a
    # period (UP wins every comparison): VCTRL climbs to the window's top with the bound, to VDD
    # without it; at 2 GHz too fast (DN wins): down to the window's bottom, or to 0
    p = params(line_delay_s=[[[0.0, 200e-12], [0.7, 150e-12]]] * 16)
    for band, f, bound_end, free_end in ((15, 4e9, p.vwin_hi_v, p.vdd_v), (0, 2e9, p.vwin_lo_v, 0.0)):
        for bound, end in ((True, bound_end), (False, free_end)):
            plant = AnalogPlant(p, f, pump_window_bound=bound)
            plant.ckl_cycle(band, 15, 1, 1, 0, ZERO)
            for _ in range(400):
                plant.ckl_cycle(band, 15, 0, 1, 0, ZERO)
            assert plant.vctrl_v == pytest.approx(end, abs=1e-9), (band, bound)
            assert plant.vctrl_range_v() == ((p.vwin_lo_v, p.vwin_hi_v) if bound else (0.0, p.vdd_v))


def test_pump_window_bound_keeps_a_start_outside_the_window():
    # a VCTRL beyond the window's top stays where it is when pushed further out, and comes back
    # in when pushed in; inside, a push past an end stops at the end
    p = params()
    plant = AnalogPlant(p, 4e9, vctrl_v=p.vwin_hi_v + 0.02, pump_window_bound=True)
    v = plant.vctrl_v
    assert plant._bounded_vctrl(v + 0.01) == pytest.approx(v)
    assert plant._bounded_vctrl(v - 0.01) == pytest.approx(v - 0.01)
    plant.vctrl_v = p.vmid_v
    assert plant._bounded_vctrl(p.vwin_hi_v + 0.05) == pytest.approx(p.vwin_hi_v)
    assert plant._bounded_vctrl(p.vwin_lo_v - 0.05) == pytest.approx(p.vwin_lo_v)
    assert plant._bounded_vctrl(p.vmid_v + 0.01) == pytest.approx(p.vmid_v + 0.01)
    plant.vctrl_v = 0.0
    assert plant._bounded_vctrl(-0.01) == 0.0


def test_single_ended_duty_modes_known_answer_and_sign():
    # 45 % input at 4 GHz: PH0 and PH90 high 112.5 ps, PH180 and PH270 137.5 ps: x = -12.5 ps,
    # -12.5, +12.5, +12.5 at codes 0; +10 on PH0 (sourcing) widens PH0 by 2 x 10 moves, -10 on
    # PH180 (sinking) narrows PH180 by 2 x 10 sinking moves; the differential mode SEL 0 sees half
    # the pair's difference (the buffers' duty and the taps' skew set to zero)
    p = params(buf_duty_offset=0.0, tap_skew_s=(0.0, 0.0, 0.0, 0.0))
    plant = AnalogPlant(p, 4e9, duty_in=0.45)
    x = [plant.detector_input_s(4 + k, (0, 0, 0, 0)) for k in range(4)]
    assert x == pytest.approx([-12.5e-12, -12.5e-12, 12.5e-12, 12.5e-12], abs=1e-15)
    codes = (10, 0, -10, 0)
    x = [plant.detector_input_s(4 + k, codes) for k in range(4)]
    assert x[0] == pytest.approx(-12.5e-12 + 20 * p.dac_move_pos_s, abs=1e-15)
    assert x[2] == pytest.approx(12.5e-12 - 20 * p.dac_move_neg_s, abs=1e-15)
    assert x[1] == pytest.approx(-12.5e-12, abs=1e-15)
    assert plant.detector_input_s(0, codes) == pytest.approx((x[0] - x[2]) / 2, abs=1e-15)
    # output: the duty gain against the duty offset; high too long reads positive
    v = plant.detector_output_v(6, codes)
    assert v == pytest.approx(p.det_gain_d_v_per_s * (x[2] - p.det_off_d_s))
    assert plant.detector_output_v(4, codes) < 0 < v
    for sel in (4, 7):
        plant.ckl_cycle(2, 2, 1, 1, sel, codes)
    with pytest.raises(ModelError):
        plant.ckl_cycle(2, 2, 1, 1, 8, codes)
    with pytest.raises(ModelError):
        plant.detector_input_s(8)


def test_q_code_has_its_own_range():
    # the duty codes reach +-dac_max_code, the q code +-Q_MAX_CODE (31) whatever dac_max_code is
    from kniq.plant import Q_MAX_CODE
    p = params(dac_max_code=63)
    plant = AnalogPlant(p, 4e9)
    plant.ckl_cycle(2, 2, 1, 1, 0, (63, -63, 0, 0, Q_MAX_CODE))
    with pytest.raises(ModelError):
        plant.ckl_cycle(2, 2, 1, 1, 0, (0, 0, 0, 0, Q_MAX_CODE + 1))
    with pytest.raises(ModelError):
        plant.ckl_cycle(2, 2, 1, 1, 0, (64, 0, 0, 0, 0))
    with pytest.raises(ModelError):
        AnalogPlant(params(), 4e9).ckl_cycle(2, 2, 1, 1, 0, (32, 0, 0, 0))


def test_flight_share_known_answers():
    from kniq.dll import flight_share
    # a step (tau 0): the share of the flight after the change reaches the cells
    assert flight_share(0.0, 1.0, 0.25, 0.0) == pytest.approx(0.75)
    assert flight_share(0.0, 1.0, 1.5, 0.0) == 0.0
    assert flight_share(2.0, 1.0, 0.25, 0.0) == pytest.approx(1.0)
    # a lag from the edge's launch: (1 - tau (1 - exp(-d / tau))) / d; tau = d gives exp(-1)
    assert flight_share(0.0, 1.0, 0.0, 1.0) == pytest.approx(math.exp(-1), rel=1e-12)
    assert flight_share(0.0, 2.0, 0.0, 1.0) == pytest.approx((2 - (1 - math.exp(-2))) / 2, rel=1e-12)
    # long after the change the edge sees all of it; a longer lag, less of it
    assert flight_share(50.0, 1.0, 0.0, 1.0) == pytest.approx(1.0, abs=1e-12)
    assert flight_share(0.0, 1.0, 0.0, 2.0) < flight_share(0.0, 1.0, 0.0, 1.0)


def test_sampled_loop_with_a_lag_keeps_its_weights_and_slows():
    step = SampledDLL(0.1, 8e9, x=0.5)
    lag = SampledDLL(0.1, 8e9, x=0.5, y=1.0)
    assert sum(lag.weights) == pytest.approx(1.0, abs=1e-9)
    assert list(SampledDLL(0.1, 8e9, x=0.5, y=0.0).weights) == pytest.approx(list(step.weights))
    assert lag.weights[0] < step.weights[0]          # less of the correction in the first comparison
    assert lag.bandwidth_hz() != pytest.approx(step.bandwidth_hz(), rel=1e-3)
    with pytest.raises(ModelError):
        SampledDLL(0.1, 8e9, x=0.5, y=-0.1)
    with pytest.raises(ModelError):
        params(bias_tau_s=-1e-12)


def test_plant_with_a_lagging_bias_path_matches_the_sampled_loop():
    # dead time 20 ps and a 150 ps time constant: the plant's decay after a step follows the
    # sampled loop's slowest pole with the same x and y
    p = params(bias_delay_s=20e-12, bias_tau_s=150e-12)
    dev = step_deviation(p, 12)
    dll = SampledDLL.from_params(p, 3, 3, 4e9)
    assert dll.y > 0.5
    pole = max(abs(dll.poles())) ** 2
    assert np.allclose(dev[8:14] / dev[7:13], pole, atol=0.01)
    # without the lag the first comparison after the step sees more of the correction (tt file,
    # band 3: a kick of 0.52 ps against 0.29 ps with the lag, a 10 ps step)
    kick_step = step_deviation(params(bias_delay_s=20e-12), 2)[1]
    assert dev[1] < 0.7 * kick_step
