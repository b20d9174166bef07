# kniq_ctrl: timing constraints for the stock OpenROAD flow on ASAP7 (scripts/flow.tcl).
# Units are the ASAP7 Liberty's: ps and fF.
#
# Clock: clk_i is CKL, the input clock divided by 8: 250 to 500 MHz for a 2 to 4 GHz input. The
# constraint is the fastest case, 500 MHz (2000 ps).
#
# Where the ports' neighbours are clocked: every input comes from a flip-flop or from the clocked
# comparator, and every output goes to a flip-flop or to a code input of an analog block, all on
# CKL as it reaches clk_i (the comparator and the parent's registers take CKL from the divider
# directly, not through this block's clock tree). The port delays therefore count from the clock's
# edge at clk_i, and this block's own tree latency is part of every port path.
#   det_i     DET[3:0], each from its slice's kniq_cmp SR latch, which changes after the StrongARM
#             latch decides at CKL's rising edge. A decision on a small input takes long, so the budget is 40 % of the period
#             (800 ps); the earliest change is taken as 20 ps after the edge, below a kit
#             flip-flop's clock-to-output (41 ps for DFFASRHQNx1 at the fast corner, bench flow).
#   early_i, early_n_i  the two kniq_pfd's EARLY flip-flops (the rising PFD's, clocked by the
#             input clock, the falling PFD's by its complement; 8 edges a CKL period): their edges
#             are not phase-aligned with CKL, and two synchroniser stages each in kniq_ctrl take
#             them. The same 800 / 20 ps bounds their paths into the first stage, so that the
#             paths keep a bound.
#   fbact_i   kniq_ana's FBACT, the last of a ripple of toggle flip-flops on FB (FB / 16): not
#             phase-aligned with CKL either, and taken by two synchroniser stages likewise; the
#             same 800 / 20 ps.
#   rst_ni    asserted asynchronously, released by the parent's reset synchroniser on CKL: the
#             same budget, for the recovery and removal checks.
#   reg_*     the parent's register-port flip-flops on CKL: the same budget. reg_addr_i,
#             reg_wdata_i and reg_we_i reach flip-flops only (the write decode into the registers,
#             and the read mux into kniq_regs' read-data register): no path runs from them to an
#             output.
# Outputs: the band, pump, duty (DU0..DU3), shift (SH0..SH3), SEL, PRESET and EN codes drive kit
# cells at the analog blocks' code inputs, and the status and read data go to the parent's
# flip-flops on CKL. Each output must settle within 30 % of the period (600 ps) of the edge, so
# that a new code is in place early in the cycle and the parent's flip-flop has setup and wire
# time; minimum output delay 0 (the parent's hold). Every output is a flip-flop's (the output
# stage, kniq_regs' registered read data: a read has one cycle of latency) or a function of a few
# (the status bits), so no input-to-output path takes part of that budget.
# Drive and load: a kit BUFx2 drives every input (clk_i too); every output carries 4 fF (a kit
# cell's input and some microns of wire).
# Derate: 5 % early and late on cell and net delays, the specification's on-chip variation.

current_design kniq_ctrl

set clk_name      ckl
set clk_port_name clk_i
set clk_period    2000
set in_max_pct    0.40
set in_min_ps     20
set out_max_pct   0.30
set out_min_ps    0
set out_load_ff   4
set derate_pct    5

create_clock -name $clk_name -period $clk_period [get_ports $clk_port_name]
# The divider's own jitter and the supply's: 20 ps for setup, 5 ps for hold.
set_clock_uncertainty -setup 20 [get_clocks $clk_name]
set_clock_uncertainty -hold 5 [get_clocks $clk_name]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load $out_load_ff [all_outputs]

set non_clock_inputs [all_inputs -no_clocks]
set_input_delay -max [expr {$clk_period * $in_max_pct}] -clock $clk_name $non_clock_inputs
set_input_delay -min $in_min_ps -clock $clk_name $non_clock_inputs
set_output_delay -max [expr {$clk_period * $out_max_pct}] -clock $clk_name [all_outputs]
set_output_delay -min $out_min_ps -clock $clk_name [all_outputs]

set derate_early [expr {1.0 - $derate_pct / 100.0}]
set derate_late  [expr {1.0 + $derate_pct / 100.0}]
set_timing_derate -early $derate_early -cell_delay
set_timing_derate -late  $derate_late  -cell_delay
set_timing_derate -early $derate_early -net_delay
set_timing_derate -late  $derate_late  -net_delay
