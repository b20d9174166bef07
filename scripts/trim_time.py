#!/usr/bin/env python3
"""How long the per-phase trim takes to settle, and how many plants it does not settle: the
algorithm (model/kniq/logic.py, TrimPP, with kniq_pkg's constants) run against plants of
fixed-seed random phases (model/kniq/trimplant.py), the model's figure, no transistors.

    python3 scripts/trim_time.py [--seeds N] [--duty-lsb PS] [--shift-lsb PS | --shift-table CSV]
                                 [--duty-mean PS] [--duty-sigma PS] [--spacing-sigma PS]
                                 [--duty-offset PS] [--spacing-offset PS] [--spacing-chop PS]
                                 [--max-slots N] [--interpolate] [--rate R]
    python3 scripts/trim_time.py --corners [--seeds N] [--rate R]

Each seed draws the four high times at the middle codes (half the period plus duty-mean, each
with duty-sigma), the rising edges (quadrature, PH90 to PH270 each with spacing-sigma against
PH0), and each slice's duty and spacing offsets (duty-offset, spacing-offset sigma; spacing-chop
added to every slice's spacing offset: the offset that each chop state of the XOR carries and the
mean cancels, which each spacing search spends in its own slot), at 4 GHz. The duty DAC is
linear (duty-lsb); the shift DAC linear (shift-lsb, no change of high time) or bench act's
measured table of a corner, code by code (shift-table: its rising edge's move and its change of
high time, the same table for the four phases; with interpolate a table of sampled codes, filled
in linearly between them). The trim runs at RATE rate (default 0, 2.0 to 2.5 GHz: the cold
start's 2 GHz), whose wait sets its cycles. It prints the slots and CKL cycles to settled
(median, 90th percentile, largest), the time that takes at the lowest input of that RATE (2.0,
2.5, 3.0, 3.5 GHz; CKL = the input / 8, the slowest CKL of the band), how many seeds settled, how
many saturated (sat, the calibration's failure: cal_fail), and how many did neither within the
run's limit (max-slots slots a seed), each of the last two listed by seed (a neither is a miss).
Exits 1 when no seed settles.

With --corners it runs the six cases of bench act's measured shift DAC tables
(tests/cases/act_sdac_sampled_CORNER.csv, filled in linearly), the chop's +7.3 and -7.3 ps and the
corner's duty LSB (0.175 tt, 0.250 ss, 0.170 ff ps), and prints one line a case and a line a corner
with the worse of its two chops: seeds settled, saturated, neither, and the median, p90 and
slowest trim time in slots, CKL cycles and us.
"""

import argparse
import pathlib
import random
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))

from kniq.logic import TrimPP, run_trim  # noqa: E402
from kniq.rtlparams import load  # noqa: E402
from kniq.trimplant import TrimPlant, TrimPlantError, linear_table, read_shift_table  # noqa: E402

PS = 1e-12
T = 250 * PS
CASES = pathlib.Path(__file__).resolve().parents[1] / "tests" / "cases"
RATE_LOW_GHZ = (2.0, 2.5, 3.0, 3.5)       # the lowest input of each RATE field
CORNERS = (("tt_0.70V_25C", 0.175), ("ss_0.665V_100C", 0.250), ("ff_0.735V_0C", 0.170))
CHOPS = (7.3, -7.3)


def shift_tables(a, bits):
    """(vs, vh) of the shift DAC: the measured table, or a straight line of shift-lsb."""
    if a.shift_table:
        return read_shift_table(a.shift_table, bits, interpolate=a.interpolate)
    return linear_table(a.shift_lsb * PS, bits), linear_table(0.0, bits)


def draw(rng, a, vs, vh):
    """One seed's plant."""
    h0 = [T / 2 + (a.duty_mean + rng.gauss(0, a.duty_sigma)) * PS for _ in range(4)]
    r0 = [0.0] + [k * T / 4 + rng.gauss(0, a.spacing_sigma) * PS for k in (1, 2, 3)]
    o = [rng.gauss(0, a.duty_offset) * PS for _ in range(4)]
    p = [(a.spacing_chop + rng.gauss(0, a.spacing_offset)) * PS for _ in range(4)]
    p_rtl = load()
    db, sb = p_rtl.TrimDutyBits, p_rtl.TrimShiftBits
    return TrimPlant(T, h0, r0, [linear_table(a.duty_lsb * PS, db)] * 4, [vs] * 4, [vh] * 4,
                     [(T / 2 - o[k], T / 2 + o[k], T / 4 - p[k], T / 4 + p[k]) for k in range(4)],
                     duty_bits=db, shift_bits=sb)


def plant_of(seed, a):
    """The plant of one seed (numbered from 0), drawn as settle_cycles draws it."""
    rng = random.Random(1)
    vs, vh = shift_tables(a, load().TrimShiftBits)
    for _ in range(seed):
        draw(rng, a, vs, vh)
    return draw(rng, a, vs, vh)


def parse(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--seeds", type=int, default=200)
    ap.add_argument("--duty-lsb", type=float, default=0.3)
    ap.add_argument("--shift-lsb", type=float, default=0.25)
    ap.add_argument("--duty-mean", type=float, default=-10.0)
    ap.add_argument("--duty-sigma", type=float, default=3.0)
    ap.add_argument("--spacing-sigma", type=float, default=3.0)
    ap.add_argument("--duty-offset", type=float, default=0.8)
    ap.add_argument("--spacing-offset", type=float, default=0.45)
    ap.add_argument("--spacing-chop", type=float, default=0.0)
    ap.add_argument("--shift-table", default=None)
    ap.add_argument("--max-slots", type=int, default=256)
    ap.add_argument("--interpolate", action="store_true",
                    help="the table holds sampled codes: fill in the others linearly")
    ap.add_argument("--rate", type=int, default=0, choices=(0, 1, 2, 3))
    ap.add_argument("--corners", action="store_true",
                    help="the six cases of the measured tables, by corner")
    return ap.parse_args(argv)


def settle_cycles(seeds, a):
    """(cycles to settled of each seed that settled, seeds that saturated, seeds that did
    neither within run_trim's limit), the seeds numbered from 0 in the draw's order."""
    rng = random.Random(1)
    vs, vh = shift_tables(a, load().TrimShiftBits)
    cycles, sat, neither = [], [], []
    for seed in range(seeds):
        r = run_trim(draw(rng, a, vs, vh), TrimPP(rate=a.rate), max_slots=a.max_slots)
        if r["sat"]:
            sat.append(seed)
        elif r["cycles"] is None:
            neither.append(seed)
        else:
            cycles.append(r["cycles"])
    return cycles, sat, neither


def summary(cycles):
    """(median, 90th percentile, largest) of a list of counts."""
    if not cycles:
        raise RuntimeError("no seed settled")
    c = sorted(cycles)
    return c[len(c) // 2], c[min(len(c) - 1, int(0.9 * len(c)))], c[-1]


def us_of(cycles, rate):
    """The time of a count of CKL cycles at the lowest input of RATE rate, in us."""
    return cycles * 8 / RATE_LOW_GHZ[rate] * 1e-3


def corners(a):
    """One line a case of the measured tables and one a corner (the worse chop); 1 when a case
    has no settled seed or a table is missing."""
    slot = TrimPP(rate=a.rate).slot_cycles
    f = RATE_LOW_GHZ[a.rate]
    print(f"trim at RATE {a.rate}, times at {f:g} GHz (CKL {f / 8 * 1e3:g} MHz), {a.seeds} plants a case")
    print("case | settled | saturated | neither | slots median / p90 / slowest | cycles | us")
    rc = 0
    for corner, lsb in CORNERS:
        worst = None
        for chop in CHOPS:
            b = parse(["--shift-table", str(CASES / f"act_sdac_sampled_{corner}.csv"), "--interpolate",
                       "--spacing-chop", str(chop), "--duty-lsb", str(lsb), "--seeds", str(a.seeds),
                       "--rate", str(a.rate), "--max-slots", str(a.max_slots)])
            try:
                cycles, sat, neither = settle_cycles(b.seeds, b)
                med, p90, top = summary(cycles)
            except (TrimPlantError, RuntimeError) as error:
                print(f"trim_time: {corner} chop {chop:+g}: {error}", file=sys.stderr)
                rc = 1
                continue
            row = (med, p90, top)
            worst = row if worst is None else tuple(max(x, y) for x, y in zip(worst, row))
            print(f"{corner} chop {chop:+g} ps | {len(cycles)} | {len(sat)} | {len(neither)} | "
                  + " / ".join(f"{c / slot:.1f}" for c in row) + " | "
                  + " / ".join(str(c) for c in row) + " | "
                  + " / ".join(f"{us_of(c, a.rate):.2f}" for c in row))
            print(f"neither_seeds {corner} chop {chop:+g}: " + (" ".join(map(str, neither)) or "none"))
        if worst is not None:
            print(f"trim_us_{corner} = " + ", ".join(f"{us_of(c, a.rate):.2f} {w}" for c, w in
                                                   zip(worst, ("median", "p90", "slowest"))))
            print(f"trim_cycles_{corner} = " + ", ".join(f"{c} {w}" for c, w in
                                                       zip(worst, ("median", "p90", "slowest"))))
    return rc


def main(argv=None):
    a = parse(argv)
    if a.corners:
        return corners(a)
    try:
        cycles, sat, neither = settle_cycles(a.seeds, a)
    except TrimPlantError as error:
        print(f"trim_time: {error}", file=sys.stderr)
        return 1
    print(f"seeds = {a.seeds}, settled {len(cycles)}, saturated {len(sat)}, neither {len(neither)}")
    print(f"settled = {len(cycles)}")
    print(f"saturated = {len(sat)}")
    print(f"neither = {len(neither)}")
    print("saturated_seeds: " + (" ".join(map(str, sat)) or "none"))
    print("neither_seeds (misses): " + (" ".join(map(str, neither)) or "none"))
    try:
        med, p90, top = summary(cycles)
    except RuntimeError as error:
        print(f"trim_time: {error}", file=sys.stderr)
        return 1
    slot = TrimPP(rate=a.rate).slot_cycles
    f = RATE_LOW_GHZ[a.rate]
    print(f"slots_to_settle = {med / slot:.1f} median, {p90 / slot:.1f} p90, {top / slot:.1f} largest")
    print(f"ckl_cycles = {med} median, {p90} p90, {top} largest")
    us = [us_of(c, a.rate) for c in (med, p90, top)]
    print(f"trim_us = {us[0]:.2f} median, {us[1]:.2f} p90, {us[2]:.2f} largest (at {f:g} GHz)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
