# Benches: Newton's current tolerance and the run time

**What cost.** ngspice's Newton iteration ends a time point only when every node voltage has met
reltol and vntol and every device's current has met reltol and abstol. With abstol at ngspice's
1 pA, the kit's devices held the time points of bench djit's ripple deck for about five
iterations each: over the first 3 ns of the ripple run (the deck of the CI run of e7170f5 cut to
3 ns, `.option acct`, one ngspice alone on the machine) 13003 transient iterations for 2558 time
points at tt_0.70V_25C (5.08 a point), 12247 at ss_0.665V_100C (4.79), the device load being
72 s of the transient's 87 s at tt. The voltages had met their tolerances iterations earlier:
some device currents of a few pA (leakage-sized, against the microamperes that move the edges)
kept failing the 1 pA test.

**What was tried** (the same 3 ns deck, transient iterations at tt): abstol 3 pA 8859, 5 pA 8382,
10 pA 8302, 100 pA 8273 (3.46, 3.28, 3.25, 3.23 a point; 58 s against 87 s of transient at 100 pA,
both runs alone); at ss 10 pA 7957 and 100 pA 7914 (3.11, 3.09). Gear integration in place of trap
(1 pA): 15054, slower. vntol 10 uV or chgtol 1e-15 (1 pA): 12909 and 12860, no gain. `bypass=1`
(10 pA): the same iterations and time as without it.

**Change.** `[spice] options = "abstol=1e-11"` in signoff/kniq.toml, for every simulation
(signoff writes it into each corner's header): 10 pA, past the knee.

**The figures before and after** (the CI run of e7170f5 against `signoff sim` runs of c32f610 at
each corner, transistors):
- bench djit (with its window moved to 3 ns after PRESET's fall in the same commit: design note
  "Bench djit: the start of the run"): dj_pp_ps 1.8904 / 2.0445 / 1.4454 -> 1.8869 / 2.0329 /
  1.4426 ps (tt / ss / ff), where moving the window alone on the CI run's own waveforms gives
  1.8855 / 2.0328 / 1.4428: abstol moved the figure by at most 0.0014 ps. CPU of the ripple run
  1360.6 / 1134.1 / (fault run) -> 819.9 / 761.5 / 825.2 s, the runs not under equal load (CI
  ran eight benches at once, these six to ten).
- bench loop: every figure within 0.002 ps or 0.002 mW (lock_error_ps 7.3032 -> 7.3041 at tt,
  4.0808 -> 4.0826 at ss, 6.3787 both at ff; model_error_pct 94.937 -> 94.961, 38.810 -> 38.858,
  27.158 -> 27.153). Its CPU did not fall: the closed-loop run took 52148 -> 51572 iterations for
  11241 time points at tt (4.6 a point), and on a 6 ns cut of its deck abstol 1 nA or vntol 10 uV
  gave the same count (6916, 6868, 6824 for 1756 points): what holds the loop's time points is
  not the current test. Not found here.
- bench model: every figure the same to the printed digit but, at tt, kdl_4ghz_ps_per_v (-241.63
  -> -241.62), tau_2ghz_ns (2.9319 -> 2.9318), bw_2ghz_mhz (42.384 -> 42.385) and rj_rms_ps
  (0.4345 -> 0.4346); at ss kdl_2ghz_ps_per_v (-387.72 -> -387.71); at ff vlock_2ghz_v (0.33115 ->
  0.33114), kpfd (1.0170 -> 1.0169), pfd_offset_ps (0.217 -> 0.216), bw_2ghz_mhz (41.015 ->
  41.014), bw_4ghz_mhz (47.965 -> 47.964) and rj_rms_ps (0.3352 -> 0.3353). bench_cpu_s 887.4 /
  785.8 / 788.8 -> 800.1 / 603.7 / 589.5 s (tt / ss / ff; ss and ff run with KNIQ_JOBS=1).
- bench line at all six points: f_low_ghz, f_high_ghz and overlap_min_pct the same to the printed
  digit; bench_cpu_s 232.1 / 222.6 -> 168.9 / 166.8 s (tt at 0 / 100 C), 299.8 / 280.0 -> 214.9 /
  189.4 (ss), 336.9 / 208.2 -> 254.9 / 148.4 (ff).

## Where the whole-IP decks' time goes: the actuators

The same 3 ns cut of bench djit's ripple deck at tt (abstol 10 pA, commit c32f610's deck), once
as it is and once with its four duty DACs (kniq_dac) and four quadrature DACs (kniq_qdac) left out
(a scratch copy, for the cost alone: the buffer inputs then lose their load, so its figures mean
nothing): 5772 circuit equations against 2292, 8302 against 8294 transient iterations for the same
2558 time points, 80.8 s against 41.2 s of transient analysis, run side by side. The DACs are 340
of the deck's 802 transistors but three fifths of its equations (each kit inverter comes with its
extracted parasitic nets, and each BSIM-CMG instance with its internal nodes) and half of its time.
The closed loop, the trim benches and the model's kick transient carry the same DACs.

Removed from the tree at commit 0a14e7e: `cells/kniq_dac.sp`, `cells/kniq_qdac.sp` (the earlier pair-mode trim's files; its cells out of the IP since commit 362a710).
