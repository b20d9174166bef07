#!/usr/bin/env python3
"""Bench duty: each phase's duty after the per-phase trim settles, at 4 GHz with 40, 45, 50, 55
and 60 % input duty, as the figure definitions give it (transistors; ngspice; no mismatch).

Run by the sign-off command as a command bench (one run a corner), or by `tclsh scripts/deck.tcl
duty CORNER` (`make duty`: every corner). One lock deck a corner (both PFDs, pumps and the bias as
transistors: the error at which their net charge is zero), then a job an input duty
(benches/ppbench.py gives the procedure): the line, buffers, DACs and detector slices as
transistors at the loop's own lock for that input (VCTRL held where the line shows the lock deck's
error); each phase's high time over its period at 8 fF (the IP's detector slices as its load), the
mean over 8 cycles, at the codes where the per-phase trim (TrimPP) settles (end A, measured) and
one round of decisions later (end B, predicted from end A by the DACs' tables), for each phase the
end farther from 50 %. Printed:

    duty_pct                     20 values, one a phase and input (PH0, PH90, PH180, PH270 at 40 %,
                                 then at 45 %, ...), each judged against 49 to 51 %
    duty_in<D>_ph<k>_pct         the same values, named
    pre_duty_in<D>_ph<k>_pct     before the trim (middle codes)
    in<D>_...                    per input: VCTRL, band, static error, codes, spacings, trips,
                                 points, converged (1 where the last point lies within one code of
                                 both ends of the final dither)
    lock_zero_ps, lock_slope_na_per_ps   the lock deck's error at zero charge and its slope
    converged_jobs, cpu_s, job_sim_ns_mean

It exits non-zero when a simulation fails, a waveform cannot be measured or a job's search did not
converge (ppbench.run_job), after printing every job's figures: a failed job's band as a figure,
the rest of it as text (`failed job ...`), and the summary over the inputs that ran through as
text (`partial, not a result ...`), never as duty_pct.
Usage: benches/duty.py [--duties 40,45,...] (default 40, 45, 50, 55, 60).
"""

import sys

import numpy as np

import ppbench as pb
from kniq.benchcpu import cpu_seconds

DUTIES = (40, 45, 50, 55, 60)
BENCH = "duty"


def fail(message):
    print(f"{BENCH} bench: {message}", file=sys.stderr)
    sys.exit(1)


def duty_list(argv):
    if not argv:
        return list(DUTIES)
    if argv[0] == "--duties" and len(argv) == 2:
        try:
            d = [int(x) for x in argv[1].split(",")]
        except ValueError:
            raise ValueError(f"--duties {argv[1]!r}: not a list of integers") from None
        if d and all(30 <= x <= 70 for x in d) and len(set(d)) == len(d):
            return d
    raise ValueError("usage: benches/duty.py [--duties 40,45,...] (30 to 70 %, each once)")


def result_lines(results, failures, jobs):
    """The lines of the jobs that ran through and the bench's summary. Each such job's lines are
    figures; the summary (duty_pct, duty_worst_dev_pct, job_sim_ns_mean, converged_jobs) is a
    figure only where no job failed, else text (`partial, not a result ...`)."""
    out, values, summary = [], [], []
    for r in results:
        tag = f"in{round(r.duty_in * 100)}"
        out += pb.print_job(r, tag)
        hi = pb.worse_end(r.ends[0].high, r.ends[1].high, pb.PERIOD / 2)
        for k in range(4):
            out.append(f"pre_duty_{tag}_ph{90 * k}_pct = {r.pre.high[k] / pb.PERIOD * 100:.3f}")
            out.append(f"duty_{tag}_ph{90 * k}_pct = {hi[k] / pb.PERIOD * 100:.3f}")
            values.append(hi[k] / pb.PERIOD * 100)
    summary += [f"duty_pct = {v:.3f}" for v in values]
    if values:
        summary.append(f"duty_worst_dev_pct = {max(abs(v - 50) for v in values):.3f}")
        summary.append(f"job_sim_ns_mean = {np.mean([r.sim_ns for r in results]):.2f}")
    summary.append(f"converged_jobs = {sum(r.converged for r in results)}")
    if failures:
        summary = [f"partial, not a result ({len(failures)} of {jobs} jobs failed): " + l.replace(" = ", " ")
                   for l in summary]
    return out + summary


def main():
    try:
        duties = duty_list(sys.argv[1:])
        corner = pb.Corner(mismatch=False)
    except (ValueError, pb.BenchError) as error:
        fail(str(error))
    jobs = [(None, d / 100, f"d{d}") for d in duties]
    try:
        # one lock deck for every input: no mismatch, and the PFDs compare rising edges alone, so
        # the error at zero charge does not depend on the input's duty (ppbench's lock deck)
        lock = pb.run_lock(corner, None, "lock")
    except pb.BenchError as error:
        fail(str(error))
    print(f"lock_zero_ps = {lock[0] * 1e12:.3f}")
    print(f"lock_slope_na_per_ps = {lock[1] * 1e-12 * 1e9:.1f}")
    results, failures = pb.run_all(corner, jobs, lock=lock, workers=3,
                                   prefix=lambda job: f"in{round(job[1] * 100)}")
    for line in result_lines(results, failures, len(jobs)):
        print(line)
    print(f"jobs_failed = {len(failures)}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    if failures:
        fail(f"{len(failures)} of {len(jobs)} jobs failed: " + "; ".join(f"{t}: {e}" for t, e in failures))


if __name__ == "__main__":
    main()
