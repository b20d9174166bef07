# Icarus Verilog rejects named assignment patterns for packed structs

**What failed.** The first cut of `rtl/kniq_integ.sv` reset each loop's state with a named
assignment pattern, `duty_a_q <= '{val: '0, step: StepW'(StepInit), dir: 2'sd0, calm: '0};`.
`iverilog -g2012` (Icarus Verilog 13.0) stopped with "syntax error / Malformed statement" on those
lines.

**Cause.** Icarus does not parse assignment patterns with member names for packed structs.

**Fix.** One `localparam loop_t LoopInit` built by concatenation, `{ValW'(0), StepW'(StepInit),
2'b00, CalmW'(0)}`, assigned in the reset branch. Icarus, and Yosys with `read_slang`, accept it.

**Left as is.** Icarus still prints "sorry: constant selects in always_* processes are not fully
supported" for each member select of the packed structs inside `always_comb`, and "Case
unique/unique0 qualities are ignored". Both are notes about its simulation of sensitivity and of
`unique`, not errors: the process is made sensitive to the whole struct, which is correct here.
`scripts/rtl.tcl` keeps them in `build/rtl/NAME.log` and counts them in its summary.
