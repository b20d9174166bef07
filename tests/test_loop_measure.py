"""Tests of the loop bench's measurement of one run (benches/loop.py: measure) on a synthetic
waveform file with known phase errors, lock figures, step and power; and of its deck helpers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import loop  # noqa: E402
from kniq.measure import MeasureError  # noqa: E402

VDD = 0.7
T = 250e-12
T_CLK, T_REL, T_STEP, T_STOP = 0.5e-9, 1.0e-9, 10.5e-9, 16e-9
STEP = 40e-12


def clock(rises, width, t):
    """A clock on grid t rising (10 ps linear edges, centred) at each time of rises, high for width."""
    knots_t, knots_v = [0.0], [0.0]
    for r in rises:
        knots_t += [r - 5e-12, r + 5e-12, r + width - 5e-12, r + width + 5e-12]
        knots_v += [0.0, VDD, VDD, 0.0]
    return np.interp(t, knots_t, knots_v)


def write_wave(path, err_fn, errn_fn, step=STEP, power_a=1e-3, ph_offsets=(0.0, 0.0, 0.0, 0.0), flat=None,
               ph_highs=None):
    """REF rises at T_CLK + n T (+ step from T_STEP on); FB at REF's edge + err_fn(n) (n counted
    from the first REF edge after T_REL); REF_N half a period after REF, FB_N at REF_N + errn_fn(n).
    PH0..PH270 rise 20 ps after REF + k T / 4 + ph_offsets[k], high half a period or ph_highs[k]
    (the step reaches them with REF's edge); the phase named by flat stays low."""
    t = np.arange(0.0, T_STOP + 0.5e-12, 1e-12)
    n_all = np.arange(0, int(T_STOP / T) + 2)
    ref = T_CLK + n_all * T
    ref = np.where(ref >= T_STEP - 1e-15, ref + step, ref)
    first = int(np.searchsorted(ref, T_REL + 20e-12))
    n = n_all - first
    fb = ref + np.array([err_fn(k) for k in n])
    refn = ref + T / 2
    fbn = refn + np.array([errn_fn(k) for k in n])
    cols = {"ref": clock(ref, T / 2, t), "fb": clock(fb, T / 2, t), "ref_n": clock(refn, T / 2, t),
            "fb_n": clock(fbn, T / 2, t), "vctrl": np.full_like(t, 0.4), "i_vdd": np.full_like(t, -power_a),
            "vmid": np.full_like(t, 0.325)}
    for k, name in enumerate(loop.PHASE_COLUMNS):
        high = T / 2 if ph_highs is None else ph_highs[k]
        cols[name] = np.zeros_like(t) if name == flat else clock(ref + 20e-12 + k * T / 4 + ph_offsets[k], high, t)
    data = []
    for name in loop.COLUMNS:
        data += [t, cols.get(name, np.zeros_like(t))]
    np.savetxt(path, np.column_stack(data), fmt="%.12e")
    return ref[first:]


def k_step():
    return int(round((T_STEP - T_CLK) / T)) - int(np.ceil((T_REL + 20e-12 - T_CLK) / T))


def known_errors(k):
    ks = k_step()
    if k < ks:
        return 3e-12 + (1e-12 if k % 2 else -0.5e-12) + (20e-12 if k == 0 else 0.0)
    if k == ks:
        return -STEP + 3e-12
    return 3e-12 - 0.1 * STEP * 0.9 ** (k - ks - 1)


def measure(path):
    return loop.measure(path, "test", VDD, 4, 3, 0.5, STEP, T, T_REL, T_STEP, T_STOP)


def test_measure_known_run(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, known_errors, lambda k: -2e-12)
    r = measure(path)
    ks = k_step()
    assert r.step_index == ks
    # REF edges up to a period before the end: 20 after the step cycle (10.54 to 15.54 ns)
    assert r.cycles_after_step == 20
    assert r.start_error_s == pytest.approx(22.5e-12, abs=0.05e-12)
    assert r.lock_error_s == pytest.approx(4e-12, abs=0.05e-12)
    assert r.lock_wander_s == pytest.approx(1.5e-12, abs=0.05e-12)
    assert r.static_error_s == pytest.approx(3.25e-12, abs=0.05e-12)
    assert r.falling_static_error_s == pytest.approx(-2e-12, abs=0.05e-12)
    assert r.line_delay_error_s == pytest.approx(0.625e-12, abs=0.05e-12)
    assert r.step_cycle_error_s == pytest.approx(-37e-12, abs=0.05e-12)
    assert r.step_peak_s == pytest.approx(4.25e-12, abs=0.05e-12)   # 4 ps kick plus 0.25 ps below the static error
    assert r.power_w == pytest.approx(0.7e-3, rel=1e-6)
    n, e = r.step_response()
    assert n[0] == -20 and n[20] == 0 and e[20] == pytest.approx(-37e-12, abs=0.05e-12)
    assert r.vctrl_release_v == pytest.approx(0.4) and r.vmid_v == pytest.approx(0.325)


def test_measure_sign_of_a_late_fb_and_of_the_falling_pfd(tmp_path):
    # FB late everywhere by 6 ps (line too slow): positive; the falling PFD 6 ps early: negative
    path = tmp_path / "wave.txt"
    write_wave(path, lambda k: -STEP + 6e-12 if k == k_step() else 6e-12, lambda k: -6e-12)
    r = measure(path)
    assert r.static_error_s == pytest.approx(6e-12, abs=0.05e-12)
    assert r.falling_static_error_s == pytest.approx(-6e-12, abs=0.05e-12)
    assert r.line_delay_error_s == pytest.approx(0.0, abs=0.05e-12)


def test_measure_refuses_a_run_without_the_step_and_a_short_run(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, lambda k: 2e-12, lambda k: 0.0, step=0.0)
    with pytest.raises(MeasureError, match="step"):
        measure(path)
    write_wave(path, known_errors, lambda k: 0.0)
    with pytest.raises(MeasureError, match="short"):
        loop.measure(path, "test", VDD, 4, 3, 0.5, STEP, T, T_REL, T_STEP, 2 * T_STOP)


def test_params_and_link(tmp_path):
    deck = loop.DECK.read_text()
    changed = loop.set_params(deck, {"t_step": 20e-9, "t_rst": 0.7e-9})
    assert loop.param(changed, "t_step") == pytest.approx(20e-9) and loop.param(changed, "t_rst") == pytest.approx(0.7e-9)
    assert loop.param(changed, "t_stop") == loop.param(deck, "t_stop")
    with pytest.raises(loop.LoopError):
        loop.param(deck, "no_such_param")
    with pytest.raises(loop.LoopError):
        loop.set_params(deck, {"no_such_param": 1})
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n.param vdd=0.665\n")
    assert loop.header_vdd(header) == 0.665
    header.write_text(".temp 25\n")
    with pytest.raises(loop.LoopError):
        loop.header_vdd(header)


def pwl_points(deck_text, name):
    """(times, values with vdd = 1) of the PWL source `name` in a deck written by input_pwl."""
    text = deck_text.split(f"\n{name} ", 1)[1]
    body = text[text.index("pwl(") + 4:text.index(")")].replace("\n+", " ").replace("{vdd}", "1")
    nums = [float(x) for x in body.split()]
    return np.array(nums[0::2]), np.array(nums[1::2])


def test_input_pwl_puts_every_edge_where_the_pulse_sources_do():
    base = loop.DECK.read_text()
    deck = loop.set_params(base, {"t_stop": loop.param(base, "t_step") + 1.5e-9})
    out = loop.input_pwl(deck)
    assert "vckp_r" not in out and "vckn_f" not in out and out.count("\nrckp ") == 1
    t, v = pwl_points(out, "vckp")
    per, t_clk, t_step = 250e-12, loop.param(deck, "t_clk"), loop.param(deck, "t_step")
    rises = t[1:][(np.diff(v) > 0)]                       # the ends of the rising ramps' starts
    starts = t[:-1][np.diff(v) > 0]
    k_step = round((t_step - t_clk) / per)
    # before the step on the clock's grid, from it on 40 ps later; 15 ps edges; high for half a period
    assert starts[0] == pytest.approx(t_clk, abs=1e-15)
    assert starts[k_step - 1] == pytest.approx(t_clk + (k_step - 1) * per, abs=1e-15)
    assert starts[k_step] == pytest.approx(t_step + 40e-12, abs=1e-15)
    assert starts[k_step + 3] - starts[k_step + 2] == pytest.approx(per, abs=1e-15)
    assert np.allclose(rises - starts, 15e-12, atol=1e-15)
    falls = t[:-1][np.diff(v) < 0]
    assert falls[k_step] - starts[k_step] == pytest.approx(per / 2, abs=1e-15)
    # CKN is the complement
    tn, vn = pwl_points(out, "vckn")
    assert np.array_equal(tn, t) and np.allclose(vn, 1 - v)
    # a step the other way (earlier) is refused, as is a deck without the six sources
    with pytest.raises(loop.LoopError):
        loop.input_pwl(loop.set_params(deck, {"step": -40e-12}))
    with pytest.raises(loop.LoopError):
        loop.input_pwl(out)


def test_lock_spacings_known_answer_and_window_before_the_step(tmp_path):
    # PH90 2 ps late, PH270 1 ps early: PH0 -> PH90 +2, PH90 -> PH180 -2, PH180 -> PH270 -1,
    # PH270 -> PH0 +1 ps; the 40 ps step (with REF) must not enter the window's last gap
    path = tmp_path / "wave.txt"
    write_wave(path, known_errors, lambda k: -2e-12, ph_offsets=(0.0, 2e-12, 0.0, -1e-12))
    r = measure(path)
    assert r.spacing_errors_s == pytest.approx((2e-12, -2e-12, -1e-12, 1e-12), abs=0.02e-12)
    # the other way round: PH0 3 ps late gives -3 ps on PH0 -> PH90 and +3 ps on PH270 -> PH0
    write_wave(path, known_errors, lambda k: -2e-12, ph_offsets=(3e-12, 0.0, 0.0, 0.0))
    r = measure(path)
    assert r.spacing_errors_s == pytest.approx((-3e-12, 0.0, 0.0, 3e-12), abs=0.02e-12)


def test_lock_duties_known_answer_each_phase_its_own(tmp_path):
    # PH90 high 5 ps longer than half a period, PH270 3 ps shorter: 52 % and 48.8 % at 4 GHz; the
    # rising spacings stay (only the falling edges move)
    path = tmp_path / "wave.txt"
    write_wave(path, known_errors, lambda k: -2e-12, ph_highs=(T / 2, T / 2 + 5e-12, T / 2, T / 2 - 3e-12))
    r = measure(path)
    assert [h / T for h in r.high_times_s] == pytest.approx([0.5, 0.52, 0.5, 0.488], abs=2e-4)
    assert r.spacing_errors_s == pytest.approx((0.0, 0.0, 0.0, 0.0), abs=0.02e-12)
    # the other way round: PH0 shorter, PH180 longer
    write_wave(path, known_errors, lambda k: -2e-12, ph_highs=(T / 2 - 5e-12, T / 2, T / 2 + 3e-12, T / 2))
    r = measure(path)
    assert [h / T for h in r.high_times_s] == pytest.approx([0.48, 0.5, 0.512, 0.5], abs=2e-4)


def test_lock_spacings_refuse_a_missing_phase(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, known_errors, lambda k: -2e-12, flat="ph180")
    with pytest.raises(MeasureError):
        measure(path)


def test_worst_spacing_takes_the_largest_magnitude_in_either_order():
    assert loop.worst_spacing([0.2e-12, -1.5e-12, 1.0e-12, 0.3e-12]) == pytest.approx(1.5e-12)
    assert loop.worst_spacing([1.5e-12, -0.2e-12, -1.0e-12, -0.3e-12]) == pytest.approx(1.5e-12)
    assert loop.worst_spacing([0.1e-12, 0.3e-12, -0.2e-12, 2.0e-12]) == pytest.approx(2.0e-12)
    for bad in ([], [1e-12, 2e-12, 3e-12], [1e-12, float("nan"), 0.0, 0.0]):
        with pytest.raises(MeasureError):
            loop.worst_spacing(bad)


def printed(capsys, r):
    loop.print_figures(r)
    out = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        out[name] = float(value)
    return out


def test_printed_tap_skew_is_the_worst_spacing_in_either_order(tmp_path, capsys):
    # PH90 2 ps late, PH270 0.5 ps early: spacings +2, -2, -0.5, +0.5 ps; worst 2 ps
    path = tmp_path / "wave.txt"
    write_wave(path, known_errors, lambda k: -2e-12, ph_offsets=(0.0, 2e-12, 0.0, -0.5e-12))
    out = printed(capsys, measure(path))
    assert out["spacing_ph0_ps"] == pytest.approx(2.0, abs=0.02)
    assert out["spacing_ph90_ps"] == pytest.approx(-2.0, abs=0.02)
    assert out["spacing_ph180_ps"] == pytest.approx(-0.5, abs=0.02)
    assert out["spacing_ph270_ps"] == pytest.approx(0.5, abs=0.02)
    assert out["tap_skew_ps"] == pytest.approx(2.0, abs=0.02)
    assert out["tap_skew_ps"] == out["spacing_worst_ps"]
    assert out["duty_ph0_pct"] == pytest.approx(50.0, abs=0.02)
    # the worst on the other side: PH180 3 ps early (PH90 -> PH180 -3, PH180 -> PH270 +3)
    write_wave(path, known_errors, lambda k: -2e-12, ph_offsets=(0.0, 0.0, -3e-12, 0.0))
    out = printed(capsys, measure(path))
    assert out["tap_skew_ps"] == pytest.approx(3.0, abs=0.02)
    assert out["spacing_ph90_ps"] == pytest.approx(-3.0, abs=0.02)
    # the codes are held: no integrator figures are printed any more
    assert not [name for name in out if name.startswith(("dac_", "sel_"))]


def test_rest_after_step_known_answer_and_sign(tmp_path):
    # rests at +3.25 ps before the step and comes to -1.5 ps after it (a second state, below the
    # first): the rest window is the run's last 20 cycles, all after the step
    ks = k_step()

    def errors(k):
        if k < ks:
            return 3e-12 + (1e-12 if k % 2 else -0.5e-12)
        if k == ks:
            return -STEP + 3e-12
        return -1.5e-12 + (0.4e-12 if k % 2 else 0.0)
    path = tmp_path / "wave.txt"
    write_wave(path, errors, lambda k: 0.0)
    r = measure(path)
    end, wander = r.rest_after_step()
    assert end == pytest.approx(-1.3e-12, abs=0.05e-12)
    assert wander == pytest.approx(0.4e-12, abs=0.05e-12)
    assert end - r.static_error_s == pytest.approx(-4.55e-12, abs=0.05e-12)
    # the other way round: from below to above gives the opposite sign
    write_wave(path, lambda k: -errors(k) if k != ks else -STEP - 3e-12, lambda k: 0.0)
    r = measure(path)
    end, _ = r.rest_after_step()
    assert end - r.static_error_s == pytest.approx(4.55e-12, abs=0.05e-12)


def test_rest_after_step_back_to_one_state_and_printed(tmp_path, capsys):
    path = tmp_path / "wave.txt"
    write_wave(path, known_errors, lambda k: -2e-12)
    r = measure(path)
    end, _ = r.rest_after_step()
    # the tail of 3 ps - 0.1 STEP 0.9^n, 20 cycles after the step: within 0.1 ps of 3 ps
    assert end == pytest.approx(3e-12 - 4e-12 * np.mean(0.9 ** np.arange(0, 20)), abs=0.05e-12)
    loop.print_figures(r)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["rest_shift_ps"]) == pytest.approx((end - r.static_error_s) * 1e12, abs=1e-4)
    assert float(printed["end_error_ps"]) == pytest.approx(end * 1e12, abs=1e-4)


def test_rest_after_step_refuses_a_window_longer_than_the_response(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, known_errors, lambda k: 0.0)
    r = measure(path)
    with pytest.raises(MeasureError, match="fewer"):
        r.rest_after_step(r.cycles_after_step + 1)


def test_corner_tmax_by_process_and_unknown_corner_fails():
    assert loop.corner_tmax("tt_0.70V_25C") == pytest.approx(2e-12)
    assert loop.corner_tmax("ss_0.665V_100C") == pytest.approx(2e-12)
    assert loop.corner_tmax("ff_0.735V_0C") == pytest.approx(1.5e-12)
    # every retry is shorter than the one before it
    assert all(a > b for a, b in zip(loop.TMAX_RETRY_S, loop.TMAX_RETRY_S[1:]))
    for bad in ("nokit_0.70V_25C", "", "t_0.70V"):
        with pytest.raises(loop.LoopError, match="largest time step"):
            loop.corner_tmax(bad)
