#!/usr/bin/env python3
"""Bench quad: the quadrature error of the four phases at 4 GHz with threshold mismatch, before
and after the correction, as the figure definitions give it (transistors; ngspice).

Run by the sign-off command as a command bench (one run a corner), or by `make sim BENCH=quad`.
SEEDS fixed seeds (ngspice `.option seed`), each with every transistor's delvtrand drawn from
agauss(0, 20 mV / sqrt(nfin)), kit cells' transistors too. For each seed, at a 50 % input
(benches/trimbench.py gives the procedure): the line at its own lock (VCTRL held so that T0 to T4,
both edges, is half a period within 0.5 ps); the spacings PH0 -> PH90 -> PH180 -> PH270 -> PH0 at
the buffers' outputs (8 fF each, with the detector as their load), each the mean over 8 cycles,
minus 62.5 ps; pre-trim at codes 0; trimmed at the ends of the dither where the logic's
correction settles (decisions of the detector and comparator as transistors, the integrators of
rtl/kniq_integ.sv), for each phase the end with the larger error. For each phase abs(mean) +
3 sigma over the seeds; the worst of the four is printed:

    qerr_pretrim_ps, qerr_trim_ps        the figures (worst phase)
    qerr_pretrim_ph<k>_ps, qerr_trim_ph<k>_ps, mean and sigma of each phase
    seeds, sigma_one_fin_mv              what was drawn
    draw_<seed>_mv                       one device's offset (the comparator's input device) per
                                         seed: the draws differ from seed to seed
    vctrl_mean_v, vctrl_sigma_v, vctrl_min_v, vctrl_max_v, band_<b>_seeds   the lock over seeds
    per seed (seed_<n>_...): vctrl, band, the pre-trim and trimmed spacing errors and duties,
    the settled codes, the comparator's and detector's trips
    cpu_s                                the CPU time of the bench's simulations

It exits non-zero when a simulation fails or a waveform cannot be measured.
Usage: benches/quad.py [--seeds N] (N fixed seeds from 1; 20 when not given).
"""

import resource
import sys

import numpy as np

import trimbench as tb
from kniq.mismatch import SIGMA_ONE_FIN_V
from kniq.spacing import worst_over_phases

SEEDS = 20
BENCH = "quad"


def main():
    seeds = SEEDS
    args = sys.argv[1:]
    if args[:1] == ["--seeds"] and len(args) == 2 and args[1].isdigit() and int(args[1]) >= 2:
        seeds = int(args[1])
    elif args:
        tb.fail(BENCH, "usage: benches/quad.py [--seeds N], N >= 2")
    try:
        corner = tb.Corner(mismatch=True)
        rtl = tb.rtl_constants()
    except tb.BenchError as error:
        tb.fail(BENCH, str(error))
    jobs = [(corner, seed, 0.5, f"s{seed:02d}", rtl) for seed in range(1, seeds + 1)]
    results, failures = tb.run_all(jobs, BENCH)
    if not results:
        tb.fail(BENCH, "no job ran through")

    pre = np.array([r["pre"].s for r in results]) * 1e12
    post = np.array([tb.trimmed(r)[0] for r in results]) * 1e12
    print(f"seeds = {seeds}")
    print(f"sigma_one_fin_mv = {SIGMA_ONE_FIN_V * 1e3:.1f}")
    print(f"devices_with_mismatch = {corner.devices}")
    draws = []
    for r in results:
        value = r["probes"].get("xcmp.nin_p")
        if value is None:
            tb.fail(BENCH, f"seed {r['seed']}: the comparator's draw was not printed")
        draws.append(value)
        print(f"draw_{r['seed']}_mv = {value * 1e3:.4f}")
    print(f"draws_distinct = {len(set(draws))}")
    for r in results:
        n = r["seed"]
        s, d = tb.trimmed(r)
        print(f"seed_{n}_vctrl_v = {r['vctrl']:.5f}")
        print(f"seed_{n}_band = {r['band']}")
        print(f"seed_{n}_line_delay_ps = {r['delay'] * 1e12:.3f}")
        for k in range(4):
            print(f"seed_{n}_pre_ph{k}_ps = {r['pre'].s[k] * 1e12:.3f}")
            print(f"seed_{n}_trim_ph{k}_ps = {s[k] * 1e12:.3f}")
            print(f"seed_{n}_pre_duty{k}_pct = {r['pre'].duty[k] * 100:.3f}")
            print(f"seed_{n}_trim_duty{k}_pct = {d[k] * 100:.3f}")
        for end, codes in zip(("lo", "hi"), r["codes"]):
            for dac, c in zip("abcdq", codes):
                print(f"seed_{n}_code_{dac}_{end} = {c}")
        for k in range(4):
            for c, moves in r["duty_moves"].items():
                print(f"seed_{n}_duty_dac{k}_at{c:+d}_rise_ps = {moves[k][0] * 1e12:.3f}")
                print(f"seed_{n}_duty_dac{k}_at{c:+d}_fall_ps = {moves[k][1] * 1e12:.3f}")
            for c, moves in r["q_moves"].items():
                print(f"seed_{n}_qdac_ph{k}_at{c:+d}_rise_ps = {moves[k][0] * 1e12:.3f}")
                print(f"seed_{n}_qdac_ph{k}_at{c:+d}_fall_ps = {moves[k][1] * 1e12:.3f}")
        print(f"seed_{n}_cmp_trip_mv = {r['vos'] * 1e3:.3f}")
        for m in range(4):
            gain, trip, _ = r["trips"][m]
            print(f"seed_{n}_det_trip_sel{m}_ps = {trip * 1e12:.3f}")
            print(f"seed_{n}_det_gain_sel{m}_mv_per_ps = {gain * 1e-12 * 1e3:.3f}")
        print(f"seed_{n}_settled = {int(r['settled'])}")
        print(f"seed_{n}_converged = {int(r['converged'])}")
        print(f"seed_{n}_saturated = {int(r['saturated'])}")
        print(f"seed_{n}_windows = {r['windows']}")
        print(f"seed_{n}_sim_ns = {r['sim_ns']:.3f}")
        print(f"seed_{n}_verify_rounds = {r['verify_rounds']}")
        print(f"seed_{n}_power_up = {int(r['power_up'])}")
    for name, table in (("pretrim", pre), ("trim", post)) if len(results) >= 2 else ():
        worst, k, figs = worst_over_phases(table)
        for j in range(4):
            print(f"qerr_{name}_ph{j}_ps = {figs[j]:.4f}")
            print(f"qerr_{name}_ph{j}_mean_ps = {np.mean(table[:, j]):.4f}")
            print(f"qerr_{name}_ph{j}_sigma_ps = {np.std(table[:, j], ddof=1):.4f}")
        print(f"qerr_{name}_worst_phase = {k}")
        print(f"qerr_{name}_ps = {worst:.4f}")
    vc = np.array([r["vctrl"] for r in results])
    print(f"vctrl_mean_v = {vc.mean():.5f}")
    print(f"vctrl_sigma_v = {vc.std(ddof=1):.5f}")
    print(f"vctrl_min_v = {vc.min():.5f}")
    print(f"vctrl_max_v = {vc.max():.5f}")
    for b in sorted({r["band"] for r in results}):
        print(f"band_{b}_seeds = {sum(r['band'] == b for r in results)}")
    print(f"unsettled_seeds = {sum(not r['settled'] for r in results)}")
    print(f"saturated_seeds = {sum(r['saturated'] for r in results)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    if failures:
        tb.fail(BENCH, f"{len(failures)} of {len(jobs)} jobs failed: " + "; ".join(failures))


if __name__ == "__main__":
    main()
