#!/usr/bin/env python3
"""Where the per-phase trim leaves the phases: the algorithm (model/kniq/logic.py, TrimPP, with
kniq_pkg's constants) run against fixed-seed plants (model/kniq/trimplant.py) until it settles,
then each phase's high time and each rising spacing at the frozen codes; the model's figure, no
transistors.

    python3 scripts/trim_residual.py [--seeds N] [--duty-lsb PS] [--shift-lsb PS]
                                     [--duty-trip-sigma PS] [--spacing-trip-sigma PS]

The plants are drawn as in scripts/trim_time.py (4 GHz; high times 10 ps short of half the
period, 3 ps sigma each; rising edges PH90 to PH270 3 ps sigma against PH0; slice offsets that
the chop cancels, 0.8 ps duty and 0.45 ps spacing sigma), with linear DACs of the given LSBs (ps
of high time a duty code, ps of both edges a shift code). The slices' chopped trips (what the
chop leaves: both chop states' trips moved alike) are drawn with the given sigmas, zero by
default: with them at zero the figures are the loops' quantisation alone (the frozen code of each
loop is the mean of its two searches rounded half to even, each within a code of its trip, and
the four spacing loops' closure error is spread over the four spacings, each rounded to a code).

It prints, per phase (duty: high time less T/2) and per rising spacing (PH0 -> PH90 ... PH270 ->
PH0, less T/4), the mean, sigma, largest absolute value and abs(mean) + 3 sigma over the seeds
that settled, in ps, and the seeds that settled and saturated. Exits 1 when a seed neither
settles nor saturates, or when no seed settles.
"""

import argparse
import pathlib
import random
import statistics
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))

from kniq.logic import TrimPP, run_trim  # noqa: E402
from kniq.rtlparams import load  # noqa: E402
from kniq.trimplant import TrimPlant, linear_table  # noqa: E402

PS = 1e-12
T = 250 * PS
N = 4


def draw(rng, a):
    """One seed's plant (trim_time.py's draw, and the slices' chopped trips)."""
    h0 = [T / 2 + (a.duty_mean + rng.gauss(0, a.duty_sigma)) * PS for _ in range(N)]
    r0 = [0.0] + [k * T / 4 + rng.gauss(0, a.spacing_sigma) * PS for k in (1, 2, 3)]
    o = [rng.gauss(0, a.duty_offset) * PS for _ in range(N)]
    p = [rng.gauss(0, a.spacing_offset) * PS for _ in range(N)]
    d = [rng.gauss(0, a.duty_trip_sigma) * PS for _ in range(N)]
    x = [rng.gauss(0, a.spacing_trip_sigma) * PS for _ in range(N)]
    p_rtl = load()
    db, sb = p_rtl.TrimDutyBits, p_rtl.TrimShiftBits
    trips = [(T / 2 + d[k] - o[k], T / 2 + d[k] + o[k], T / 4 + x[k] - p[k], T / 4 + x[k] + p[k])
             for k in range(N)]
    return TrimPlant(T, h0, r0, [linear_table(a.duty_lsb * PS, db)] * N,
                     [linear_table(a.shift_lsb * PS, sb)] * N, [linear_table(0.0, sb)] * N,
                     trips, duty_bits=db, shift_bits=sb)


def residuals(plant, trim=None):
    """(high times less T/2, rising spacings less T/4) at the codes where the trim settles, in s;
    None when it saturated. Raises RuntimeError when it did neither."""
    r = run_trim(plant, TrimPP() if trim is None else trim)
    if r["sat"]:
        return None
    if r["cycles"] is None:
        raise RuntimeError(f"neither settled nor saturated in {r['slots']} slots")
    o = r["outputs"]
    h, _ = plant.phases(o.duty, o.shift)
    s = plant.spacings(o.duty, o.shift)
    period = plant.period_s
    return [x - period / 2 for x in h], [x - period / 4 for x in s]


def stats(values):
    """(mean, sigma, largest absolute, abs(mean) + 3 sigma) of a list of two or more values."""
    if len(values) < 2:
        raise RuntimeError("fewer than two seeds settled")
    m, sd = statistics.fmean(values), statistics.stdev(values)
    return m, sd, max(abs(v) for v in values), abs(m) + 3 * sd


def run(a):
    """(duty table, spacing table, settled, saturated): each table a list of four columns of
    values over the seeds that settled, in s."""
    rng = random.Random(1)
    duty, spacing, sat = [[] for _ in range(N)], [[] for _ in range(N)], 0
    for seed in range(a.seeds):
        res = residuals(draw(rng, a))
        if res is None:
            sat += 1
            continue
        for k in range(N):
            duty[k].append(res[0][k])
            spacing[k].append(res[1][k])
    return duty, spacing, len(duty[0]), sat


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--seeds", type=int, default=200)
    ap.add_argument("--duty-lsb", type=float, default=0.3)
    ap.add_argument("--shift-lsb", type=float, default=0.25)
    ap.add_argument("--duty-mean", type=float, default=-10.0)
    ap.add_argument("--duty-sigma", type=float, default=3.0)
    ap.add_argument("--spacing-sigma", type=float, default=3.0)
    ap.add_argument("--duty-offset", type=float, default=0.8)
    ap.add_argument("--spacing-offset", type=float, default=0.45)
    ap.add_argument("--duty-trip-sigma", type=float, default=0.0)
    ap.add_argument("--spacing-trip-sigma", type=float, default=0.0)
    a = ap.parse_args(argv)
    try:
        duty, spacing, settled, sat = run(a)
        rows = [(f"duty_ph{90 * k}", stats(duty[k])) for k in range(N)]
        rows += [(f"spacing_{k}", stats(spacing[k])) for k in range(N)]
    except RuntimeError as error:
        print(f"trim_residual: {error}", file=sys.stderr)
        return 1
    print(f"seeds = {a.seeds}")
    print(f"settled = {settled}")
    print(f"saturated = {sat}")
    for name, (m, sd, worst, m3s) in rows:
        print(f"{name}_mean_ps = {m / PS:.4f}")
        print(f"{name}_sigma_ps = {sd / PS:.4f}")
        print(f"{name}_worst_abs_ps = {worst / PS:.4f}")
        print(f"{name}_mean_3sigma_ps = {m3s / PS:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
