// kniq_ctrl's RTL sources in compile order, one file a line, relative to this folder: the one
// source list that scripts/rtl.tcl (the Icarus images), benches/logic.py (bench logic's cocotb
// build) and scripts/flow.tcl (the OpenROAD flow) read. kniq_pkg.sv first (every module imports
// it); kniq_pkg.sv includes kniq_icp_table.svh from this folder. Lines starting with // and blank
// lines are not files.
kniq_pkg.sv
kniq_trim.sv
kniq_bandsearch.sv
kniq_lockdet.sv
kniq_seq.sv
kniq_regs.sv
kniq_ctrl.sv
