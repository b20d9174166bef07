"""Tests of the model's plant a phase (model/kniq/phaseplant.py) and of its figures in the
committed parameter files: known-answer moves of a phase by a code (both signs, both DACs), a
slice's decision flipping at its trip, the slices' settling, and missing or garbled figures
failing."""

import copy
import importlib.util
import json
import math
import pathlib

import pytest

from kniq.dll import ModelError
from kniq.phaseplant import (DUTY_MID, SHIFT_MID, PhaseParams, PhasePlant, PhasePlantError, Spread,
                             _two_stage, load_corner)

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt_0.70V_25C", "ss_0.665V_100C", "ff_0.735V_0C")
PS = 1e-12
MID4 = (DUTY_MID,) * 4
SMID4 = (SHIFT_MID,) * 4


def tt():
    return load_corner(CASES / "params_tt_0.70V_25C.json")


def simple_phase(corner="tt_0.70V_25C", **kw):
    """Figures with round numbers: duty DAC rise -20 / +10 ps and fall +30 / -15 ps at 511 / 0;
    shift DAC rise -8 / +6 ps and fall -4 / +9 ps at 127 / 0."""
    data = dict(corner=corner,
                duty_dac_s=[[0, 10 * PS, -15 * PS], [256, 0.0, 0.0], [511, -20 * PS, 30 * PS]],
                shift_dac_s=[[0, 6 * PS, 9 * PS], [64, 0.0, 0.0], [127, -8 * PS, -4 * PS]],
                slice_gain_v_per_s=[5e9, -5e9, 8e9, -8e9],
                slice_trip_s=[[0.5 * PS, -0.5 * PS, 7 * PS, -7 * PS]] * 4,
                slice_tau_node_s=[1.2e-9, 1.0e-9], slice_tau_filter_s=1.6e-9)
    data.update(kw)
    return PhaseParams.from_dict(data)


def locked_plant(phase=None, f=4e9, duty_in=0.5, spread=None):
    params, ph = tt()
    band = 2
    v = params.lock_vctrl_v(band, f)
    plant = PhasePlant(params, phase or ph, f, duty_in=duty_in, vctrl_v=v, pump_window_bound=True,
                       spread=spread)
    return plant, band


def run(plant, band, sel, duty=MID4, shift=SMID4, cycles=1):
    out = None
    for _ in range(cycles):
        out = plant.ckl_cycle(band, 3, 0, 1, sel, duty, shift)
    return out


# ---- a phase's move by a code ----------------------------------------------------------------

def test_duty_dac_moves_both_signs():
    plant, _ = locked_plant(simple_phase())
    h0, r0 = plant.phases(MID4, SMID4)
    h, r = plant.phases((511, 0, 384, 128), SMID4)
    # code 511: rise -20, fall +30 -> high +50; code 0: rise +10, fall -15 -> high -25
    assert r[0] - r0[0] == pytest.approx(-20 * PS, abs=1e-16)
    assert h[0] - h0[0] == pytest.approx(50 * PS, abs=1e-16)
    assert r[1] - r0[1] == pytest.approx(10 * PS, abs=1e-16)
    assert h[1] - h0[1] == pytest.approx(-25 * PS, abs=1e-16)
    # linear between: code 384 is half way up (127.5 of 255 codes), 128 half way down
    assert r[2] - r0[2] == pytest.approx(-20 * PS * 128 / 255, abs=1e-16)
    assert h[3] - h0[3] == pytest.approx(-25 * PS * 0.5, abs=1e-16)


def test_shift_dac_moves_both_signs():
    plant, _ = locked_plant(simple_phase())
    h0, r0 = plant.phases(MID4, SMID4)
    h, r = plant.phases(MID4, (127, 0, 64, 96))
    assert r[0] - r0[0] == pytest.approx(-8 * PS, abs=1e-16)        # earlier at 127
    assert h[0] - h0[0] == pytest.approx(4 * PS, abs=1e-16)         # fall -4 less rise -8
    assert r[1] - r0[1] == pytest.approx(6 * PS, abs=1e-16)         # later at 0
    assert h[1] - h0[1] == pytest.approx(3 * PS, abs=1e-16)
    assert (r[2], h[2]) == pytest.approx((r0[2], h0[2]), abs=1e-18)
    assert r[3] - r0[3] == pytest.approx(-8 * PS * 32 / 63, abs=1e-16)
    # a spacing follows its two phases' rising edges: PH0 8 ps earlier, PH90 6 ps later
    s0 = plant.spacing_errors_s(MID4, SMID4)
    s = plant.spacing_errors_s(MID4, (127, 0, 64, 64))
    assert s[0] - s0[0] == pytest.approx(14 * PS, abs=1e-16)
    assert s[3] - s0[3] == pytest.approx(-8 * PS, abs=1e-16)     # PH270 -> PH0 shorter


def test_committed_duty_dac_reaches_its_measured_ends():
    # bench act at tt: +42.50 / -40.04 ps of high time at 511 / 0 (rise -19.30 / +27.67 ps)
    plant, _ = locked_plant()
    h0, r0 = plant.phases(MID4, SMID4)
    h, r = plant.phases((511, 0, 256, 256), SMID4)
    assert (h[0] - h0[0]) / PS == pytest.approx(42.50, abs=0.01)
    assert (h[1] - h0[1]) / PS == pytest.approx(-40.04, abs=0.01)
    assert (r[0] - r0[0]) / PS == pytest.approx(-19.30, abs=0.01)


def test_input_duty_and_taps():
    # PH0 and PH90 carry the input's duty, PH180 and PH270 its complement; PH180 rises at d T
    plant, _ = locked_plant(simple_phase(), duty_in=0.4)
    T = plant.period_s
    widen = plant.p.buf_duty_offset * T
    h, _ = plant.phases(MID4, SMID4)
    assert h[0] == pytest.approx(0.4 * T + widen, abs=1e-16)
    assert h[2] == pytest.approx(0.6 * T + widen, abs=1e-16)
    s = plant.spacing_errors_s(MID4, SMID4)
    assert s[1] == pytest.approx(0.4 * T - plant.delay_s() / 2 - T / 4 + sum(plant.p.tap_skew_s[1:2]),
                                 abs=1e-15)


# ---- a slice's decision at its trip ------------------------------------------------------------

@pytest.mark.parametrize("sel", [0, 1])
def test_duty_slice_flips_at_its_trip(sel):
    """Slice 0's x (PH0's high time less T/2) put 0.05 ps either side of its SEL trip by the
    plant's own high-time offset: DET0 flips, SEL 0 high above the trip and SEL 1 below."""
    base, band = locked_plant()
    run(base, band, sel, cycles=20)
    x0 = base.slice_inputs_s(sel)[0]
    trip = base.trips_s[0][sel]
    got = []
    for side in (+1, -1):
        high = (trip - x0 + side * 0.05 * PS, 0.0, 0.0, 0.0)
        plant, band = locked_plant(spread=Spread(high_s=high))
        _, det = run(plant, band, sel, cycles=20)
        got.append(det[0])
    assert got == ([1, 0] if sel == 0 else [0, 1])


@pytest.mark.parametrize("sel", [2, 3])
def test_spacing_slice_flips_at_its_trip(sel):
    base, band = locked_plant()
    run(base, band, sel, cycles=20)         # the loop moves D a little: read x where it ends
    x0 = base.slice_inputs_s(sel)[1]        # slice 1: PH90 -> PH180
    trip = base.trips_s[1][sel]
    got = []
    for side in (+1, -1):
        # PH180 later by d: the spacing PH90 -> PH180 grows by d, PH180 -> PH270 shrinks
        rise = (0.0, 0.0, trip - x0 + side * 0.05 * PS, 0.0)
        plant, band = locked_plant(spread=Spread(rise_s=rise))
        _, det = run(plant, band, sel, cycles=20)
        got.append(det[1])
    assert got == ([1, 0] if sel == 2 else [0, 1])


def test_slice_offsets_move_trips_as_drawn():
    plant, _ = locked_plant(spread=Spread(duty_s=(1 * PS, 0, 0, 0), spacing_s=(0, 2 * PS, 0, 0)))
    base, _ = locked_plant()
    assert plant.trips_s[0][0] == pytest.approx(base.trips_s[0][0] - 1 * PS)
    assert plant.trips_s[0][1] == pytest.approx(base.trips_s[0][1] + 1 * PS)
    assert plant.trips_s[1][2] == pytest.approx(base.trips_s[1][2] - 2 * PS)
    assert plant.trips_s[1][3] == pytest.approx(base.trips_s[1][3] + 2 * PS)


# ---- settling ---------------------------------------------------------------------------------

def test_two_stage_known_answer():
    # u = 1 from rest, tau1 = 1, tau2 = 2, dt = 1: y2 = 1 + e^-1 - 2 e^-0.5
    y1, y2 = _two_stage([0.0, 0.0], 1.0, 1.0, 2.0, 1.0)
    assert y1 == pytest.approx(1 - math.exp(-1))
    assert y2 == pytest.approx(1 + math.exp(-1) - 2 * math.exp(-0.5))
    # the same with the stages swapped: the response is symmetric in tau1, tau2
    assert _two_stage([0.0, 0.0], 1.0, 2.0, 1.0, 1.0)[1] == pytest.approx(y2)


def test_decision_early_in_the_wait_is_the_old_one():
    """Slice 0 held long in SEL 0 at +10 ps of high time (output about +50 mV), then the codes
    move PH0's high time to 0.3 ps below the trip: the first cycle's decision still reads the old
    output (DET0 = 1), a later one the new (DET0 = 0); the cycle where it flips follows the time
    constants (2 ns a cycle at 4 GHz against 1.2 and 1.6 ns)."""
    base, band = locked_plant()
    x0 = base.slice_inputs_s(0)[0]
    trip = base.trips_s[0][0]
    plant, band = locked_plant(spread=Spread(high_s=(trip - x0 + 10 * PS, 0, 0, 0)))
    _, det = run(plant, band, 0, cycles=30)
    assert det[0] == 1
    # duty code that takes 10.3 ps off PH0: the DAC's falling edge and rising edge at that code
    ph = plant.ph
    h_mid = plant.phases(MID4, SMID4)[0][0]
    code = min(range(DUTY_MID), key=lambda c: abs(plant.phases((c, 256, 256, 256), SMID4)[0][0]
                                                   - h_mid + 10.3 * PS))
    assert plant.slice_inputs_s(0, (code, 256, 256, 256))[0] < plant.trips_s[0][0]
    dets = [run(plant, band, 0, duty=(code, 256, 256, 256))[1][0] for _ in range(8)]
    assert dets[0] == 1 and dets[-1] == 0
    flip = dets.index(0)
    assert 1 <= flip <= 4
    # ten times faster stages: the first decision is already the new one
    fast = copy.deepcopy(ph.to_dict())
    fast["slice_tau_node_s"] = [t / 10 for t in fast["slice_tau_node_s"]]
    fast["slice_tau_filter_s"] /= 10
    plant2, band = locked_plant(PhaseParams.from_dict(fast), spread=plant.spread)
    run(plant2, band, 0, cycles=30)
    assert run(plant2, band, 0, duty=(code, 256, 256, 256))[1][0] == 0


def test_en_low_reads_zero():
    plant, band = locked_plant(spread=Spread(high_s=(20 * PS, 20 * PS, 20 * PS, 20 * PS)))
    assert run(plant, band, 0, cycles=10)[1] == (1, 1, 1, 1)
    assert plant.ckl_cycle(band, 3, 0, 0, 0, MID4, SMID4) == (0, (0, 0, 0, 0))
    assert plant.slice_outputs_v() == (0.0, 0.0, 0.0, 0.0)


def test_codes_checked():
    plant, band = locked_plant()
    for duty, shift in (((512, 256, 256, 256), SMID4), (MID4, (128, 64, 64, 64)),
                        ((256, 256, 256), SMID4), ((-1, 256, 256, 256), SMID4)):
        with pytest.raises(ModelError):
            plant.ckl_cycle(band, 3, 0, 1, 0, duty, shift)
    with pytest.raises(ModelError):
        plant.ckl_cycle(band, 3, 0, 1, 4, MID4, SMID4)


# ---- the figures ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_committed_files_load_with_their_own_figures(corner):
    params, phase = load_corner(CASES / f"params_{corner}.json")
    assert params.corner == phase.corner == corner
    # each figure's run is the corner's own (no tt figure stands in at ss or ff)
    for key in ("duty_dac_s", "shift_dac_s", "slices"):
        assert f"at {corner}" in phase.sources[key]
    assert "at tt_" not in json.dumps(phase.sources).replace(f"at {corner}", "")


def test_committed_figures_known_answers():
    _, ss = load_corner(CASES / "params_ss_0.665V_100C.json")
    # bench det_pp at ss on the cell with the dummies: +4.71 / -4.79 / +7.84 / -7.85 mV/ps,
    # slice 0's trips +0.90 / -0.78 and +7.84 / -7.82 ps
    assert ss.slice_gain_v_per_s == pytest.approx([4.71e9, -4.79e9, 7.84e9, -7.85e9])
    assert ss.slice_trip_s[0] == pytest.approx([0.90 * PS, -0.78 * PS, 7.84 * PS, -7.82 * PS])
    # node 49.0 kohm x 30 fF x 1.2; filter 40 kohm x 40 fF x 1.44
    assert ss.slice_tau_node_s[0] == pytest.approx(49.0e3 * 30e-15 * 1.2)
    assert ss.slice_tau_filter_s == pytest.approx(1.6e-9 * 1.44)
    # bench act at ss: the shift DAC's code 0 rises 28.99 ps later (sampled table)
    assert ss.shift_rise_s[0] / PS == pytest.approx(28.99, abs=0.01)


def test_generator_reproduces_the_committed_phase_sections():
    spec = importlib.util.spec_from_file_location("params_script", ROOT / "scripts" / "params.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    for corner in CORNERS:
        data = json.loads((CASES / f"params_{corner}.json").read_text())
        assert json.loads(json.dumps(script.phase_figures(corner))) == data["phase"]


# ---- missing or garbled figures ----------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelError):
        load_corner(tmp_path / "params_none.json")


def test_garbled_files_fail(tmp_path):
    good = json.loads((CASES / "params_tt_0.70V_25C.json").read_text())
    path = tmp_path / "p.json"
    path.write_text('{"corner": "tt_0.70V_25C", ')
    with pytest.raises(ModelError):
        load_corner(path)
    cases = []
    d = copy.deepcopy(good); del d["phase"]; cases.append(d)
    d = copy.deepcopy(good); del d["phase"]["slice_trip_s"]; cases.append(d)
    d = copy.deepcopy(good); d["phase"]["slice_trip_s"][2] = [0.0, 0.0, 0.0]; cases.append(d)
    d = copy.deepcopy(good); d["phase"]["slice_gain_v_per_s"][1] = 5e9; cases.append(d)
    d = copy.deepcopy(good); d["phase"]["duty_dac_s"][1] = [256, 1e-12, 0.0]; cases.append(d)
    d = copy.deepcopy(good); d["phase"]["shift_dac_s"] = d["phase"]["shift_dac_s"][1:]; cases.append(d)
    d = copy.deepcopy(good); d["phase"]["slice_tau_filter_s"] = "fast"; cases.append(d)
    d = copy.deepcopy(good); d["phase"]["slice_tau_node_s"] = [0.0, 1e-9]; cases.append(d)
    d = copy.deepcopy(good); d["phase"]["corner"] = "ss_0.665V_100C"; cases.append(d)
    d = copy.deepcopy(good); d["phase"]["extra"] = 1; cases.append(d)
    for k, d in enumerate(cases):
        path.write_text(json.dumps(d))
        with pytest.raises(PhasePlantError):
            load_corner(path)
        assert isinstance(PhasePlantError("x"), ModelError), k


def test_nan_figure_fails():
    with pytest.raises(PhasePlantError):
        simple_phase(slice_gain_v_per_s=[5e9, -5e9, float("nan"), -8e9])
