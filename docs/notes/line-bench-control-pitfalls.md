# Line bench: three faults of the first control section

What failed, and why:
- `let ok = (a > b)` and `if d > dmax` stopped with "ambiguous output redirect": in an ngspice
  control section `>` and `<` are output redirections. Fix: the operators gt, lt, ge, le, eq.
- Vectors made after `op` or `tran` belong to that analysis's plot and vanish when the next
  analysis starts ("no such vector"). Fix: every vector that lives across analyses is made in
  the constants plot before the first analysis and written by index.
- The first check of a point required the input's falling edge to come after T4's rising edge.
  In the slow bands the input pulse is shorter than the line delay, so valid points were
  discarded (band 15 read 0 ps at VCTRL = 0.20 V). Fix: each edge is only required to come
  after the edge that causes it.
