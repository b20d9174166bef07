"""The cold start of the logic's mirror around the model's plant a phase: the time from reset
release to done on the nominal plant, and over fixed-seed random plants (their phases and slice
offsets drawn as scripts/trim_time.py draws them: kniq.phaseplant.draw_spread).

    t_s, state = cold_start_time_s(params, phase)           # nominal, 2 GHz, RATE 0
    runs = spread_cold_starts(params, phase, seeds=200)     # [(seed, t_s or None, state), ...]
    s = spread_summary(runs)                                 # p90_s, max_s, done, not_done

The mirror is kniq.logic's KniqCtrl through kniq.logic.cold_start (the RTL's algorithm, its
constants from rtl/kniq_pkg.sv); the plant kniq.phaseplant.PhasePlant. A plant that does not
reach done (cal_fail, or not within max_cycles) has no time: it counts as slower than every plant
that did, and the summary's max_s is then None. Model time, no transistors.
"""

from __future__ import annotations

import concurrent.futures
import math
import multiprocessing
import random

from kniq.dll import BlockParams
from kniq.phaseplant import PhaseParams, PhasePlant, draw_spread

CKL_DIVIDE = 8
SEED = 1
SPREAD_MAX_CYCLES = 3000      # a random plant's limit: 12 us at 2 GHz, four times the row's 3 us


def cold_start_time_s(params, phase, f_hz=2e9, spread=None, rate=0, max_cycles=20000):
    """(time to done in s or None, the sequencer's final state) of one cold start."""
    from kniq.logic import cold_start
    plant = PhasePlant(params, phase, f_hz, spread=spread)
    result = cold_start(plant, rate=rate, max_cycles=max_cycles)
    if result["cycles"] is None:
        return None, result["state"]
    return result["cycles"] * CKL_DIVIDE / f_hz, result["state"]


def spreads(seeds):
    """The first `seeds` plants' Spread, drawn from one generator of seed SEED in order."""
    rng = random.Random(SEED)
    return [draw_spread(rng) for _ in range(seeds)]


def _one(job):
    params_dict, phase_dict, f_hz, seed, spread, max_cycles = job
    t, state = cold_start_time_s(BlockParams.from_dict(params_dict), PhaseParams.from_dict(phase_dict),
                                 f_hz, spread, max_cycles=max_cycles)
    return seed, t, state


def spread_cold_starts(params, phase, seeds=200, f_hz=2e9, jobs=1, max_cycles=SPREAD_MAX_CYCLES):
    """[(seed, time s or None, state)] of the cold start on each of the first `seeds` random
    plants, in seed order, each at most max_cycles CKL cycles; jobs > 1 runs them in that many
    processes (the same results)."""
    jobs_list = [(params.to_dict(), phase.to_dict(), f_hz, k, s, max_cycles)
                 for k, s in enumerate(spreads(seeds))]
    if jobs <= 1:
        return [_one(j) for j in jobs_list]
    ctx = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs, mp_context=ctx) as ex:
        return list(ex.map(_one, jobs_list, chunksize=4))


def nearest_rank(values, share):
    """The ceil(share x n)-th smallest of values (n of them, at least one)."""
    v = sorted(values)
    if not v:
        raise ValueError("no values")
    return v[max(0, math.ceil(share * len(v)) - 1)]


def spread_summary(runs):
    """p90_s (None where that plant did not finish), max_s (None where any did not), done (count),
    not_done (seeds), slowest_done_s (the largest time of those that finished, None if none)."""
    if not runs:
        raise ValueError("no cold starts")
    times = [math.inf if t is None else t for _, t, _ in runs]
    p90 = nearest_rank(times, 0.9)
    top = max(times)
    done = [t for t in times if t != math.inf]
    return dict(p90_s=None if p90 == math.inf else p90, max_s=None if top == math.inf else top,
                done=len(done), not_done=[s for s, t, _ in runs if t is None],
                slowest_done_s=max(done) if done else None)
