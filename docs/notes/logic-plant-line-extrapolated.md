# Logic bench: the plant's line reached 4 GHz in the band that locks 2 GHz

**What failed.** Bench logic at commit 3a3b795 (`signoff sim signoff/kniq.toml logic`): 4 failures
of 177 checks, all in the case loss_of_lock ff 2 -> 4 GHz. Band 15, which locks 2 GHz with the
fast-corner parameters, reached the 125 ps half period of 4 GHz in the plant at a VCTRL of about
0.60 V: the loop relocked in its band, no loss of lock was seen in 1000 cycles, and the case's
precondition (the band in use cannot reach the new input at any VCTRL from 0 to VDD) was false.

**Cause.** The plant let the pump's charge carry VCTRL anywhere from 0 to VDD, and read the line
there from the parameter file's table. Bench model measures that table only from about VMID - 0.1 V
to VMID (0.241 to 0.341 V at ff), and BlockParams extrapolates it linearly from its end segments.
Band 15's last segment at ff (-460 ps/V) gave 145 ps at the pump's window top (0.553 V) and 125 ps
at about 0.60 V. The transistors do neither:
- the pump's up and down currents part outside its window (10 % at its ends, pump bench), so VCTRL
  cannot be driven far past it;
- a starved cell's delay flattens as VCTRL rises. Bench line at ff, 0 C (transistors, commit
  3a3b795, run on this branch) measures band 15 at 191.7 ps at the window's top (one pulse, t0p to
  t4p) and band 0 at 55.7 ps, where the table gives 34.6 ps.

In the transistors the 4 GHz step takes the lock out of band 15's reach.

**Fix.** AnalogPlant has `pump_window_bound`. With it, a charge that would carry VCTRL past an end
of the pump's window leaves VCTRL at that end. A VCTRL already outside stays there, and moves back
in freely. The line then spans its delays at the window's ends. The logic bench's plant uses it,
and the loss-of-lock cases' precondition is the band's reach over the VCTRL that the plant's pump
can drive (`vctrl_range_v`). Within the window the table is still extrapolated from near VMID,
which makes the plant's line faster than the transistors' (145 ps against 192 ps one pulse for ff
band 15 at the top). The plant therefore reaches at least what the IP reaches, and a band that
cannot reach in the plant cannot reach in the IP either. The out-of-range case keeps its
precondition over 0 to VDD (stricter) and its rates. No other check and no stimulus was changed.
Bench logic on this change: 0 failures of 177. The run, its CPU time and the cold starts are in
design note "Logic bench on the earlier logics: the pair-mode logic, and the per-phase logic on a
stand-in plant" (the run of commit d5b57bb).

The bound is off by default. Bench loop's step comparison starts the plant from the transistors'
VCTRL, and at ff that sat at 0.560 V, past the 0.553 V top: the transistors' pump does go a few mV
beyond the window where its currents still nearly match.

**Tried and left.** Adding bench line's delays at the window's ends to each band's table (a merge
written in scripts/params.py, not kept). Bench line's range points are one pulse from rest, while
bench model's table is the running line, and the two differ by more than the merge can carry:
- at ss band 1, bench line's 118.45 ps at the window's top (0.468 V) is slower than bench model's
  117.38 ps at VMID (0.307 V);
- at bench line's own 2 GHz lock point (one pulse, 250.0 ps), bench model's table reads 237.6 ps
  (tt, band 7) and 246.7 ps (ff, band 14).

A table that is measured over the whole window needs the running line at the window's ends, from
bench model.
