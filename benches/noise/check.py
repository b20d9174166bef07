#!/usr/bin/env python3
"""A check of the random-jitter estimate's method on transistors (not part of any row).

    python3 benches/noise/check.py KICK_RUN_FOLDER VLOCK_V

with the SIGNOFF_* variables of bench noise at the same corner (for example through
`tclsh scripts/deck.tcl noise tt_0.70V_25C 1 ...` once, then by hand). KICK_RUN_FOLDER is a run
folder of bench noise at that corner, made by the same code, whose kick transient gives t1p's ISF.

ngspice's devices are silent in a transient, so the check injects a known noise instead: a
seeded white current (one-sided density S_INJ_A2_HZ, a PWL source with a new Gaussian value every
DT_INJ_S) into the delay-cell output t1p, in a transient of the line with VCTRL held (no loop),
and measures the rms deviation of PH90's and PH270's rising edges from a straight line of time
(the edges' own fit), over N_CYCLES cycles. The estimate's prediction for that one source is
sqrt(S / 2 x sum over phases and lags of h^2 dphi), from t1p's kicks in KICK_RUN_FOLDER. It prints
both and their ratio (1 within the statistical error of N_CYCLES edges, about 1 / sqrt(2 N)).
"""

import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

from kniq import noise as nz  # noqa: E402
from kniq.measure import edges  # noqa: E402

F_IN_HZ = 4e9
S_INJ_A2_HZ = 4e-23       # about five times the cell output's own white noise at tt
DT_INJ_S = 2e-12
N_CYCLES = 80
SEED = 11
BAND = {"tt": 3, "ss": 1, "ff": 5}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: benches/noise/check.py KICK_RUN_FOLDER VLOCK_V")
    kick_folder = pathlib.Path(sys.argv[1])
    vlock = float(sys.argv[2])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    band = BAND[os.environ["SIGNOFF_PROCESS"]]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "check"
    folder.mkdir(parents=True, exist_ok=True)
    period = 1.0 / F_IN_HZ
    t_start = 20e-12 + nz.SETTLE_CYCLES * period
    t_stop = t_start + (N_CYCLES + 1) * period
    pl = nz.Plan(period, 20e-12, t_start, [], {}, {}, {}, 1.0, t_stop)
    deck = nz.kick_deck(header, netlist, band, vlock, F_IN_HZ, pl)
    rng = np.random.default_rng(SEED)
    times = np.arange(0.0, t_stop + DT_INJ_S, DT_INJ_S)
    amps = rng.normal(0.0, np.sqrt(S_INJ_A2_HZ / (2 * DT_INJ_S)), times.size)
    amps[times < t_start - 2 * period] = 0.0
    pwl = " ".join(f"{t:.6e} {a:.6e}" for t, a in zip(times, amps))
    marker = "* the held nets at the bias points"
    deck = deck.replace(marker, f"* seeded white current into t1p (the check's known noise)\nInz 0 t1p pwl({pwl})\n{marker}")
    nz.run_ngspice(deck, folder, "check")
    t, vals = nz._read(folder / "kick_edges.dat", len(nz.EDGE_NODES))
    waves = dict(zip(nz.EDGE_NODES, vals))
    r = nz.analyse(kick_folder, F_IN_HZ, vdd, 0.065)
    resp = r["responses"]["t1p"]
    dphi = period / resp.phase_s.size
    for phase, node in (("PH90", "ph90"), ("PH270", "ph270")):
        e = edges(t, waves[node], vdd / 2, "rise", node)
        e = e[e > t_start]
        k = np.arange(e.size)
        fit = np.polyval(np.polyfit(k, e, 1), k)
        measured = float(np.std(e - fit, ddof=2))
        h = resp.taps[node]
        predicted = float(np.sqrt(S_INJ_A2_HZ / 2 * np.sum(h ** 2) * dphi))
        print(f"check_{phase}_measured_ps = {measured * 1e12:.4f}")
        print(f"check_{phase}_predicted_ps = {predicted * 1e12:.4f}")
        print(f"check_{phase}_ratio = {measured / predicted:.3f}")
        print(f"check_{phase}_edges = {e.size}")


if __name__ == "__main__":
    main()
