# Shift DAC: the stall budget leaves about 9 ps of later shift

**What failed.** The range asked of kniq_sdac is about +-25 ps at every corner (the spacings'
spread at 3 sigma with the loop's static error under mismatch). The current-steering cell (commit
175868b; bench act `--part nominal --dacs shift`, 22 sampled codes, 20 periods a code, transistors)
reaches +14.27 / -10.11 ps at tt_0.70V_25C, +17.15 / -8.73 ps at ss_0.665V_100C and +10.46 / -8.84 ps
at ff_0.735V_0C. On these tables the trim's plants (scripts/trim_time.py, 200 fixed-seed plants,
chop +-7.3 ps, model) mostly saturate: at tt with chop +7.3 ps 25 settled, 173 saturated, 2 neither.

**Cause.** The later shift comes from currents that oppose the tap stage (a sink while bi rises, a
source while it falls), and those are held by the stall margin: at most 0.25 of the tap stage's
drive at OUT = vdd/2 (30.2 / 19.4 / 43.9 uA). The cell's later currents there are 3.93 / 5.95 uA
(sink / source) at tt, 3.04 / 4.52 at ss (0.233 of 19.4: the bound), 5.39 / 8.10 at ff (a scratch DC
deck of the cell with kniq_bias). By the estimate t0 / (1 - r) the later move at r = 0.2 is a
quarter of t0, about 9 ps here; at ss the slow input does not settle within the half period, so a
later rising edge also starts the falling edge from a lower level, and the later falling edge
gains less. The earlier currents are not held by the budget: they are set so that the earlier
steps stay within about twice the later ones (the step ratio), which holds the earlier range to
10 to 17 ps.

**Fix.** None within the margin: the margin is not given up (range pending, dac-range-short). What
would move it: a larger t0 on the buffer input (kniq_ddac's Cbi) at the same currents, which
slows every phase's edges, or a later current that falls off before bi reaches vdd/2 (not tried).

The cell of this note is not in the IP: it stands as docs/attempts/trim-dacs-current-steering.patch (design note "Trim DACs as current-steering cells (designed, not in the IP)").
