# Model: with both edges locking, ICP code 6 puts the bandwidth at the specification's limit

**What failed.** The first ICP table (code 6 in every entry, the single-PFD loop design's 42 MHz
at 4 GHz, tt) gave, in bench model's first runs, 100.6 MHz at 2 GHz and 98.6 MHz at 4 GHz at tt,
90.4 and 98.1 MHz at ss (the limit is 20 to 100 MHz).

**Cause.** The line now locks on both edges: two PFDs and two pumps at the same code put charge on
VCTRL twice a cycle, so the loop gain a cycle, and the bandwidth, doubled. The local line gain at
the lock voltages the band search leaves (below VMID: the band search picks the slowest band still
early, so VCTRL falls to lock) is also higher than the loop design's: -230 ps/V at 4 GHz and
-474 ps/V at 2 GHz against -200 ps/V, while C there is lower (157 to 162 fF against 179 fF).

**Fix.** The pump-current table is chosen from the model (scripts/icp_table.py, written to
rtl/kniq_icp_table.svh): for every band the band search can pick at each rate's ends and middle at
each corner, the code whose worst bandwidth lies nearest 45 MHz.
