#!/usr/bin/env python3
"""Bench quad: the quadrature error of the four phases at 4 GHz with threshold mismatch, before
and after the per-phase trim, as the figure definitions give it (transistors; ngspice).

Run by the sign-off command as a command bench (one run a corner), or by `tclsh scripts/deck.tcl
quad CORNER` (`make quad`: every corner). SEEDS fixed seeds, every transistor's delvtrand drawn from
a normal distribution of sigma 20 mV / sqrt(nfin) from the seed and the device's path
(kniq.mismatch.Unique), kit cells' transistors too. A job a seed at a 50 % input
(benches/ppbench.py gives the procedure): the lock deck (both PFDs, pumps and the bias as
transistors with the seed's draws) gives the error at which their net charge is zero; the phase
decks (line, buffers, DACs and detector slices with the same seed's draws) hold VCTRL where the
line shows that error, the loop's own lock for that seed; the rising spacings PH0 -> PH90 -> PH180
-> PH270 -> PH0 at the buffers' outputs (8 fF each, the IP's detector slices as their load), each
the mean over 8 cycles, minus 62.5 ps; pre-trim at the middle codes (duty 256, shift 64); trimmed
at the codes where the per-phase trim (TrimPP) settles (end A, measured) and one round of
decisions later (end B, predicted from end A by the DACs' tables), for each phase the end with the
larger error. For each phase abs(mean) + 3 sigma over the seeds; the worst of four:

    qerr_pretrim_ps, qerr_trim_ps          the figures (worst phase)
    qerr_pretrim_ph<k>_ps, qerr_trim_ph<k>_ps, *_mean_ps, *_sigma_ps   each phase
    seeds, quad_seeds, sigma_one_fin_mv    what was drawn (4 seeds or more: fewer are refused)
    seed_<n>_...                           per seed: VCTRL, band, static error, the codes of both
                                           ends, spacings, duties, trips, draws, simulated ns
    cpu_s, job_sim_ns_mean                 the CPU time of the bench and its jobs' length

It exits non-zero when a simulation fails, a waveform cannot be measured or a job's search did not
converge (ppbench.run_job), after printing every job's figures: a failed job's band as a figure,
the rest of it as text (`failed job ...`), and the summary over the seeds that ran through as text
(`partial, not a result ...`), never as the figures above.
Usage: benches/quad.py [--seeds N | --seed-list A,B,...] (default seeds 1 to 20; KNIQ_QUAD_SEEDS
in the environment gives the same as --seeds).
"""

import os
import sys

import numpy as np

import ppbench as pb
from kniq.benchcpu import cpu_seconds
from kniq.mismatch import SIGMA_ONE_FIN_V
from kniq.spacing import worst_over_phases

SEEDS = 20
MIN_SEEDS = 4             # the fewest seeds for a figure named qerr_pretrim_ps / qerr_trim_ps (abs(mean)
                          # + 3 sigma, sigma the sample deviation over the seeds): with 2 or 3 seeds that
                          # sigma rests on one or two degrees of freedom
BENCH = "quad"


def fail(message):
    print(f"{BENCH} bench: {message}", file=sys.stderr)
    sys.exit(1)


def seed_list(argv, environ):
    """The seeds to run from the arguments (or KNIQ_QUAD_SEEDS): a list of MIN_SEEDS or more
    distinct positive seeds, else ValueError (refused before any simulation)."""
    if argv[:1] == ["--seeds"] and len(argv) == 2 and argv[1].isdigit():
        seeds = list(range(1, int(argv[1]) + 1))
    elif argv[:1] == ["--seed-list"] and len(argv) == 2:
        try:
            seeds = [int(x) for x in argv[1].split(",")]
        except ValueError:
            raise ValueError(f"--seed-list {argv[1]!r}: not a list of integers") from None
    elif not argv:
        n = environ.get("KNIQ_QUAD_SEEDS", str(SEEDS))
        if not n.isdigit():
            raise ValueError(f"KNIQ_QUAD_SEEDS={n!r} is not a count")
        seeds = list(range(1, int(n) + 1))
    else:
        raise ValueError("usage: benches/quad.py [--seeds N | --seed-list A,B,...]")
    if len(set(seeds)) != len(seeds) or not seeds or min(seeds) < 1:
        raise ValueError(f"distinct positive seeds are needed, got {seeds}")
    if len(seeds) < MIN_SEEDS:
        raise ValueError(f"{len(seeds)} seeds: qerr_pretrim_ps and qerr_trim_ps (abs(mean) + 3 sigma over "
                         f"the seeds) need {MIN_SEEDS} or more")
    return seeds


def summary_lines(results):
    """The bench's summary figures over the jobs that ran through (`name = number` lines)."""
    out = []
    pre = np.array([r.pre.spacing for r in results]) * 1e12
    trim = np.array([pb.worse_end(r.ends[0].spacing, r.ends[1].spacing, 0.0) for r in results]) * 1e12
    for name, table in (("pretrim", pre), ("trim", trim)):
        worst, k, figs = worst_over_phases(table)
        for j in range(4):
            out.append(f"qerr_{name}_ph{90 * j}_ps = {figs[j]:.3f}")
            out.append(f"qerr_{name}_ph{90 * j}_mean_ps = {np.mean(table[:, j]):.3f}")
            out.append(f"qerr_{name}_ph{90 * j}_sigma_ps = {np.std(table[:, j], ddof=1):.3f}")
        out.append(f"qerr_{name}_worst_phase = {90 * k}")
        out.append(f"qerr_{name}_ps = {worst:.3f}")
    v = np.array([r.vctrl for r in results])
    out.append(f"vctrl_mean_v = {v.mean():.5f}")
    out.append(f"vctrl_sigma_v = {v.std(ddof=1):.5f}")
    st = np.array([r.pfd_error for r in results]) * 1e12
    out.append(f"static_error_mean_ps = {st.mean():.3f}")
    out.append(f"static_error_sigma_ps = {st.std(ddof=1):.3f}")
    draws = [r.draws.get(pb.PROBES[0]) for r in results]
    out.append(f"distinct_draws = {len(set(draws))}")
    out.append(f"job_sim_ns_mean = {np.mean([r.sim_ns for r in results]):.2f}")
    out.append(f"converged_jobs = {sum(r.converged for r in results)}")
    return out


def partial(lines, failed, jobs):
    """Summary lines of a run in which jobs failed, as text (not `name = number`): not a result."""
    return [f"partial, not a result ({failed} of {jobs} jobs failed): " + l.replace(" = ", " ") for l in lines]


def main():
    try:
        seeds = seed_list(sys.argv[1:], os.environ)
        corner = pb.Corner(mismatch=True)
    except (ValueError, pb.BenchError) as error:
        fail(str(error))
    print(f"seeds = {len(seeds)}")
    print(f"quad_seeds = {len(seeds)}")
    print(f"sigma_one_fin_mv = {SIGMA_ONE_FIN_V * 1e3:g}")
    print(f"mismatch_devices = {corner.devices}")
    jobs = [(seed, 0.5, f"s{seed:02d}") for seed in seeds]
    results, failures = pb.run_all(corner, jobs, prefix=lambda job: f"seed_{job[0]}")
    for r in results:
        print(f"seed_{r.seed}_seed = {r.seed}")
        for line in pb.print_job(r, f"seed_{r.seed}"):
            print(line)
    if len(results) >= 2:
        lines = summary_lines(results)
        for line in (partial(lines, len(failures), len(jobs)) if failures else lines):
            print(line)
    print(f"jobs_failed = {len(failures)}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    if failures:
        fail(f"{len(failures)} of {len(jobs)} jobs failed: " + "; ".join(f"{t}: {e}" for t, e in failures))
    if len(results) < MIN_SEEDS:
        fail(f"{len(results)} seeds ran through, {MIN_SEEDS} or more wanted")
    if len({r.draws.get(pb.PROBES[0]) for r in results}) != len(results):
        fail("two seeds drew the same offsets: the seed line does not act")

if __name__ == "__main__":
    main()
