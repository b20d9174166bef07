#!/usr/bin/env python3
"""Bench noise: the random-jitter estimate of model/kniq/noise.py at one corner, on its own.

Bench model prints the row's figure (model.rj_rms_ps) from the same function with the loop gain
of its own block runs; this bench is for designing and for the phase-noise plot. It writes its
decks from $SIGNOFF_HEADER and $SIGNOFF_NETLIST into $SIGNOFF_DIR, and:

1. finds the VCTRL of lock at 4 GHz in the band the loop bench runs at this corner (LOCK_BAND, or
   the band of --band N; --vguess V starts the search there): short transients of the line, a secant search on the line delay T0 to T4 (both
   sides averaged) until it is half a period within 0.2 ps (or takes it from --vlock V, a lock
   point that an earlier run found);
2. runs rj_estimate there with the loop gain LOOP_GAIN_A (the loop design's a at tt, ICP code 6,
   from the pump's header; at ss and ff the same a, which the model's own figure replaces), or
   the a of --a A (bench model prints its own as a_4ghz);
3. prints, all of them estimates (ngspice has no periodic noise analysis; the figures come from
   impulse sensitivities and .noise, not from a noisy transient):
     rj_rms_ps                worst phase, closed loop, 1 MHz to 2 GHz
     rj_open_rms_ps           the same phase without the loop (the line's own, unshaped)
     rj_rms_ps_PHxx           each phase, closed loop
     rj_src_<source>_ps       each source's part of the worst phase (rms, closed loop)
     share_PHxx               each phase's share of a change of the line delay (VCTRL step)
     slow_sensitivity_PHxx_ps_per_ua   each phase's rising edge per microampere of a slow current
                              into its buffer input (its ISF summed over the cycle)
     duty_code, shift_code    the trim DACs' codes in the decks
     kdl_ps_per_v             the line's gain from the VCTRL step
     isf_floor_ps, reference_drift_ps   the edges' numerical floor and the drift over the kicks
     vlock_v, band, loop_gain_a, cpu_s
   and writes noise_spectra.json (the worst phase's time-error PSD by source, closed and open)
   for scripts/phase_noise_plot.py.
It exits non-zero when a run fails or a figure cannot be measured.
"""

import json
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

from kniq import noise as nz  # noqa: E402
from kniq.measure import MeasureError, edges, read_wrdata  # noqa: E402

F_IN_HZ = 4e9
LOCK_BAND = {"tt": 4, "ss": 1, "ff": 8}        # the loop bench's run bands (RUN_BAND, branch loop)
V_GUESS = {"tt": 0.36, "ss": 0.30, "ff": 0.36}
LOOP_GAIN_A = 0.065                            # kniq_cp's loop design, tt, ICP code 6
LOCK_TOL_S = 0.2e-12
LOCK_STEPS = 6


def fail(message):
    print(f"noise bench: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"${name} is not set: run this bench through signoff or make sim")
    return value


def line_delay(header, netlist, folder, band, vctrl, vdd, step):
    """The line delay T0 to T4 (s) with VCTRL held at vctrl: a short transient, no kicks; REF to
    the next FB_N and REF_N to the next FB (both through a tap stage's loop side), rising edges,
    averaged over the last 3 of 10 cycles."""
    period = 1.0 / F_IN_HZ
    pl = nz.Plan(period, 20e-12, 0.0, [], {}, {}, {}, 1.0, 20e-12 + 10 * period)
    nz.run_ngspice(nz.kick_deck(header, netlist, band, vctrl, F_IN_HZ, pl), folder, f"lock_{step}")
    try:
        t, vals = read_wrdata(folder / "kick_edges.dat", len(nz.EDGE_NODES))
        t, keep = np.unique(t, return_index=True)
        w = {n: v[keep] for n, v in zip(nz.EDGE_NODES, vals)}
        d = []
        for a, b in (("ref", "fb_n"), ("ref_n", "fb")):
            ea = edges(t, w[a], vdd / 2, "rise", a)
            eb = edges(t, w[b], vdd / 2, "rise", b)
            for x in ea[ea > t[-1] - 4 * period][:3]:
                later = eb[eb > x]
                if later.size == 0:
                    raise MeasureError(f"no {b} edge after {a}")
                d.append(later[0] - x)
    except MeasureError as error:
        fail(str(error))
    if len(d) != 6:
        fail(f"the line gave {len(d)} delays, not 6, at VCTRL = {vctrl}")
    return float(np.mean(d))


def lock_point(header, netlist, folder, band, vdd, v0):
    """VCTRL (V) where the line delay is half a period: secant steps from v0 and v0 + 20 mV."""
    target = 0.5 / F_IN_HZ
    va, vb = v0, v0 + 0.02
    da = line_delay(header, netlist, folder, band, va, vdd, 0) - target
    for step in range(1, LOCK_STEPS + 1):
        db = line_delay(header, netlist, folder, band, vb, vdd, step) - target
        if abs(db) < LOCK_TOL_S:
            return vb
        if db == da:
            fail("the line delay does not move with VCTRL")
        va, vb, da = vb, vb - db * (vb - va) / (db - da), db
        if not (0.05 < vb < vdd - 0.05):
            fail(f"the lock search left the supply range (VCTRL {vb:.3f} V)")
    fail(f"no lock point within {LOCK_TOL_S * 1e12} ps after {LOCK_STEPS} steps")


USAGE = ("usage: benches/noise/noise.py [--band N] [--vlock VCTRL_V] [--vguess VCTRL_V] [--a A] "
         "[--duty CODE] [--shift CODE]")


def options(argv):
    """The bench's options: --band N (another band than the loop bench's, e.g. the one the band
    search of bench model picks), --vlock V (a lock point found by an earlier run), --vguess V
    (the lock search's first VCTRL), --a A (the loop gain per cycle, e.g. bench model's),
    --duty CODE and --shift CODE (the trim DACs' codes, every phase alike; default the middle
    codes of model/kniq/noise.py)."""
    if len(argv) % 2:
        fail(USAGE)
    kinds = {"--band": int, "--vlock": float, "--vguess": float, "--a": float, "--duty": int, "--shift": int}
    out = {}
    for key, value in zip(argv[::2], argv[1::2]):
        if key not in kinds:
            fail(USAGE)
        try:
            out[key[2:]] = kinds[key](value)
        except ValueError:
            fail(f"{key} {value!r} is not a number")
    return out


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    process = environment("SIGNOFF_PROCESS")
    if process not in LOCK_BAND:
        fail(f"no preset band for process {process}")
    folder.mkdir(parents=True, exist_ok=True)
    opts = options(sys.argv[1:])
    band = opts.get("band", LOCK_BAND[process])
    loop_gain_a = opts.get("a", LOOP_GAIN_A)
    if "vlock" in opts:
        vlock = opts["vlock"]                 # a lock point found by an earlier run of this bench
    else:
        vlock = lock_point(header, netlist, folder, band, vdd, opts.get("vguess", V_GUESS[process]))
    codes = (opts.get("duty", nz.DUTY_CODE), opts.get("shift", nz.SHIFT_CODE))
    try:
        r = nz.rj_estimate(header, netlist, folder, band, vlock, loop_gain_a, F_IN_HZ, vdd, codes=codes)
    except nz.NoiseError as error:
        fail(str(error))
    worst = r["worst_phase"]
    print("note: random jitter is an estimate from impulse sensitivities (charge kicks) and .noise "
          "at the cycle's bias points, shaped by the loop; not a simulated jitter")
    print(f"rj_rms_ps = {r['rj_rms_ps']:.5f}")
    print(f"rj_open_rms_ps = {r['open_rms_ps_by_phase'][worst]:.5f}")
    for ph, v in r["rms_ps_by_phase"].items():
        print(f"rj_rms_ps_{ph} = {v:.5f}")
    for src, v in r["rms_ps_by_source"].items():
        print(f"rj_src_{src.replace(' ', '_').replace('-', '_')}_ps = {v:.5f}")
    for ph, v in r["share"].items():
        print(f"share_{ph} = {v:.4f}")
    for ph, v in r["slow_sensitivity_ps_per_ua"].items():
        print(f"slow_sensitivity_{ph}_ps_per_ua = {v:.4f}")
    print(f"duty_code = {codes[0]}")
    print(f"shift_code = {codes[1]}")
    for key in ("kdl_ps_per_v", "isf_floor_ps", "reference_drift_ps", "cpu_s"):
        print(f"{key} = {r[key]:.5g}")
    print(f"vlock_v = {vlock:.5f}")
    print(f"band = {band}")
    print(f"loop_gain_a = {loop_gain_a}")
    data = {"generator": "benches/noise/noise.py", "corner": os.environ.get("SIGNOFF_CORNER", ""),
            "f_in_hz": F_IN_HZ, "band": band, "vlock_v": vlock, "loop_gain_a": loop_gain_a,
            "worst_phase": worst, "rj_rms_ps": r["rj_rms_ps"], "f_hz": list(r["f_hz"]),
            "closed": {k: list(v) for k, v in r["psd_s2_per_hz"].items()},
            "open": {k: list(v) for k, v in r["psd_open_s2_per_hz"].items()},
            "rms_ps_by_source": r["rms_ps_by_source"]}
    (folder / "noise_spectra.json").write_text(json.dumps(data))


if __name__ == "__main__":
    main()
