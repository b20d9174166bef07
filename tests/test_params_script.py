"""Tests of scripts/params.py's block figures (the figures that bench model does not measure):
known answers in the parameters' units, each corner its own, bench model's figures kept, an unknown
corner failing."""

import importlib.util
import json
import pathlib

import pytest

from kniq.dll import BlockParams, ModelError

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("params_script", ROOT / "scripts" / "params.py")
params_script = importlib.util.module_from_spec(spec)
spec.loader.exec_module(params_script)

PS = 1e-12


def test_block_figures_known_answers():
    f, source = params_script.block_figures("ff_0.735V_0C")
    # bench det at ff: 5.04 mV/ps duty gain, 0.47 ps duty offset, 8.84 mV/ps quadrature gain,
    # trip points +3.53 / -3.42 ps
    assert f["det_gain_d_v_per_s"] == pytest.approx(5.04e9)
    assert f["det_off_d_s"] == pytest.approx(0.47 * PS)
    assert f["det_gain_q_v_per_s"] == pytest.approx(8.84e9)
    assert (f["det_off_q2_s"], f["det_off_q3_s"]) == pytest.approx((3.53 * PS, -3.42 * PS))
    # 56 kohm x 30 fF and 40 kohm x 40 fF at r_scale x c_scale = 0.64
    assert f["det_tau_s"] == pytest.approx([1.6800e-9 * 0.64, 1.6e-9 * 0.64])
    # bench buf at ff: 49.44 % in, 50.05 % out
    assert f["buf_duty_offset"] == pytest.approx(0.0061)
    # bench line --skew at ff on the present cells (commit fc829be): -0.024 / +0.024 ps alternating
    assert f["tap_skew_s"] == pytest.approx([-0.024 * PS, 0.024 * PS, -0.024 * PS, 0.024 * PS])
    assert sum(f["tap_skew_s"]) == pytest.approx(0.0, abs=1e-18)     # the four close the cycle
    # bench dac at tt: +11.82 / -12.75 ps at +-31, the centre -6.87 / +7.37 ps
    assert (f["dac_move_pos_s"], f["dac_move_neg_s"]) == pytest.approx((11.82 / 31 * PS, 12.75 / 31 * PS))
    assert f["dac_q_move_s"] == pytest.approx(7.12 / 31 * PS)
    assert f["dac_max_code"] == 31
    assert "not run at ff" in source


def test_block_figures_differ_by_corner():
    tt, _ = params_script.block_figures("tt_0.70V_25C")
    ss, src = params_script.block_figures("ss_0.665V_100C")
    assert tt["det_gain_d_v_per_s"] == pytest.approx(4.42e9)
    assert ss["det_gain_d_v_per_s"] == pytest.approx(3.53e9)
    assert ss["det_off_d_s"] == pytest.approx(1.22 * PS)
    assert ss["det_tau_s"][0] == pytest.approx(1.68e-9 * 1.44)
    # the --skew runs at commit fc829be, each less its four's mean (tt -0.002 ps, ss -0.011 ps)
    assert tt["tap_skew_s"][0] == pytest.approx(0.07675 * PS)
    assert ss["tap_skew_s"][0] == pytest.approx(-0.058 * PS)
    assert sum(ss["tap_skew_s"]) == pytest.approx(0.0, abs=1e-18)
    assert "not run at ss" in src


def test_with_block_figures_keeps_bench_models_figures():
    data = json.loads((ROOT / "tests" / "cases" / "params_tt_0.70V_25C.json").read_text())
    base = BlockParams.from_dict(data)
    p = params_script.with_block_figures(base)
    assert p.line_delay_s == base.line_delay_s
    assert (p.vmid_v, p.kpfd, p.i_step_a, p.bias_delay_s) == (base.vmid_v, base.kpfd, base.i_step_a,
                                                              base.bias_delay_s)
    assert p.det_off_q2_s == pytest.approx(4.12 * PS)
    assert "blocks" in p.sources and "not measured here" not in p.sources


def test_unknown_corner_fails():
    with pytest.raises(ModelError):
        params_script.block_figures("nokit_0.70V_25C")
