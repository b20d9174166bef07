#!/usr/bin/env python3
"""Generator of the plots in docs/plots (make plots): transistor runs at tt_0.70V_25C.

    python3 scripts/plots.py LOOP_RUN_DIR LINE_RUN_DIR OUT_DIR

LOOP_RUN_DIR holds loop_trace.txt, written by benches/loop.py (bench loop): at each REF rising edge
after PRESET's release, the phase errors at both PFDs' inputs and VCTRL; its first line names the
step cycle. LINE_RUN_DIR holds line_tuning.dat,
written by benches/line.py (bench line, run with --points 7 by make plots): four columns, VCTRL (V),
band, VCTRL (V) again, and the line delay t0 to t4 (ps, one input pulse, rising and falling edges
averaged), one row a VCTRL point and band; lines starting with # are comments.
Writes lock_transient_tt.png and tuning_curves_tt.png, each titled with the run it came from.
LINE_RUN_DIR given as - writes the lock transient alone (from a run with no seven-point line run,
such as a sign-off run's bench loop folder).
"""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
from kniq.measure import LOCK_WINDOW_CYCLES as WINDOW_CYCLES  # noqa: E402


def lock_transient(run, out):
    path = run / "loop_trace.txt"
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 4:
        sys.exit(f"plots: {path} is not four columns of numbers")
    found = re.search(r"the step cycle is line (\d+)", path.read_text().split("\n")[0])
    if not found:
        sys.exit(f"plots: {path} does not say which line is the step cycle")
    k = int(found[1]) - 1
    if not WINDOW_CYCLES <= k < data.shape[0]:
        sys.exit(f"plots: {path}: the step cycle {k + 1} leaves no lock window")
    t_ns, err_ps, errn_ps, vctrl = data[:, 0] * 1e9, data[:, 1] * 1e12, data[:, 2] * 1e12, data[:, 3]
    fig, (a, b) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    a.plot(t_ns, err_ps, ".-", ms=3, lw=0.8, label="rising edges: FB - REF")
    a.plot(t_ns, errn_ps, ".-", ms=2, lw=0.6, label="falling edges: FB_N - REF_N")
    a.axhline(0, color="grey", lw=0.5)
    a.set_ylabel("phase error (ps)")
    a.legend(fontsize=7)
    a.set_title("KNIQ lock from PRESET and a 40 ps input step, 4 GHz, tt_0.70V_25C\n"
                "(transistors, bench loop)", fontsize=9)
    b.plot(t_ns, vctrl, ".-", ms=3, lw=0.8, color="C2")
    b.set_ylabel("VCTRL (V)")
    b.set_xlabel("time (ns)")
    for axis in (a, b):
        axis.grid(alpha=0.3)
        axis.axvspan(t_ns[k - WINDOW_CYCLES], t_ns[k], color="grey", alpha=0.15, lw=0)
    a.text(t_ns[k - WINDOW_CYCLES], a.get_ylim()[1], " lock window", va="top", fontsize=7)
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
    if str(line_run) != "-":
        tuning_curves(line_run, out)


if __name__ == "__main__":
    main()
