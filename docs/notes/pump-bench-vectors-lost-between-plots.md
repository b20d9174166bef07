# Pump bench: figures computed in one analysis were lost in the next

**What failed.** The first pump bench took VMID from an `op`, then ran the `.dc` sweep and the
loop-capacitor transient; every line that used VMID after the sweep failed with "RHS invalid", and
`alterparam` of the step's centre received nothing.

**Cause.** ngspice keeps each analysis's vectors in its own plot; a vector made with `let` while the
`op` plot was current is not found once the `.dc` plot is current.

**Fix.** VMID, the window and the currents are all taken from the `.dc` plot (VMID is constant along
the sweep), printed before the transient, and passed to the transient as a parameter or a shell
variable (`set`).
