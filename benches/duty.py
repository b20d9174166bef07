#!/usr/bin/env python3
"""Bench duty: each phase's duty after the correction settles, at 4 GHz with 40, 45, 50, 55 and
60 % input duty, as the figure definitions give it (transistors; ngspice; no mismatch).

Run by the sign-off command as a command bench (one run a corner), or by `make sim BENCH=duty`.
For each input duty (benches/trimbench.py gives the procedure): the line at its both-edge lock
(VCTRL held so that the mean of the rising and falling delays T0P -> T4P is half a period within
0.5 ps: what the two PFDs of the both-edge loop settle to; the loop's own lock is emulated so,
as the figure definitions allow for the quadrature bench); each phase's high time over its period
at 8 fF (with the detector as its load), the mean over 8 cycles, at the two ends of the dither
where the logic's correction settles (decisions of the detector and comparator as transistors,
the integrators of the logic's mirror), for each phase the end farther from 50 %. Printed:

    duty_pct                  20 values, one a phase and input duty (PH0, PH90, PH180, PH270
                              at 40 %, then at 45 %, ...), each judged against 49 to 51 %
    duty_in<D>_ph<k>_pct      the same values, named
    pre_duty_in<D>_ph<k>_pct  before the correction (codes 0)
    trim_spacing_in<D>_ph<k>_ps, pre_spacing_in<D>_ph<k>_ps   the spacing errors too
    in<D>_vctrl_v, in<D>_band, in<D>_code_<dac>_lo/hi, in<D>_settled, in<D>_saturated
    cpu_s                     the CPU time of the bench's simulations

It exits non-zero when a simulation fails or a waveform cannot be measured.
"""

import resource
import sys

import trimbench as tb

DUTIES = (0.40, 0.45, 0.50, 0.55, 0.60)
BENCH = "duty"


def main():
    if sys.argv[1:]:
        tb.fail(BENCH, "usage: benches/duty.py")
    try:
        corner = tb.Corner(mismatch=False)
        rtl = tb.rtl_constants()
    except tb.BenchError as error:
        tb.fail(BENCH, str(error))
    jobs = [(corner, None, d, f"d{round(d * 100)}", rtl) for d in DUTIES]
    results, failures = tb.run_all(jobs, BENCH)
    if not results:
        tb.fail(BENCH, "no job ran through")
    values = []
    for r in results:
        tag = f"in{round(r['duty_in'] * 100)}"
        s, d = tb.trimmed(r)
        print(f"{tag}_vctrl_v = {r['vctrl']:.5f}")
        print(f"{tag}_band = {r['band']}")
        print(f"{tag}_line_delay_ps = {r['delay'] * 1e12:.3f}")
        for k in range(4):
            print(f"pre_duty_{tag}_ph{k}_pct = {r['pre'].duty[k] * 100:.3f}")
            print(f"{tag}_ph{k}_pct = {d[k] * 100:.3f}".replace(f"{tag}_ph", f"duty_{tag}_ph"))
            print(f"pre_spacing_{tag}_ph{k}_ps = {r['pre'].s[k] * 1e12:.3f}")
            print(f"trim_spacing_{tag}_ph{k}_ps = {s[k] * 1e12:.3f}")
            values.append(d[k] * 100)
        for end, codes in zip(("lo", "hi"), r["codes"]):
            for dac, c in zip("abcdq", codes):
                print(f"{tag}_code_{dac}_{end} = {c}")
        print(f"{tag}_settled = {int(r['settled'])}")
        print(f"{tag}_saturated = {int(r['saturated'])}")
        print(f"{tag}_windows = {r['windows']}")
        print(f"{tag}_sim_ns = {r['sim_ns']:.3f}")
        print(f"{tag}_verify_rounds = {r['verify_rounds']}")
        print(f"{tag}_converged = {int(r['converged'])}")
        print(f"{tag}_power_up = {int(r['power_up'])}")
    for v in values:
        print(f"duty_pct = {v:.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    if failures:
        tb.fail(BENCH, f"{len(failures)} of {len(jobs)} jobs failed: " + "; ".join(failures))


if __name__ == "__main__":
    main()
