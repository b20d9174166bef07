###############################################################################
# Created by write_sdc
###############################################################################
current_design kniq_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name ckl -period 2000.0000 [get_ports {clk_i}]
set_propagated_clock [get_clocks {ckl}]
set_clock_uncertainty -setup 20.0000 ckl
set_input_delay 800.0000 -clock [get_clocks {ckl}] -max -add_delay [get_ports {det_i}]
set_load -pin_load 4.0000 [get_ports {band_o[0]}]
###############################################################################
# Design Rules
###############################################################################
set_timing_derate -early -cell_delay 0.9500
set_timing_derate -late -cell_delay 1.0800
set_timing_derate -early -net_delay 0.9400
set_timing_derate -late -net_delay 1.0800
set_timing_derate -late -cell_delay 1.2000 [get_cells {u_regs.tbl_q[0]$_DFFE_PN0P_}]
