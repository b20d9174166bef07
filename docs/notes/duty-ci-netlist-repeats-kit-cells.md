# Bench duty in CI: the sign-off command's netlist repeats the kit cells

**What failed.** The first clean-clone CI start with bench duty in the configuration (commit
9edbcf6) stopped bench duty within a second at every corner: "duty bench: subcircuit
pm_invx1_asap7_75t_r%a is defined twice". The scratch runs before it had passed, on the netlist
that scripts/deck.tcl writes.

**Cause.** kniq.mismatch.parse_subckts, which reads the netlist for the derived tops and the
seed's copies, refused any subcircuit defined twice. The netlist that the sign-off command writes
for a bench (its cells.spice) holds a kit cell, with its parasitic subcircuits, once for each
listed cell that uses it (INVx1_ASAP7_75t_R's PM_INVx1_ASAP7_75t_R%A four times at tt), each copy
in the same words; scripts/deck.tcl's netlist holds each once. ngspice reads either.

**Fix.** A subcircuit repeated in the same words is read once; one repeated in other words is
still refused (tests/test_mismatch_unique.py has both). Checked on the CI start's own netlist
(build/signoff/kniq/spec/duty/tt_0.70V_25C/cells.spice, a scratch script): the corner's netlist
read, seed 3's copies made (1063 devices with offsets), the lock deck run without mismatch
(-1.886 ps at zero charge, 91 s). CI was started again from commit 6d1f302.
