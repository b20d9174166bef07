# Shift DAC (current-steering): not monotonic under mismatch at its binary carries

**What failed.** bench act `--part mismatch --dacs shift --seeds 5` on kniq_sdac of commit 175868b
(bench act as of commit 5ca5992; the ss run began before that commit, with the same 10 ps edges
and retries; the DC staircase of every code, OUT held at vdd/2, G low
then high, delvtrand = agauss(0, 20 mV / sqrt(nfin)) on every transistor). No seed that completed is
monotonic, on either staircase (G low: the rising edge's current; G high: the falling edge's):

| seed | tt_0.70V_25C | ss_0.665V_100C | ff_0.735V_0C |
|---|---|---|---|
| 1 | time step collapsed | time step collapsed | -3.74 / -7.65 LSB |
| 2 | time step collapsed | -1.98 / -0.54 LSB | -1.47 / -1.17 LSB |
| 3 | -0.83 / -0.65 LSB | time step collapsed | -0.87 / -0.87 LSB |
| 4 | -2.73 / -4.59 LSB | time step collapsed | -2.95 / -4.91 LSB |
| 5 | time step collapsed | -2.09 / -1.49 LSB | -3.00 / -2.38 LSB |

(worst one-code step, G low / G high, in LSB of that seed's staircase; the worst steps sit at the
magnitude's carries, codes 31 to 32 and 95 to 96, and 47/48, 55/56, 111/112, 119/120.) The time
steps that collapsed are a bench failure of their own (design note "Bench act: the shift DAC's DC
staircase loses its time step at G edges"): those seeds give no figure.

**Cause.** Binary-weighted elements in weak inversion. The later currents are held to a quarter of
the tap stage's drive, so an LSB is about 0.1 uA; with 2 fins an LSB a fin carries about 50 nA,
where a fin's current spreads by about 0.6 of itself under 20 mV (gm/I near 30 /V at any length
tried), and the MSB carry (64 fins against 62) has a sigma of about 0.6 sqrt(63 / 2) = 3.4 LSB.

**Attempts (scratch decks: the cell with kniq_bias, ideal code and G sources, OUT at vdd/2,
mismatch as the bench's, 24 codes about the carries, 5 seeds, tt_0.70V_25C; the draws are not the
bench's):**
1. The landed cell (2 fins an LSB, l=400n): monotonic at 1 seed of 5; worst steps -5.32 LSB
   (seed 3, 95 to 96), -2.25, -0.63, -0.38.
2. 4 fins an LSB (elements 4 to 128 fins, diodes doubled, the same currents): monotonic at 1 of 5;
   worst -3.97 LSB (seed 3), -1.77, -0.19, -0.002: the sigma falls as 1 / sqrt(fins), and the
   buses' drain capacitance doubles.
3. l=1u for elements and diodes (2 fins an LSB): monotonic at 0 of 5; worst -5.91 LSB (seed 5),
   -4.59, -2.62, -0.88, -0.68: a longer channel does not leave weak inversion at 50 nA a fin.

**Fix.** Not found within the cell's budget. What would give monotonic codes: unary (thermometer)
segments for the upper bits with about 30 fins an LSB (a segment carry's sigma 0.6 sqrt(15 / n)
LSB), or a segment whose current the lower bits divide (monotonic at the carries by construction);
both add tens of devices or fins on the buses.

The cell of this note is not in the IP: it stands as docs/attempts/trim-dacs-current-steering.patch (design note "Trim DACs as current-steering cells (designed, not in the IP)").
