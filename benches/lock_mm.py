#!/usr/bin/env python3
"""Bench lock_mm: the loop's static phase error under threshold mismatch, and which blocks set it
(transistors; ngspice).

Run by the sign-off command as a command bench (one run a corner). The lock deck of
benches/ppbench.py (lock_top: both PFDs, both pumps, the bias, the PFDs' clear and the loop-side
taps' loads as transistors; VCTRL held at the corner's start level; ref / fb / ref_n / fb_n from
the bench's own taps at a 4 GHz, 50 % input, fb and fb_n at two offsets) gives the error at which
the two pumps' net charge is zero, the loop's static phase error (ppbench.run_lock, which adds
decks near the zero where the line through the first two points puts it far from them). Each
device below the deck's xdut gets delvtrand drawn from a normal distribution of sigma 20 mV /
sqrt(nfin) from the seed and the device's own path (kniq.mismatch.Unique), kit cells' devices too.

The runs, in this order, through kniq.pool's Pool (KNIQ_JOBS ngspice at once; what is printed
does not depend on which run ends first):
  1. the deck with no mismatch (the nominal zero) and on seeds 1 to N, N by the corner's process
     (SEEDS: 20 at tt, 8 at ss and ff);
  2. for the worst seed (the largest |zero|; of equal ones the lower seed), the deck once for each
     group of GROUPS with that group's offsets set to 0, every other device keeping the seed's
     draw. A group is a list of device path patterns (group_devices): `*` stands for any part of
     one path segment, `**` for any run of segments; every pattern must match a device of the
     lock deck, or the bench fails before any simulation.

It prints (zeros in ps, the error FB - REF as the PFDs see it, the mean of both PFDs'; slopes in
nA of mean pump current a ps of error):
    lock_mm_seeds, lock_mm_sigma_one_fin_mv, lock_mm_devices     what was drawn, over how many devices
    lock_mm_nominal_zero_ps, lock_mm_nominal_slope_na_per_ps      no mismatch
    lock_mm_seed_<n>_zero_ps, _slope_na_per_ps, _lock_decks, _power_up, _offset_mv
                                            per seed (_offset_mv: the bias reference switch's
                                            delvtrand as ngspice printed it back)
    lock_mm_zero_mean_ps, lock_mm_zero_sigma_ps                  over the seeds; sigma is the sample
                                            standard deviation (n - 1 in the denominator)
    lock_mm_worst_seed, lock_mm_worst_zero_ps                    the largest |zero|, its sign kept
    lock_mm_beyond_5ps                      seeds whose |zero| exceeds 5 ps
    lock_mm_distinct_zeros, lock_mm_distinct_offsets             distinct zeros (to 0.001 ps) and
                                            distinct printed offsets over the seeds: the draws differ
    lock_mm_group_<group>_devices           the devices each group zeroes
    lock_mm_without_<group>_ps              the worst seed's zero with that group's offsets at 0
    lock_mm_without_<group>_moved_ps        that less the worst seed's zero
    bench_cpu_s                             (stderr, at the end) the CPU time of the bench and its runs

It exits non-zero, after printing what ran through, when a deck fails, its waves or log cannot be
read (the printed offset missing or not the draw), a zero cannot be found, a group pattern matches
no device, the seeds drew the same offsets, or the process has no seed count; a failed run's
reason goes to stderr and no summary or group figure is printed for a run with a failed seed.
"""

import math
import re
import sys
from dataclasses import dataclass

import numpy as np

import ppbench as pb
from kniq.benchcpu import report_at_exit
from kniq.measure import MeasureError
from kniq.mismatch import SIGMA_ONE_FIN_V, MismatchError, Unique
from kniq.pool import Pool, PoolError

BENCH = "lock_mm"
SEEDS = {"tt": 20, "ss": 8, "ff": 8}    # seeds 1 to N at a corner of this process: a count
BEYOND_S = 5e-12                        # lock_mm_beyond_5ps counts |zero| above this
DISTINCT_S = 1e-15                      # zeros equal to this resolution (the printed 0.001 ps) count once

# The device groups of the table of the worst seed: (name, patterns). Paths are the lock deck's
# (below xdut, lower case); `*` is any part of one segment, `**` any run of segments.
GROUPS = (
    # the two pumps whole: every device under xcp and xcpn, their kit inverters too
    ("pumps", ("xdut.xcp.**", "xdut.xcpn.**")),
    # the pumps' current slices and replica sources and sinks (kniq_cp's Nsnk_*, Nsrc_*, Nrep_src,
    # Nrep_snk)
    ("pump_slices", ("xdut.xcp.nsnk_*", "xdut.xcpn.nsnk_*", "xdut.xcp.nsrc_*", "xdut.xcpn.nsrc_*",
                     "xdut.xcp.nrep_src", "xdut.xcpn.nrep_src", "xdut.xcp.nrep_snk", "xdut.xcpn.nrep_snk")),
    # both PFDs, the kit cells inside them too
    ("pfds", ("xdut.xpfd.**", "xdut.xpfdn.**")),
    # kniq_bias
    ("bias", ("xdut.xbias.**",)),
    # the pumps' matching amplifier and its vpg diode (Nma_*, Nvpg_*)
    ("pump_amp", ("xdut.xcp.nma_*", "xdut.xcpn.nma_*", "xdut.xcp.nvpg_*", "xdut.xcpn.nvpg_*")),
    # the pumps' dum buffer (Nbf_*)
    ("pump_buffer", ("xdut.xcp.nbf_*", "xdut.xcpn.nbf_*")),
)


class GroupError(ValueError):
    """A group whose patterns do not each select a device of the deck."""


def fail(message):
    print(f"{BENCH} bench: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


# ---------------------------------------------------------------------------------------------
# The groups, the statistics and the worst seed (tests/test_lock_mm.py)


def pattern_regex(pattern):
    """The compiled regex of a device path pattern: `**` any run of characters, `*` any run
    within one dot-separated segment, every other character itself; the whole path must match."""
    if not pattern or not isinstance(pattern, str):
        raise GroupError(f"an empty pattern: {pattern!r}")
    parts = []
    for piece in pattern.lower().split("**"):
        parts.append("[^.]*".join(re.escape(x) for x in piece.split("*")))
    return re.compile("^" + ".*".join(parts) + "$")


def select_devices(paths, patterns):
    """The sorted device paths (of `paths`) that any of the patterns matches. Raises GroupError
    where there are no patterns or no paths, or a pattern matches no path (a device renamed in a
    cell then fails the group, never drops out of it)."""
    paths = sorted({p.lower() for p in paths})
    if not paths:
        raise GroupError("no device paths to select from")
    if not patterns:
        raise GroupError("a group with no pattern")
    chosen = set()
    for pattern in patterns:
        rx = pattern_regex(pattern)
        hit = [p for p in paths if rx.match(p)]
        if not hit:
            raise GroupError(f"the pattern {pattern!r} matches no device of the deck")
        chosen.update(hit)
    return sorted(chosen)


def group_devices(paths, groups=GROUPS):
    """[(group name, its sorted device paths)] in the table's order (select_devices each)."""
    names = [name for name, _ in groups]
    if len(set(names)) != len(names):
        raise GroupError(f"a group name is repeated: {names}")
    out = []
    for name, patterns in groups:
        try:
            out.append((name, select_devices(paths, patterns)))
        except GroupError as error:
            raise GroupError(f"group {name}: {error}") from None
    return out


def worst_seed(zeros):
    """(seed, zero) of the largest |zero| over [(seed, zero s)], the sign kept; of equal sizes the
    first. Raises MeasureError on an empty list or a value that is not finite."""
    if not zeros:
        raise MeasureError("worst_seed: no seed")
    if not all(isinstance(z, (int, float)) and math.isfinite(z) for _, z in zeros):
        raise MeasureError("worst_seed: a zero is not finite")
    best = zeros[0]
    for seed, z in zeros[1:]:
        if abs(z) > abs(best[1]):
            best = (seed, z)
    return best


@dataclass(frozen=True)
class Summary:
    mean: float          # s
    sigma: float         # s, the sample standard deviation (n - 1)
    worst_seed: int
    worst: float         # s, its sign kept
    beyond: int          # seeds with |zero| > BEYOND_S
    distinct: int        # distinct zeros to DISTINCT_S


def summarize(zeros, beyond_s=BEYOND_S, resolution=DISTINCT_S):
    """The figures over [(seed, zero s)] (two or more seeds, distinct seeds, finite zeros), else
    MeasureError."""
    if len(zeros) < 2:
        raise MeasureError(f"{len(zeros)} seeds: a sample deviation needs two or more")
    seeds = [s for s, _ in zeros]
    if len(set(seeds)) != len(seeds):
        raise MeasureError(f"a seed is repeated: {seeds}")
    seed, worst = worst_seed(zeros)
    z = np.array([v for _, v in zeros], dtype=float)
    return Summary(mean=float(z.mean()), sigma=float(z.std(ddof=1)), worst_seed=seed, worst=worst,
                   beyond=int(np.sum(np.abs(z) > beyond_s)),
                   distinct=len({round(v / resolution) for v in z}))


def seed_count(process, table=None):
    """The seeds to run at a corner of this process (its count in table, default SEEDS), else
    MeasureError."""
    table = SEEDS if table is None else table
    if process not in table:
        raise MeasureError(f"no seed count for process {process!r} (SEEDS has {', '.join(table)})")
    return table[process]


# ---------------------------------------------------------------------------------------------
# The runs


@dataclass
class LockResult:
    tag: str
    seed: object              # int, or None for the nominal deck
    zero: float = math.nan    # s
    slope: float = math.nan   # A/s
    offset: float = math.nan  # V: the bias reference switch's printed delvtrand
    decks: int = 0
    power_up: bool = False
    failure: str = ""


def lock_job(corner, runner, job):
    """One lock deck job (tag, seed, device paths to zero) through ppbench.run_lock: a LockResult,
    its failure text where the deck failed, its waves or log could not be read, or no zero was
    found."""
    tag, seed, zero = job
    try:
        e0, k, offset, points, power_up = pb.run_lock(corner, seed, tag, zero=zero, runner=runner)
    except (pb.BenchError, MeasureError, MismatchError) as error:
        return LockResult(tag, seed, failure=str(error))
    if not (math.isfinite(e0) and math.isfinite(k)):
        return LockResult(tag, seed, failure=f"{tag}: the zero or slope is not finite ({e0}, {k})")
    return LockResult(tag, seed, e0, k, offset, 1 + len(points) - 2, bool(power_up))


def run_batch(pool, corner, jobs):
    """The jobs' LockResults in the jobs' order (Pool.map); each failure printed on stderr."""
    results = pool.map(lambda job: lock_job(corner, pool.run, job), jobs)
    for r in results:
        if r.failure:
            print(f"{BENCH} bench: run {r.tag} failed: {r.failure}", file=sys.stderr, flush=True)
    return results


def lock_devices(corner):
    """The device paths of the lock deck (below xdut), from a draw of its top."""
    u = Unique(corner.cells, 1)
    u.cell("xdut", pb.LOCK_TOP)
    if not u.draws:
        raise MeasureError("the lock deck has no device")
    return sorted(u.draws)


def seed_lines(r):
    p = f"{BENCH}_seed_{r.seed}"
    return [f"{p}_zero_ps = {r.zero * 1e12:.3f}", f"{p}_slope_na_per_ps = {r.slope * 1e-3:.1f}",
            f"{p}_lock_decks = {r.decks}", f"{p}_power_up = {int(r.power_up)}",
            f"{p}_offset_mv = {r.offset * 1e3:.4f}"]


def summary_lines(s):
    return [f"{BENCH}_zero_mean_ps = {s.mean * 1e12:.3f}",
            f"{BENCH}_zero_sigma_ps = {s.sigma * 1e12:.3f}",
            f"{BENCH}_zero_sigma: the sample standard deviation over the seeds (n - 1)",
            f"{BENCH}_worst_seed = {s.worst_seed}",
            f"{BENCH}_worst_zero_ps = {s.worst * 1e12:.3f}",
            f"{BENCH}_beyond_5ps = {s.beyond}",
            f"{BENCH}_distinct_zeros = {s.distinct}"]


def main():
    report_at_exit()
    try:
        corner = pb.Corner(mismatch=True)
        n = seed_count(corner.process)
        groups = group_devices(lock_devices(corner))
    except (pb.BenchError, MeasureError, MismatchError, GroupError) as error:
        fail(str(error))
    seeds = list(range(1, n + 1))
    print(f"{BENCH}_seeds = {n}")
    print(f"{BENCH}_sigma_one_fin_mv = {SIGMA_ONE_FIN_V * 1e3:g}")
    print(f"{BENCH}_devices = {len(lock_devices(corner))}")
    for name, paths in groups:
        print(f"{BENCH}_group_{name}_devices = {len(paths)}")
    try:
        pool = Pool()
    except PoolError as error:
        fail(str(error))
    with pool:
        pool.stop_on_signals()
        jobs = [("nominal", None, ())] + [(f"s{s:02d}", s, ()) for s in seeds]
        results = run_batch(pool, corner, jobs)
        nominal, per_seed = results[0], results[1:]
        if not nominal.failure:
            print(f"{BENCH}_nominal_zero_ps = {nominal.zero * 1e12:.3f}")
            print(f"{BENCH}_nominal_slope_na_per_ps = {nominal.slope * 1e-3:.1f}")
        for r in per_seed:
            if not r.failure:
                for line in seed_lines(r):
                    print(line, flush=True)
        failed = [r.tag for r in results if r.failure]
        if failed:
            fail(f"{len(failed)} of {len(results)} lock decks failed ({', '.join(failed)}): no summary")
        try:
            s = summarize([(r.seed, r.zero) for r in per_seed])
        except MeasureError as error:
            fail(str(error))
        for line in summary_lines(s):
            print(line, flush=True)
        offsets = len({r.offset for r in per_seed})
        print(f"{BENCH}_distinct_offsets = {offsets}", flush=True)
        if offsets != len(per_seed):
            fail(f"{len(per_seed)} seeds printed {offsets} distinct offsets: the seeds do not draw anew")
        worst = s.worst_seed
        gjobs = [(f"s{worst:02d}_without_{name}", worst, tuple(paths)) for name, paths in groups]
        gresults = run_batch(pool, corner, gjobs)
        for (name, _), r in zip(groups, gresults):
            if not r.failure:
                print(f"{BENCH}_without_{name}_ps = {r.zero * 1e12:.3f}")
                print(f"{BENCH}_without_{name}_moved_ps = {(r.zero - s.worst) * 1e12:.3f}", flush=True)
        failed = [r.tag for r in gresults if r.failure]
        if failed:
            fail(f"{len(failed)} of {len(gresults)} group decks failed ({', '.join(failed)})")


if __name__ == "__main__":
    main()
