# Trim benches of the pair-mode trim (benches quad and duty on benches/trimbench.py): their runs

**What the procedure was.** Benches quad and duty (benches/quad.py, benches/duty.py, procedure in
benches/trimbench.py) ran the analog top less its reference loop (line, taps, buffers, kniq_dac and
kniq_qdac, the pair-mode detector kniq_qdet, comparator, bias, all as transistors) at a held VCTRL.
VCTRL was found by secant steps for the both-edge lock (mean of the rising and falling delays t0p ->
t4p = T/2 within 0.5 ps, checked on an 8-cycle pre-trim window at codes 0); the DACs' edge moves and
the search over codes were one-cycle windows, the two ends of the final dither 8-cycle windows. The
detector's and the comparator's trip points were measured on their own (the detector on replayed
phases, its settled output estimated from its integrating nodes; the comparator on a slow ramp
through copies of the detector's output filter) with the seed's mismatch draws, and the logic's
integrators (kniq.logic.Integ, the mirror of rtl/kniq_integ.sv) ran on decisions from a model of
the phases' edges until settled. The first runs were separate decks (13 core-minutes a mismatch
seed for quad, about an hour a corner for duty, design note "Benches quad and duty: too slow for
CI"); later one continuous transient a seed or input duty through ngspice's pipe (about 5.8
core-minutes a seed at tt, some 115 a corner: `make quad` and `make duty` ran them at every
corner from benches/sweeps.toml, not in CI).

**Bench duty, first run** (`tclsh scripts/deck.tcl duty tt_0.70V_25C` on the benches and cells of
commit d47d5ec, the quadrature DAC's earlier enable on the shared bus; transistors, no mismatch,
band 3; 3472 s of CPU, 33 min of wall with two ngspice at once). Duties PH0 / PH90 / PH180 /
PH270 in %, at the end of the dither farther from 50 %:

| Input | VCTRL | Codes 0 | After trim | Spacing errors after trim | d_a, d_b, q | Settled |
|---|---|---|---|---|---|---|
| 40 % | 0.324 V | 34.8 / 34.1 / 57.3 / 59.4 | 43.7 / 43.9 / 49.1 / 54.7 | -2.7 / -2.5 / -10.7 / +15.8 ps | 31, 31, 17 | no (saturated) |
| 45 % | 0.328 V | 40.3 / 40.4 / 51.5 / 53.2 | 46.7 / 46.4 / 46.6 / 46.5 | +1.1 / +1.6 / +1.5 / -4.2 ps | 20..21, 23..24, -6 | yes |
| 50 % | 0.330 V | 45.7 / 46.4 / 46.1 / 47.3 | 45.8 / 46.7 / 45.7 / 46.5 | -1.6 / +2.0 / -1.5 / +2.1 ps | 0..1, 1..2, -1 | yes |
| 55 % | 0.329 V | 51.1 / 52.3 / 40.7 / 41.3 | 46.4 / 47.2 / 46.6 / 46.6 | -1.6 / -1.3 / -0.5 / +3.4 ps | -19..-18, -19..-18, 7 | yes |
| 60 % | 0.327 V | 56.9 / 58.5 / 35.1 / 35.1 | 48.1 / 52.8 / 44.7 / 45.3 | -9.2 / +11.4 / -3.2 / +2.9 ps | -31, -31, 15 | no (saturated) |

Every trimmed duty misses 49 to 51 %: the common duty of each pair (about -4 % a phase at 50 %
input) is neither measured nor moved (design note "Duty: the loops trim a pair's difference, not
each phase's duty"), and at 40 and 60 % the duty codes reach +-31.

**Bench quad, first run on the tap structure** (`tclsh scripts/deck.tcl quad tt_0.70V_25C 1 --seeds
2`, recorded at commit c47914e, after the enable moved to the bit switches, the cells' commit not
named; transistors, 20 mV / sqrt(nfin) on all 332 devices, one ngspice at a time, 1520 s of CPU).
Seed 1 (band 4, 0.318 V): spacing errors +0.6 / +6.4 / -3.5 / -3.4 ps at codes 0, +4.6 / -3.1 /
-1.0 / -3.4 ps after trim, duties 46.1 to 48.7 %, detector trips SEL 0 / 1 / 2 / 3 -2.0 / -0.9 /
-0.5 / -0.8 ps, comparator -12.5 mV. Seed 2 (band 3, 0.274 V): -8.4 / +4.3 / -3.5 / +7.7 ps, then
-4.4 / +3.1 / -4.1 / +6.3 ps, duties 44.2 to 49.1 %, trips -0.7 / -0.6 / +2.9 / -3.4 ps, -1.6 mV; its
quadrature search did not settle (a loop at its limit). Two seeds give no 3-sigma figure (the bench
printed 22.2 ps after and 25.7 ps before trim); seed 1's SEL 2 and SEL 3 trips on one side of zero.

**Bench quad, continuous transient** (`tclsh scripts/deck.tcl quad tt_0.70V_25C`, commit 0e74438;
transistors, 20 fixed seeds, 20 mV / sqrt(nfin) on every device; three ngspice at once, 6915 s of
CPU, 43.7 min of wall). 16 seeds ran through (band 3 for all, VCTRL 0.298 to 0.393 V, sessions of
14.3 to 28.6 ns); seeds 6, 7 and 17 failed on settling that still moved after three rounds (design
note "Bench quad: the settling point moves after its ends are measured") and seed 16 on the
comparator's ramp (design note "Bench quad: a comparator trip beyond its ramp"). Spacing errors
PH0->PH90 / PH90->PH180 / PH180->PH270 / PH270->PH0 over the 16, abs(mean) + 3 sigma (mean, sigma):

| | PH0->PH90 | PH90->PH180 | PH180->PH270 | PH270->PH0 | Figure |
|---|---|---|---|---|---|
| codes 0 (qerr_pretrim_ps) | 11.62 (+0.18, 3.81) | 13.90 (-0.30, 4.53) | 14.68 (+0.47, 4.73) | 16.24 (-0.36, 5.29) | 16.24 ps |
| after trim (qerr_trim_ps) | 12.76 (-2.80, 3.32) | 14.96 (+2.78, 4.06) | 13.68 (-2.14, 3.85) | 14.37 (+2.61, 3.92) | 14.96 ps |

Single spacing errors -10.0 to +10.0 ps at codes 0 and -10.7 to +11.0 ps after trim; trimmed duties
43.5 to 51.4 %; comparator trips -11.2 to +20.3 mV; detector trips in SEL 2 and 3 -5.1 to +4.1 ps.
After trim the means alternate by about +-2.7 ps round the four intervals and the sigmas shrink
little (the quadrature loop nulls the pair centres with a DAC that moves rising edges only; not
studied further). The row asks 2 ps. ss and ff were not run (the CPU time). The detector's settled
estimate of these runs took the nominal load at every corner (design note "Benches quad and duty:
the detector's settled estimate ignored r_scale").

**Why it left the IP.** The pair modes and antisymmetric codes cannot see or move each phase's own
duty and centre (design note "Quadrature and duty: a measure a phase (a detector under study, not
landed)"). Since commit 362a710 kniq_ana carries the per-phase trim; benches/trimbench.py went with
the pair-mode cells at commit 0a14e7e, and benches quad and duty now run benches/ppbench.py's
procedure (design note "Benches quad and duty: a lock deck and a phase deck a code point").
