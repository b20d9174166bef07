#!/usr/bin/env python3
"""Generator of the plots in docs/plots (make plots): transistor runs at tt_0.70V_25C.

    python3 scripts/plots.py LOOP_RUN_DIR LINE_RUN_DIR OUT_DIR

LOOP_RUN_DIR holds loop_trace.txt, written by benches/loop.py (bench loop): the phase error at each
REF rising edge after the preset's release, and VCTRL there. LINE_RUN_DIR holds line_tuning.dat,
written by benches/line.py (bench line, run with --points 7 by make plots): four columns, VCTRL (V),
band, VCTRL (V) again, and the line delay t0 to t4 (ps, one input pulse, rising and falling edges
averaged), one row a VCTRL point and band; lines starting with # are comments.
Writes lock_transient_tt.png and tuning_curves_tt.png, each titled with the run it came from.
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
from kniq.measure import LOCK_WINDOW_CYCLES as WINDOW_CYCLES  # noqa: E402


def lock_transient(run, out):
    data = np.loadtxt(run / "loop_trace.txt", ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 3:
        sys.exit(f"plots: {run}/loop_trace.txt is not three columns of numbers")
    t_ns, err_ps, vctrl = data[:, 0] * 1e9, data[:, 1] * 1e12, data[:, 2]
    fig, (a, b) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    a.plot(t_ns, err_ps, ".-", ms=3, lw=0.8)
    a.axhline(0, color="grey", lw=0.5)
    a.set_ylabel("phase error FB - REF (ps)")
    a.set_title("KNIQ lock transient, 4 GHz, tt_0.70V_25C (transistors, bench loop)", fontsize=9)
    b.plot(t_ns, vctrl, ".-", ms=3, lw=0.8, color="C1")
    b.set_ylabel("VCTRL (V)")
    b.set_xlabel("time (ns)")
    for axis in (a, b):
        axis.grid(alpha=0.3)
        if len(t_ns) > WINDOW_CYCLES:
            axis.axvspan(t_ns[-WINDOW_CYCLES], t_ns[-1], color="grey", alpha=0.15, lw=0)
    a.text(t_ns[-WINDOW_CYCLES], a.get_ylim()[1], " last 20 cycles", va="top", fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "lock_transient_tt.png")
    plt.close(fig)


def tuning_curves(run, out):
    data = np.loadtxt(run / "line_tuning.dat", ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 4 or not np.allclose(data[:, 0], data[:, 2]):
        sys.exit(f"plots: {run}/line_tuning.dat is not four columns (VCTRL, band, VCTRL, delay) of numbers")
    counts = np.unique(data[:, 1], return_counts=True)[1]
    if counts.min() < 5:
        sys.exit(f"plots: {run}/line_tuning.dat has fewer than five points in a band: run the line bench with --points 5 or more")
    data = data[:, [1, 0, 3]]
    data[:, 2] *= 1e-12
    fig, axis = plt.subplots(figsize=(6.4, 4.8), dpi=100)
    for band in np.unique(data[:, 0]).astype(int):
        rows = data[data[:, 0] == band]
        rows = rows[np.argsort(rows[:, 1])]
        axis.plot(rows[:, 1], rows[:, 2] * 1e12, ".-", lw=0.8, ms=3, label=f"{band}",
                  color=plt.cm.viridis(band / 15))
    axis.axhline(125, color="grey", lw=0.6, ls="--")
    axis.axhline(250, color="grey", lw=0.6, ls="--")
    axis.set_xlabel("VCTRL (V)")
    axis.set_ylabel("line delay T0 to T4 (ps)")
    axis.set_title("KNIQ line tuning curves by band code, tt_0.70V_25C (transistors, bench line)", fontsize=9)
    axis.legend(title="band", fontsize=6, ncol=2, loc="upper right")
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "tuning_curves_tt.png")
    plt.close(fig)


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    loop_run, line_run, out = (pathlib.Path(arg) for arg in sys.argv[1:])
    out.mkdir(parents=True, exist_ok=True)
    lock_transient(loop_run, out)
    tuning_curves(line_run, out)


if __name__ == "__main__":
    main()
