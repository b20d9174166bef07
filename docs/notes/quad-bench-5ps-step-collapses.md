# Bench quad: a largest time step of 5 ps collapses at the comparator's clock inverter

**What failed.** To cut the phase decks' time points (the 4 ps largest step binds: 2483 points
for 8.25 ns), the lock deck of seed 1 at tt_0.70V_25C ran with a largest step of 5 ps (50 points a
4 GHz cycle, the coarsest the figure definitions allow): "Timestep too small; time = 5.175e-10,
timestep = 6.25e-24: trouble with node xdut.xcmp.xck_b.n_m0_d". The same at 0.5175 ns with the
default solver, with KLU, with a first step of 5 ps, with trtol=20 and for seed 2; with gear
integration at 0.7525 ns, with xmu=0.4 at 0.8975 ns, with CKL held high in place of low at
0.5175 ns; in the continuous session (benches/trimbench.py) of seed 1 at 2.1275 ns. The same
deck without mismatch ran through (1 ns, 252 points).

**Cause.** Not found. The node is the drain of the first NMOS of the kit INVx2 (with its extracted
parasitics) that makes the comparator's ckb; the comparator is idle in these decks (CKL held).
The seed's draws for that cell's four devices are ordinary (-13, +10, +13, -5 mV for seed 1).

**Fix.** None: the decks keep a largest step of 4 ps (62 points a cycle), and a session whose
time step collapses anyway runs again from its start with 2 ps.

Removed from the tree at commit 0a14e7e: `benches/trimbench.py` (the earlier pair-mode trim's file; its cells out of the IP since commit 362a710).
