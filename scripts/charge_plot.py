#!/usr/bin/env python3
"""Generator of docs/plots/charge_curve.png: bench charge's curves (transistors), the pumps' mean
current into the held VCTRL against the rising PFD's phase error, one curve a run.

    python3 scripts/charge_plot.py OUT.png LABEL=RUN_DIR [LABEL=RUN_DIR ...] [--mark LABEL=PS ...]

Each RUN_DIR holds charge_curve.txt, written by benches/charge.py (bench charge, through
`tclsh scripts/deck.tcl charge CORNER 1`): one row a held level, its columns VCTRL (V), the rising
and falling PFDs' errors (ps), the mean current (nA), then the spread and drifts; its first line
names the corner, band, pump code and variant. LABEL names the curve in the legend (the corner and
the run). --mark LABEL=PS draws a dashed vertical line at an error of PS picoseconds (a resting
state of a bench loop run, say). A missing or unreadable table fails.
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_curve(run):
    path = pathlib.Path(run) / "charge_curve.txt"
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        sys.exit(f"charge_plot: {path}: {error}")
    if data.shape[0] < 2 or data.shape[1] < 4 or not np.all(np.isfinite(data[:, :4])):
        sys.exit(f"charge_plot: {path} is not rows of VCTRL, two errors and a current")
    return data[np.argsort(data[:, 0])]


def main():
    args = sys.argv[2:]
    marks = [args[k + 1] for k in range(len(args) - 1) if args[k] == "--mark"]
    curves = [a for k, a in enumerate(args) if a != "--mark" and (k == 0 or args[k - 1] != "--mark")]
    if len(sys.argv) < 3 or not curves or any("=" not in a for a in curves + marks):
        sys.exit(__doc__)
    out = pathlib.Path(sys.argv[1])
    fig, axis = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for label, at in (m.split("=", 1) for m in marks):
        try:
            axis.axvline(float(at), color="grey", lw=0.8, ls="--")
        except ValueError:
            sys.exit(f"charge_plot: --mark {label}={at}: not a number of ps")
        axis.annotate(label, (float(at), 1.0), xycoords=("data", "axes fraction"), fontsize=6,
                      rotation=90, va="top", ha="right")
    for k, item in enumerate(curves):
        label, run = item.split("=", 1)
        data = read_curve(run)
        axis.plot(data[:, 1], data[:, 3], ".-", ms=4, lw=0.9, color=f"C{k}", label=label)
    axis.axhline(0, color="grey", lw=0.6)
    axis.set_xlabel("phase error at the rising PFD, FB - REF (ps)")
    axis.set_ylabel("pumps' mean current into VCTRL (nA)")
    axis.set_title("KNIQ closed loop's charge curve at a held VCTRL, 4 GHz\n"
                   "(transistors, bench charge; > 0: the loop would raise VCTRL)", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    plt.close(fig)


if __name__ == "__main__":
    main()
