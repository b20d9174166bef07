#!/usr/bin/env python3
"""Bench line_mismatch: how threshold mismatch spreads the line's delay, and how much of it comes
through the bias (transistors, fixed seeds).

A command bench (make sim BENCH=line_mismatch CORNER=...; no row of the specification uses it).
For each of SEEDS fixed seeds and each of three sets of devices, the bench writes a copy of
$SIGNOFF_NETLIST in which every transistor of the set (kit cells' transistors too) carries
delvtrand={agauss(0, 0.020/sqrt(nfin), 1)} (sigma 20 mV for one fin), and runs one input pulse
through the line (benches/line.py's point deck: the line with its tap stages and their next
stages, kniq_bias from a held VCTRL), band BAND, VCTRL held at VCTRL_V, no DACs. The deck's
`.option seed=N` comes before the header's include (whose own seed line then loses).
The sets: "bias" (kniq_bias's devices alone), "rest" (every other transistor: receiver, cells,
band switches, tap stages, buffers, kit cells), "all".

Prints, for each set: mm_<set>_sigma_ps and mm_<set>_sigma_pct (standard deviation of the delay
t0p to t4p, rising and falling averaged, over the seeds, and as a share of the mean),
mm_<set>_mean_ps, mm_<set>_distinct (how many seeds gave distinct delays: the draws differ),
and nominal_delay_ps (no mismatch). Exits non-zero when a run fails.
"""

import math
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import line as bench  # noqa: E402
from kniq.linebench import pulse_delays  # noqa: E402
from kniq.measure import MeasureError  # noqa: E402

SEEDS = range(1, 21)
BAND = 3
VCTRL_V = 0.39
SIGMA_1FIN_V = 0.020
SETS = ("bias", "rest", "all")
DEVICE = re.compile(r"^(N\S*\s.*?\bnfin\s*=\s*(\d+))(.*)$", re.I)


def with_mismatch(netlist_text, which):
    """The netlist with delvtrand on every transistor of the set `which` (bias, rest, all)."""
    out = []
    block = None
    count = 0
    for line in netlist_text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            block = low.split()[1]
        elif low.startswith(".ends"):
            block = None
        m = DEVICE.match(line)
        if m and block is not None:
            in_bias = block == "kniq_bias"
            if which == "all" or (which == "bias") == in_bias:
                head = line.split("$", 1)[0].rstrip()       # kit cells' $x= $y= comments
                sigma = SIGMA_1FIN_V / math.sqrt(int(m.group(2)))
                line = f"{head} delvtrand={{agauss(0, {sigma:.6g}, 1)}}"
                count += 1
        out.append(line)
    return "\n".join(out) + "\n", count


def main():
    header = bench.environment("SIGNOFF_HEADER")
    netlist = pathlib.Path(bench.environment("SIGNOFF_NETLIST"))
    folder = pathlib.Path(bench.environment("SIGNOFF_DIR"))
    vdd = float(bench.environment("SIGNOFF_VDD"))
    folder.mkdir(parents=True, exist_ok=True)
    text = netlist.read_text()

    def delay(runner, name, seed):
        body = bench.point_deck(BAND, VCTRL_V, 250e-12, bench.FINE_STEP).replace("{dat}", f"{name}.dat")
        if seed is not None:
            runner.head = f".option seed={seed}\n" + runner.base
        t, (t0, t4) = runner.run(name, body, 2)
        try:
            d_r, d_f = pulse_delays(t, t0, t4, vdd / 2)
        except MeasureError as error:
            bench.fail(f"{name}: {error}")
        return 0.5 * (d_r + d_f)

    nominal = bench.Runner(folder, header, netlist)
    nominal.base = nominal.head
    d0 = delay(nominal, "mm_nominal", None)
    print(f"nominal_delay_ps = {d0 * 1e12:.3f}")
    for which in SETS:
        mm_text, count = with_mismatch(text, which)
        path = folder / f"netlist_mm_{which}.spice"
        path.write_text(mm_text)
        runner = bench.Runner(folder, header, path)
        runner.base = runner.head
        ds = np.array([delay(runner, f"mm_{which}_s{seed}", seed) for seed in SEEDS])
        print(f"mm_{which}_devices = {count}")
        print(f"mm_{which}_mean_ps = {ds.mean() * 1e12:.3f}")
        print(f"mm_{which}_sigma_ps = {ds.std(ddof=1) * 1e12:.3f}")
        print(f"mm_{which}_sigma_pct = {ds.std(ddof=1) / ds.mean() * 100:.3f}")
        print(f"mm_{which}_distinct = {len(np.unique(np.round(ds * 1e15)))}")
        print(f"mm_{which}_delays_ps: " + " ".join(f"{d * 1e12:.2f}" for d in ds))


if __name__ == "__main__":
    main()
