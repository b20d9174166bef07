// kniq_integ_cosim: kniq_integ with one input vector and one output vector, for ngspice's d_cosim
// code model running Icarus Verilog (simulation="ivlng"). Simulation only; not synthesised. The
// integrators alone (no sequencer), for the open-loop deck benches/cosim_integ.sp and the loop
// deck until it takes kniq_ctrl_cosim. The DAC codes are 6 bits here (the vector below).
//
// Build: iverilog -g2012 -I rtl -s kniq_integ_cosim -o build/rtl/kniq_integ_cosim.vvp
//        rtl/kniq_integ_cosim.sv rtl/kniq_pkg.sv rtl/kniq_integ.sv   (scripts/rtl.tcl does it)
//
// Bit order. The d_cosim interface maps the A-device's vectors onto the top module's ports in
// declaration order, most significant bit first: the first net of the A-device's input vector is
// in_i[4], the last is in_i[0]; the first net of its output vector is out_o[26].
//   in_i  = {hold, det, en, rst_n, clk}            A-device inputs:  [hold det en rst_n clk]
//   out_o = {settled, sel[1:0], dac_d, dac_c, dac_b, dac_a}, each dac {S, D4..D0}
//           A-device outputs, in this order:
//           [settled sel1 sel0 d_s d_d4 d_d3 d_d2 d_d1 d_d0 c_s c_d4 .. c_d0
//            b_s b_d4 .. b_d0 a_s a_d4 .. a_d0]
//
// Known outputs from the start: the d_cosim interface sets every input to 0 when the simulation
// starts, so rst_n is low; while rst_n is low, out_o is forced to 0 here as well, whatever the
// state of the registers, and kniq_integ resets asynchronously. ngspice's own output states
// start at 0 too. Release rst_n after a few clock cycles.
//
// The timescale sets the tick of the Icarus simulation that d_cosim steps (1 ps).
`timescale 1ps / 1ps

module kniq_integ_cosim #(
  parameter int unsigned WaitCycles      = kniq_pkg::CorrWaitCycles,
  parameter int unsigned MeasCycles      = kniq_pkg::CorrMeasCycles,
  parameter int unsigned StepInit        = kniq_pkg::CorrStepInit,
  parameter int unsigned DutyDeadBand    = kniq_pkg::CorrDutyDeadBand,
  parameter int unsigned SettleDecisions = kniq_pkg::CorrSettleDecisions,
  parameter int unsigned SatDecisions    = kniq_pkg::CorrSatDecisions,
  parameter bit          DutyInvert      = kniq_pkg::CorrDutyInvert
) (
  input  wire [4:0]  in_i,
  output wire [26:0] out_o
);

  wire       clk   = in_i[0];
  wire       rst_n = in_i[1];
  wire       en    = in_i[2];
  wire       det   = in_i[3];
  wire       hold  = in_i[4];

  wire [1:0] sel;
  wire [5:0] dac_a;
  wire [5:0] dac_b;
  wire [5:0] dac_c;
  wire [5:0] dac_d;
  wire       settled;

  kniq_integ #(
    .DacBits        (6),
    .CodeMax        (31),
    .WaitCycles     (WaitCycles),
    .MeasCycles     (MeasCycles),
    .StepInit       (StepInit),
    .DutyDeadBand   (DutyDeadBand),
    .SettleDecisions(SettleDecisions),
    .SatDecisions   (SatDecisions),
    .DutyInvert     (DutyInvert)
  ) u_integ (
    .clk_i    (clk),
    .rst_ni   (rst_n),
    .clr_i    (1'b0),
    .en_i     (en),
    .hold_i   (hold),
    .det_i    (det),
    .sel_o    (sel),
    .dac_a_o  (dac_a),
    .dac_b_o  (dac_b),
    .dac_c_o  (dac_c),
    .dac_d_o  (dac_d),
    .settled_o(settled),
    .sat_o    (),
    .quad_bad_o()
  );

  assign out_o = rst_n ? {settled, sel, dac_d, dac_c, dac_b, dac_a} : 27'd0;

endmodule
