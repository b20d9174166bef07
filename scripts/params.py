#!/usr/bin/env python3
"""Write the model's block-parameter files tests/cases/params_<corner>.json.

    python3 scripts/params.py datasheet          from the datasheet's transistor figures (below)
    python3 scripts/params.py run FILE [FILE..]  from the params.json that bench model writes in
                                                 its run folder (the block runs of that corner),
                                                 with the block figures below for what it does
                                                 not measure
    python3 scripts/params.py blocks CORNER [..]  puts the block figures below into the committed
                                                 tests/cases/params_CORNER.json (bench model's
                                                 figures kept)

The files are generated: each holds a "generated_by" entry that names this script and the figures'
runs. The logic's bench reads them, as it cannot run block benches itself.

From the datasheet (`datasheet`): every figure below is typed in from the KNIQ datasheet (sections
Charge pump, Loop capacitor, PFD, Correction DAC, Detector and comparator, Output buffer, Line)
and the headers of the cells it names (kniq_cp's loop design, kniq_line, kniq_qdet), all from
transistor runs of the block benches at each corner. The datasheet gives the line's delay only at
a few points (the range ends, the lock points), so the line's table per band is a fit of
D(b, V) = k (c0 + b) / (V - Vt)^alpha to them (the fit's largest miss is recorded in the file).

Block figures that bench model does not measure (`run` and `blocks`), from the datasheet's
transistor runs of the block benches on the present circuits, at each corner where they were run
(BLOCKS): the detector's gains and offsets (bench det, every corner) and its time constants
(kniq_qdet's header, times r_scale x c_scale); the output buffer's duty in to out (bench buf, every
corner, kit-edge input at 4 GHz); the four spacing errors at the buffers' outputs (bench line's
--skew runs, every corner, 4 GHz lock point, rising edges); the duty DAC on the buffer inputs and
the quadrature DAC (bench dac, tt only: ss and ff take tt's figures, and say so; the earlier
pair-mode design's, which only AnalogPlant's fields carry); and the per-phase plant's figures
(PHASE, the file's "phase" section, model/kniq/phaseplant.py), each from the corner's own run:
kniq_ddac's edge moves at codes 0 and 511 (bench act), kniq_sdac's sampled table (bench act, the
committed tests/cases/act_sdac_sampled_CORNER.csv), the four slices' gains, trips and node
resistances (bench det_pp, no mismatch) and the ripple filter's time constant (kniq_qdet_pp's
header, times r_scale x c_scale). No tt figure stands in for ss or ff in the phase section; at tt
the slices' node resistances are of the cell before its phase-load dummies (not fitted on the
cell with them at tt), and say so.

Regenerate the committed files (bench model's figures kept):
    python3 scripts/params.py blocks tt_0.70V_25C ss_0.665V_100C ff_0.735V_0C
"""

import json
import math
import pathlib
import sys

import numpy as np
from scipy.optimize import least_squares

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from kniq.dll import BlockParams, ModelError, N_BANDS  # noqa: E402

CASES = ROOT / "tests" / "cases"
PS, UA, FF = 1e-12, 1e-6, 1e-15

CAP_V = [0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50]

# Each corner's figures: (value, where it comes from).
DATASHEET = {
    "tt_0.70V_25C": {
        "vdd_v": 0.70,
        "vmid_v": 0.325, "vwin_lo_v": 0.123, "vwin_hi_v": 0.517, "i_step_a": 8.07 * UA,
        "cap_ff": [35, 83, 129, 158, 177, 191, 202, 209],
        "kpfd": 1.036, "pfd_offset_ps": 0.90, "reset_ps": 40.0,
        "dac31_ps": (7.98, 9.48),
        "det": (4.42, 0.70, 7.89, 4.12, -3.78), "rc_scale": 1.0,
        "buf_duty_pct": 49.75 - 49.07,
        # line: (band, VCTRL V, delay ps), weight
        "line": [((3, 0.320, 134.0), 3), ((3, 0.357, 125.0), 3), ((3, 0.419, 115.2), 3),
                 ((2, 0.281, 125.0), 3),
                 # range ends at 25 C, between the 0 C and 100 C rows: 0.97 and 7.52 GHz
                 ((15, 0.123, 1e12 / (2 * 0.97e9)), 1), ((0, 0.517, 1e12 / (2 * 7.52e9)), 1)],
    },
    "ss_0.665V_100C": {
        "vdd_v": 0.665,
        "vmid_v": 0.307, "vwin_lo_v": 0.144, "vwin_hi_v": 0.469, "i_step_a": 6.2 * UA,
        "cap_ff": [42, 75, 103, 122, 134, 143, 150, 156],
        "kpfd": 1.037, "pfd_offset_ps": 1.36, "reset_ps": 54.5,
        "dac31_ps": (11.60, 13.07),
        "det": (3.53, 1.22, 6.61, 4.60, -3.98), "rc_scale": 1.2,
        "buf_duty_pct": 49.03 - 48.33,
        # range ends at 100 C (0.69 and 5.55 GHz); the DAC bench's 4 GHz lock point
        "line": [((15, 0.144, 1e12 / (2 * 0.69e9)), 1), ((0, 0.469, 1e12 / (2 * 5.55e9)), 1),
                 ((1, 0.261, 125.0), 3)],
    },
    "ff_0.735V_0C": {
        "vdd_v": 0.735,
        "vmid_v": 0.341, "vwin_lo_v": 0.121, "vwin_hi_v": 0.553, "i_step_a": 11.0 * UA,
        "cap_ff": [38, 102, 168, 213, 243, 265, 281, 293],
        "kpfd": 1.044, "pfd_offset_ps": 0.60, "reset_ps": 31.4,
        "dac31_ps": (7.62, 9.33),
        "det": (5.04, 0.47, 8.84, 3.53, -3.42), "rc_scale": 0.8,
        "buf_duty_pct": 50.05 - 49.44,
        # range ends at 0 C (1.49 and 9.80 GHz); the DAC bench's 4 GHz lock point
        "line": [((15, 0.121, 1e12 / (2 * 1.49e9)), 1), ((0, 0.553, 1e12 / (2 * 9.80e9)), 1),
                 ((5, 0.297, 125.0), 3)],
    },
}


# The block figures that bench model does not measure, typed in from the datasheet (sections
# Detector and comparator, Output buffer, Line (output spacings), Correction DACs), transistors.
# bench dac at tt (commit 3db3d72): the duty DAC's edge move and the quadrature DAC's centre move at
# codes +31 / -31; max_code, the duty DAC's largest magnitude (kniq_dac's five magnitude bits)
DAC_TT = {"duty31_ps": (11.82, 12.75), "q_centre31_ps": (6.87, 7.37), "max_code": 31}
# tap_skew_ps: bench line's --skew runs at commit 97d63b6 (the phase path at six times the 1-fin
# design), rising spacing errors PH0->90, 90->180, 180->270, 270->0, each less the four's mean so
# that they close the cycle (means -0.00975 ps at tt, -0.01925 ps at ss, -0.00875 ps at ff: the
# runs' drift). Measured: tt +0.112 / -0.135 / +0.112 / -0.128, ss -0.066 / +0.016 / -0.051 /
# +0.024, ff +0.051 / -0.072 / +0.051 / -0.065 ps.
# buf_duty_pct: bench buf (kit-edge input, 4 GHz) on kniq_buf with its 2/2 input stage; on the
# present 24/24 stage the bench's kit INVxp33 source no longer gives a representative input edge
# (input duty 43.2 / 35.8 / 46.1 % at tt / ss / ff), so the present buffer's own duty offset is
# not measured (signoff/pending, buf-duty-offset-earlier-stage).
BLOCKS = {
    "tt_0.70V_25C": {"det": DATASHEET["tt_0.70V_25C"]["det"], "rc_scale": 1.0,
                     "buf_duty_pct": 49.75 - 49.07, "tap_skew_ps": (0.12175, -0.12525, 0.12175, -0.11825),
                     "dac": DAC_TT, "dac_run": "bench dac at tt"},
    "ss_0.665V_100C": {"det": DATASHEET["ss_0.665V_100C"]["det"], "rc_scale": 1.2,
                       "buf_duty_pct": 49.03 - 48.33, "tap_skew_ps": (-0.04675, 0.03525, -0.03175, 0.04325),
                       "dac": DAC_TT, "dac_run": "bench dac at tt (not run at ss on the buffer inputs)"},
    "ff_0.735V_0C": {"det": DATASHEET["ff_0.735V_0C"]["det"], "rc_scale": 0.8,
                     "buf_duty_pct": 50.05 - 49.44, "tap_skew_ps": (0.05975, -0.06325, 0.05975, -0.05625),
                     "dac": DAC_TT, "dac_run": "bench dac at tt (not run at ff on the buffer inputs)"},
}


# The per-phase plant's figures, typed in from the datasheet (sections Trim actuators, Trim error
# budget) and design note "Bench det_pp on the cell with its phase-load dummies" (transistors):
# ddac_ps: kniq_ddac (commit 97d63b6; bench act `--part nominal`, 4 GHz, a buffer input) each edge's
#   move against code 256 (rise, fall; later positive) at codes 0 and 511;
# det: bench det_pp `--part nominal --base-only --settle 12` on kniq_qdet_pp with its phase-load
#   dummies (tt: commit 0270c22; ss, ff: commit 07665a3): gains of SEL 0 / 1 / 2 / 3 (mV/ps),
#   slice 0's trips SEL 0 / 1 and SEL 2 / 3 (ps), each slice's chopped trip (the mean of the two)
#   in the duty and the spacing modes (ps; tt's slices 1 to 3 in the duty modes are given as
#   "-0.01 to -0.00": taken at -0.01), the node resistance in the duty and spacing modes (kohm,
#   the mean of the two fitted nodes; tt from the cell before the dummies, commit 3bc8e54).
PHASE = {
    "tt_0.70V_25C": {"ddac_ps": {0: (27.67, -12.37), 511: (-19.30, 23.20)},
                     "gain": (5.09, -5.00, 8.58, -8.47), "duty_trips": (0.67, -0.67),
                     "spacing_trips": (7.28, -7.32), "duty_chop": (-0.00, -0.01, -0.01, -0.01),
                     "spacing_chop": (-0.02, 0.01, -0.05, -0.04), "r_node_kohm": (41.7, 35.15),
                     "r_node_run": "bench det_pp at tt on the cell before the phase-load dummies "
                                   "(commit 3bc8e54; not fitted on the cell with them at tt)",
                     "det_run": "commit 0270c22"},
    "ss_0.665V_100C": {"ddac_ps": {0: (29.57, -21.05), 511: (-28.09, 29.85)},
                       "gain": (4.71, -4.79, 7.84, -7.85), "duty_trips": (0.90, -0.78),
                       "spacing_trips": (7.84, -7.82), "duty_chop": (0.06, 0.06, 0.07, 0.07),
                       "spacing_chop": (0.01, 0.07, 0.05, 0.05), "r_node_kohm": (49.0, 41.4),
                       "r_node_run": "bench det_pp at ss on the cell with the phase-load dummies "
                                     "(commit 07665a3)",
                       "det_run": "commit 07665a3"},
    "ff_0.735V_0C": {"ddac_ps": {0: (40.45, -9.84), 511: (-14.95, 20.76)},
                     "gain": (5.37, -5.25, 9.10, -9.08), "duty_trips": (-0.92, 0.04),
                     "spacing_trips": (6.29, -6.31), "duty_chop": (-0.44, -0.46, -0.46, -0.46),
                     "spacing_chop": (-0.01, -0.00, -0.02, -0.02), "r_node_kohm": (31.25, 26.95),
                     "r_node_run": "bench det_pp at ff on the cell with the phase-load dummies "
                                   "(commit 07665a3, --max-step 2p)",
                     "det_run": "commit 07665a3 (--max-step 2p)"},
}


def shift_points(corner):
    """kniq_sdac's measured points [[code, rise_s, fall_s], ...] from bench act's committed
    sampled table of the corner (checked by kniq.trimplant.read_shift_table)."""
    from kniq.trimplant import TrimPlantError, read_shift_table
    path = CASES / f"act_sdac_sampled_{corner}.csv"
    try:
        read_shift_table(path, 7, interpolate=True)
    except TrimPlantError as error:
        raise ModelError(str(error)) from None
    rows = [l.split(",") for l in path.read_text().splitlines()[1:] if l.strip()]
    return [[int(r[0]), float(r[1]) * PS, float(r[2]) * PS] for r in rows]


def phase_figures(corner):
    """The "phase" section (kniq.phaseplant.PhaseParams as a dict) of `corner`."""
    from kniq.phaseplant import PhaseParams
    if corner not in PHASE:
        raise ModelError(f"no per-phase figures for corner {corner!r} (PHASE in scripts/params.py)")
    f = PHASE[corner]
    rs = BLOCKS[corner]["rc_scale"]
    (r0, f0), (r1, f1) = f["ddac_ps"][0], f["ddac_ps"][511]
    hd_d = (f["duty_trips"][0] - f["duty_trips"][1]) / 2
    hd_s = (f["spacing_trips"][0] - f["spacing_trips"][1]) / 2
    trips = [[(c + hd_d) * PS, (c - hd_d) * PS, (q + hd_s) * PS, (q - hd_s) * PS]
             for c, q in zip(f["duty_chop"], f["spacing_chop"])]
    phase = PhaseParams(
        corner=corner,
        duty_dac_s=[[0, r0 * PS, f0 * PS], [256, 0.0, 0.0], [511, r1 * PS, f1 * PS]],
        shift_dac_s=shift_points(corner),
        slice_gain_v_per_s=[g * 1e-3 / PS for g in f["gain"]],
        slice_trip_s=trips,
        # the node resistance times kniq_qdet_pp's 30 fF (c_scale); the filter 40 kohm x 40 fF
        slice_tau_node_s=[r * 1e3 * 30 * FF * rs for r in f["r_node_kohm"]],
        slice_tau_filter_s=40e3 * 40 * FF * rs * rs,
        cmp_offset_v=[0.0] * 4,
        sources={
            "duty_dac_s": f"bench act at {corner}, kniq_ddac of commit 97d63b6 on a buffer input "
                          "(transistors, 4 GHz; datasheet, section Trim actuators): each edge's move at "
                          "codes 0 and 511 against 256, linear between",
            "shift_dac_s": f"bench act at {corner}, kniq_sdac of commit 97d63b6, `--part nominal`, "
                           "22 sampled codes at 20 periods a code (transistors, 4 GHz; "
                           f"tests/cases/act_sdac_sampled_{corner}.csv), linear between",
            "slices": f"bench det_pp at {corner}, `--part nominal --base-only --settle 12`, "
                      f"kniq_qdet_pp with its phase-load dummies ({f['det_run']}; transistors, no "
                      "mismatch): the gains of SEL 0 to 3 and slice 0's half-difference of its trips, "
                      "about each slice's own chopped trip",
            "slice_tau_node_s": f"the node resistance fitted by {f['r_node_run']} (duty modes, spacing "
                                "modes) times 30 fF x c_scale",
            "slice_tau_filter_s": "kniq_qdet_pp's ripple filter, 40 kohm x 40 fF, times r_scale x c_scale",
            "cmp_offset_v": "0: the chop cancels it (datasheet, section Trim error budget); not drawn",
        })
    return phase.to_dict()


def block_figures(corner):
    """BlockParams fields for the figures that bench model does not measure, at `corner`, and
    the sources entry that names them. Raises ModelError for a corner with no figures here."""
    if corner not in BLOCKS:
        raise ModelError(f"no block figures for corner {corner!r} (BLOCKS in scripts/params.py)")
    b = BLOCKS[corner]
    g_d, o_d, g_q, o_q2, o_q3 = b["det"]
    rs = b["rc_scale"]
    pos, neg = b["dac"]["duty31_ps"]
    q_pos, q_neg = b["dac"]["q_centre31_ps"]
    fields = dict(
        det_gain_d_v_per_s=g_d * 1e-3 / PS, det_off_d_s=o_d * PS,
        det_gain_q_v_per_s=g_q * 1e-3 / PS, det_off_q2_s=o_q2 * PS, det_off_q3_s=o_q3 * PS,
        # kniq_qdet's header: 56 kohm x 30 fF and 40 kohm x 40 fF, times r_scale x c_scale
        det_tau_s=[56e3 * 30 * FF * rs * rs, 40e3 * 40 * FF * rs * rs],
        buf_duty_offset=b["buf_duty_pct"] / 100,
        tap_skew_s=[x * PS for x in b["tap_skew_ps"]],
        dac_move_pos_s=pos / 31 * PS, dac_move_neg_s=neg / 31 * PS, dac_max_code=b["dac"]["max_code"],
        # the quadrature DAC's centre move a code, the mean of +31 and -31
        dac_q_move_s=(q_pos + q_neg) / 2 / 31 * PS)
    source = (f"the datasheet's transistor runs at {corner}: detector from bench det, time constants "
              "from kniq_qdet's header times r_scale x c_scale; buffer duty in to out from bench buf "
              "(kit-edge input, 4 GHz); tap_skew_s from bench line's --skew run (rising edges at the "
              f"4 GHz lock point); duty and quadrature DACs on the buffer inputs from {b['dac_run']}. "
              "Not measured here: cmp_offset_v 0, release_delay_s 100 ps (an estimate), and "
              "reset_pulse_s and pump_mismatch wherever bench model's run did not give them "
              "(BlockParams' defaults, 40 ps and none)")
    return fields, source


def with_block_figures(params):
    """params with block_figures(params.corner) in place of BlockParams' defaults."""
    fields, source = block_figures(params.corner)
    data = params.to_dict()
    data.update(fields)
    sources = dict(data.get("sources") or {})
    sources.pop("not measured here", None)
    sources["blocks"] = source
    data["sources"] = sources
    return BlockParams.from_dict(data)


def line_fit(points):
    """Fit D(b, V) = k (c0 + b) / (V - Vt)^alpha (ps) to weighted (band, V, ps) points.
    Returns (function of band and V, largest relative miss)."""
    def model(q, b, v):
        lk, c0, vt, alpha = q
        return math.exp(lk) * (c0 + b) / max(v - vt, 1e-3) ** alpha

    def residuals(q):
        return [w * math.log(model(q, b, v) / d) for (b, v, d), w in points]

    fit = least_squares(residuals, [math.log(20), 5.0, 0.0, 0.57],
                        bounds=([-10, 0.5, -0.2, 0.3], [20, 50, 0.1, 1.5]))
    miss = max(abs(model(fit.x, b, v) / d - 1) for (b, v, d), _ in points)
    return (lambda b, v: model(fit.x, b, v)), miss, [float(x) for x in fit.x]


def from_datasheet(corner, fig):
    delay, miss, q = line_fit(fig["line"])
    grid = np.linspace(fig["vwin_lo_v"] - 0.05, fig["vwin_hi_v"] + 0.05, 15)
    line = [[[float(v), delay(b, v) * PS] for v in grid] for b in range(N_BANDS)]
    g_d, o_d, g_q, o_q2, o_q3 = fig["det"]
    rs = fig["rc_scale"]
    params = BlockParams(
        corner=corner, line_delay_s=line,
        vwin_lo_v=fig["vwin_lo_v"], vwin_hi_v=fig["vwin_hi_v"], vmid_v=fig["vmid_v"],
        i_step_a=fig["i_step_a"], cap_f=[[v, c * FF] for v, c in zip(CAP_V, fig["cap_ff"])],
        kpfd=fig["kpfd"], pfd_offset_s=fig["pfd_offset_ps"] * PS, pfd_count=2,
        bias_delay_s=0.0, reset_pulse_s=fig["reset_ps"] * PS, release_delay_s=100 * PS,
        dac_move_pos_s=fig["dac31_ps"][0] / 31 * PS, dac_move_neg_s=fig["dac31_ps"][1] / 31 * PS,
        dac_max_code=31,
        det_gain_d_v_per_s=g_d * 1e-3 / PS, det_off_d_s=o_d * PS,
        det_gain_q_v_per_s=g_q * 1e-3 / PS, det_off_q2_s=o_q2 * PS, det_off_q3_s=o_q3 * PS,
        # kniq_qdet's header: 56 kohm x 30 fF and 40 kohm x 40 fF, times r_scale x c_scale
        det_tau_s=(56e3 * 30 * FF * rs * rs, 40e3 * 40 * FF * rs * rs),
        cmp_offset_v=0.0, buf_duty_offset=fig["buf_duty_pct"] / 100,
        tap_skew_s=(0.0, 0.0, 0.0, 0.0), vdd_v=fig["vdd_v"],
        sources={
            "line_delay_s": "fit to the datasheet's line figures (section Line; kniq_cp's loop design), "
                            f"k, c0, Vt, alpha = {q}, largest miss {miss * 100:.1f} %",
            "pump": "datasheet, Charge pump (VMID, window, I_step) and Loop capacitor tables",
            "pfd": "datasheet, PFD (gain near zero, offset, reset pulse); pfd_count 2: both edges lock",
            "dac": "datasheet, Correction DAC (move at +31 / -31, over 31)",
            "detector": "datasheet, Detector and comparator; time constants from kniq_qdet's header",
            "buffer": "datasheet, Output buffer (duty in to out)",
            "not measured": "bias_delay_s, cmp_offset_v and tap_skew_s are 0; release_delay_s "
                            "100 ps is an estimate (the divider's ripple and the logic's clock to output)",
        })
    return params


def write(params, generated_by):
    data = {"generated_by": generated_by}
    data.update(params.to_dict())
    if params.corner in PHASE:
        data["phase"] = phase_figures(params.corner)
    path = CASES / f"params_{params.corner}.json"
    path.write_text(json.dumps(data, indent=1) + "\n")
    print(f"wrote {path.relative_to(ROOT)}")


def main(argv):
    if len(argv) >= 1 and argv[0] == "datasheet" and len(argv) == 1:
        for corner, fig in DATASHEET.items():
            write(from_datasheet(corner, fig),
                  "scripts/params.py datasheet: the datasheet's transistor figures of each block "
                  "(generated file; do not edit)")
        return 0
    if len(argv) >= 2 and argv[0] == "run":
        for name in argv[1:]:
            try:
                data = json.loads(pathlib.Path(name).read_text())
                params = with_block_figures(BlockParams.from_dict(data))
            except (OSError, json.JSONDecodeError, ModelError) as error:
                print(f"params.py: {name}: {error}", file=sys.stderr)
                return 1
            try:
                write(params, f"scripts/params.py run: the block runs of bench model at {params.corner} "
                              f"({data.get('generated_by', 'run not named')}), block figures and "
                              "per-phase figures of the datasheet (generated file; do not edit)")
            except ModelError as error:
                print(f"params.py: {name}: {error}", file=sys.stderr)
                return 1
        return 0
    if len(argv) >= 2 and argv[0] == "blocks":
        for corner in argv[1:]:
            path = CASES / f"params_{corner}.json"
            try:
                data = json.loads(path.read_text())
                params = BlockParams.from_dict(data)
                if params.corner != corner:
                    raise ModelError(f"{path.name} is of corner {params.corner}")
                params = with_block_figures(params)
            except (OSError, json.JSONDecodeError, ModelError) as error:
                print(f"params.py: {corner}: {error}", file=sys.stderr)
                return 1
            base = data.get("generated_by", "").replace(" (generated file; do not edit)", "")
            if "block figures of the datasheet" not in base:
                base += ", block figures of the datasheet (scripts/params.py blocks)"
            if "per-phase figures" not in base:
                base += ", per-phase figures of the datasheet (scripts/params.py blocks)"
            try:
                write(params, f"{base} (generated file; do not edit)")
            except ModelError as error:
                print(f"params.py: {corner}: {error}", file=sys.stderr)
                return 1
        return 0
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
