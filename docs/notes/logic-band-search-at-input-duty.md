# Band search: the balance lay at the input's duty, not at half a period

**What failed.** The specification trims the duty of a 40 to 60 % input, so KNIQ must start at
one. The logic's Python mirror around the model's plant (the mirror's cold start with the plant's
duty_in, the committed parameter files tests/cases/params_<corner>.json, the pump bound to its
window; `python3 scripts/duty_startup_table.py` on the tree of commit 5267b2a) ended in cal_fail
at 4 GHz and 60 % at tt and ff with the loop railed at the window's top (VCTRL 0.517 V at tt,
0.553 V at ff), and at ss it ended done in band 0 with the band search's edge flag set. The band
that the search picked moved with the duty: at tt and 2 GHz band 10, 9, 8, 7, 6 at 40, 45, 50, 55,
60 %; at tt and 4 GHz band 4, 3, 2, 2, 1. The loop then locked far from VMID (from 163 mV below it
to 212 mV above; the table of the cases is at the end of this note).
The same trap reads the lock: in a transistor run at ss, 4 GHz and 45 % input (band 1), the loop
held the line at half a period + 0.68 ps, while bench loop's lock_error_ps, the rising PFD's
error, read 12.8 ps: the input's duty at the rising PFD, not an error of the loop.

**Cause.** The search read the rising PFD's EARLY alone: FB = t4n, made by the input's falling
edge, sampled on REF = t0p's rising edge. It balances where the line's delay is (1 - d) T for an
input of duty d, not T/2; the falling PFD's EARLY (FB_N = t4p on REF_N = t0n) balances at d T. With
both pumps the loop locks the line at T/2, between the two; at 50 % the three agree, and every
earlier run was at 50 %.

**Fix.** The falling PFD's EARLY, which drove only a dummy load, is now kniq_ana's port EARLY_N and
kniq_ctrl's early_n_i. kniq_bandsearch runs its search twice at VMID, pass 0 on EARLY and pass 1 on
EARLY_N, and takes the mean of the two bands rounded up (a pass beyond an end counts as band -1 or
16; the edge flag only where the mean lies outside 0 to 15). The mirror (model/kniq/logic.py) does
the same cycle for cycle, and the model's plant gives EARLY_N. Rounded up rather than down because
each pass's band is the floor of its crossing: over 615 cases (three parameter files, 2 to 4 GHz in
50 MHz steps, 40 to 60 %) rounding up gives the band nearest half a period in 414, none without a
lock in the window; rounding down 170, and 6 without a lock (tests/test_logic.py). The other way,
the direction that VCTRL takes from VMID with the PFDs released, would need a comparator on VCTRL
in the analog IP and longer trials; the second search costs at most 88 cycles.

**Runs.** After (commit 5efb84b, the same script): the band found no longer moves with the duty
(tt, 2 GHz: band 8 at every duty; tt, 4 GHz: 3, 3, 2, 3, 3), VCTRL at lock within 81 mV of VMID in
every case, 18 of 30 cases done against 16 before; 4 GHz at 60 % done at every corner. The 12 that
still end in cal_fail (2 GHz at 40, 45, 60 %, 4 GHz at 40 %, every corner) saturate both duty codes
after locking in the band nearest half a period: the duty lies beyond the range of the duty DACs at
the buffers' inputs (codes +-31), by 0.9 to 1.7 ps of the detector's reading at 2 GHz 45 % and
4 GHz 40 %, and by 24 to 27 ps at 2 GHz 40 and 60 %. Bench logic (`signoff sim signoff/kniq.toml
logic --corner tt_0.70V_25C`, KNIQ_JOBS=1) at commit 25c1cd9 runs the 24 cases at 40, 45, 55 and
60 % beside the mirror: 397 checks, 0 failures, 12 listed misses (those cal_fail cases), the RTL
and the mirror equal every cycle. The cold start at 2 GHz and 50 % (bench model's cold_start_us on
the committed parameter files, model): 2.424 / 2.248 / 2.024 us at tt / ss / ff, against 2.072 /
1.984 / 1.848 us before; limit 3 us.

**Left open.** The duty DACs at the buffers' inputs cannot hold those 12 cases. The per-phase
trim's duty DAC under study (kniq_ddac, bench act: +53.9 / -35.5 ps of high time at tt, +53.9 /
-33.1 ps at ff, measured on a 4 GHz chain) would cover 4 GHz at 40 and 60 % and 2 GHz at 45 and
55 % (about 25 ps of high time); 2 GHz at 40 % needs about +50 ps, at its positive end, and 2 GHz
at 60 % about -50 ps, beyond its negative end at tt and ff. Bench loop's lock_error_ps still
reads the rising PFD's error, which at a duty d other than 50 % is (1/2 - d) T by design; its
figures at 50 % are unaffected.

scripts/duty_startup_table.py, which made this table on the pair-mode plant and mirror, left the tree with the pair-mode logic (the commit after fb00a2f); its figures here are its record.

## Runs recorded in the datasheet before it was cut

The table of the 30 cases (scripts/duty_startup_table.py on the committed parameter files, the
mirror around the model's plant with the pump held to its window, to done or cal_fail; model),
before (commit 5267b2a) and after (commit 5efb84b). VMID 0.325 / 0.307 / 0.341 V at tt / ss / ff,
the pump's window 0.123 to 0.517, 0.144 to 0.468, 0.121 to 0.553 V. Band found (e: the edge flag),
VCTRL at lock, the end and its time:

| Corner, rate | 40 % | 45 % | 50 % | 55 % | 60 % |
|---|---|---|---|---|---|
| tt, 2 GHz, before | 10, 0.388 V, cal_fail 3.436 us | 9, 0.350 V, cal_fail 3.436 us | 8, 0.305 V, done 2.072 us | 7, 0.244 V, done 1.912 us | 6, 0.190 V, cal_fail 3.324 us |
| tt, 2 GHz, after | 8, 0.310 V, cal_fail 3.964 us | 8, 0.308 V, cal_fail 4.140 us | 8, 0.305 V, done 2.424 us | 8, 0.304 V, done 2.376 us | 8, 0.303 V, cal_fail 3.964 us |
| tt, 4 GHz, before | 4, 0.398 V, cal_fail 1.630 us | 3, 0.330 V, done 0.992 us | 2, 0.244 V, done 0.948 us | 2, 0.244 V, done 0.964 us | 1, 0.517 V, cal_fail 1.638 us |
| tt, 4 GHz, after | 3, 0.332 V, cal_fail 1.806 us | 3, 0.330 V, done 1.080 us | 2, 0.244 V, done 1.036 us | 3, 0.329 V, done 1.080 us | 3, 0.328 V, done 0.984 us |
| ss, 2 GHz, before | 6, 0.369 V, cal_fail 3.260 us | 5, 0.299 V, cal_fail 3.260 us | 5, 0.296 V, done 1.984 us | 4, 0.199 V, done 1.824 us | 3, 0.144 V, cal_fail 3.324 us |
| ss, 2 GHz, after | 5, 0.303 V, cal_fail 3.788 us | 5, 0.299 V, cal_fail 3.788 us | 5, 0.296 V, done 2.248 us | 5, 0.294 V, done 2.248 us | 5, 0.293 V, cal_fail 3.788 us |
| ss, 4 GHz, before | 2, 0.400 V, cal_fail 1.542 us | 1, 0.275 V, done 0.852 us | 1, 0.273 V, done 0.948 us | 0, 0.182 V, done 0.896 us | 0 e, 0.183 V, done 1.144 us |
| ss, 4 GHz, after | 1, 0.277 V, cal_fail 1.630 us | 1, 0.275 V, done 0.896 us | 1, 0.273 V, done 1.036 us | 1, 0.273 V, done 0.992 us | 1, 0.273 V, done 1.232 us |
| ff, 2 GHz, before | 15 e, 0.337 V, cal_fail 3.084 us | 15 e, 0.334 V, cal_fail 3.084 us | 15 e, 0.332 V, done 1.848 us | 13, 0.275 V, done 2.104 us | 11, 0.210 V, cal_fail 3.500 us |
| ff, 2 GHz, after | 14, 0.310 V, cal_fail 3.788 us | 15, 0.334 V, cal_fail 3.788 us | 15 e, 0.332 V, done 2.024 us | 15, 0.330 V, done 2.248 us | 14, 0.303 V, cal_fail 3.788 us |
| ff, 4 GHz, before | 7, 0.389 V, cal_fail 1.718 us | 6, 0.348 V, done 0.968 us | 5, 0.298 V, done 0.968 us | 4, 0.243 V, done 0.984 us | 3, 0.553 V, cal_fail 1.726 us |
| ff, 4 GHz, after | 5, 0.301 V, cal_fail 1.982 us | 5, 0.299 V, done 1.100 us | 5, 0.298 V, done 1.100 us | 5, 0.297 V, done 1.100 us | 5, 0.297 V, done 1.144 us |

Every cal_fail has both duty codes at +-31. Every case that ends done does so within 2.43 us; the
second search adds 0.04 to 0.35 us (the most at tt, 2 GHz). The lock detector (counts of the rising
PFD's EARLY) declared lock in every case: at 40 or 60 % the rising PFD sits (1/2 - d) T from its own
balance in lock, EARLY holds one value, and the windows' counts are quiet.
