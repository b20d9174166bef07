// kniq_integ_plant: one kniq_integ closed around a behavioural stand-in of the phases, the shared
// detector and the clocked comparator, for the self-checking bench tb_kniq_integ. Not synthesised.
//
// Errors are in units of one DAC LSB's effect:
//   duty of pair A  e_a = e_a0 + kd * (code_a - code_c) / 2    (> 0: PH0 high too long)
//   duty of pair B  e_b = e_b0 + kd * (code_b - code_d) / 2    (> 0: PH90 high too long)
//   quadrature      e_q = e_q0 - kq * (code_b + code_d) / 2    (> 0: PH0 -> PH90 spacing long;
//                   current sourced into pair B makes its rising edges earlier)
// The detector's output for a select (as the integrators' header assumes it):
//   SEL 0: +e_a, SEL 1: +e_b, SEL 2: +e_q + off, SEL 3: -e_q + off
// times duty_sign (SEL 0, 1) or quad_sign (SEL 2, 3), plus uniform noise of +-noise. The detector
// follows SEL with a latency of SelLatency cycles (its settling), and the comparator's bit of one
// clock edge reaches det_i on the next edge. det_mode overrides the comparator for forced tests:
//   0 the plant, 1 alternating 1 0 1 0, 2 constant 1, 3 constant 0, 4 one only while SEL = 2.
`timescale 1ns / 1ps

module kniq_integ_plant #(
  parameter bit          DutyInvert = 1'b0,
  parameter bit          QuadInvert = 1'b0,
  parameter int unsigned SelLatency = 4,
  parameter int          Seed       = 1
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       en_i,
  input  logic       hold_i,
  output logic [1:0] sel_o,
  output logic [5:0] dac_a_o,
  output logic [5:0] dac_b_o,
  output logic [5:0] dac_c_o,
  output logic [5:0] dac_d_o,
  output logic       settled_o
);

  // Plant settings, written by the bench through hierarchical references.
  real e_a0 = 0.0;
  real e_b0 = 0.0;
  real e_q0 = 0.0;
  real kd = 1.0;
  real kq = 1.0;
  real off = 0.0;
  real noise = 0.0;
  real duty_sign = 1.0;
  real quad_sign = 1.0;
  int  det_mode = 0;

  logic det;
  logic alt;
  logic [1:0] sel_pipe [SelLatency+1];
  int seed_v = Seed;

  kniq_integ #(
    .DutyInvert(DutyInvert),
    .QuadInvert(QuadInvert)
  ) u_dut (
    .clk_i    (clk_i),
    .rst_ni   (rst_ni),
    .en_i     (en_i),
    .hold_i   (hold_i),
    .det_i    (det),
    .sel_o    (sel_o),
    .dac_a_o  (dac_a_o),
    .dac_b_o  (dac_b_o),
    .dac_c_o  (dac_c_o),
    .dac_d_o  (dac_d_o),
    .settled_o(settled_o)
  );

  function automatic int sm(input logic [5:0] c);
    int m;
    m = c[4:0];
    return c[5] ? m : -m;
  endfunction

  function automatic real err_a();
    return e_a0 + kd * (sm(dac_a_o) - sm(dac_c_o)) / 2.0;
  endfunction

  function automatic real err_b();
    return e_b0 + kd * (sm(dac_b_o) - sm(dac_d_o)) / 2.0;
  endfunction

  function automatic real err_q();
    return e_q0 - kq * (sm(dac_b_o) + sm(dac_d_o)) / 2.0;
  endfunction

  function automatic real uniform();
    int r;
    r = $random(seed_v);
    return noise * ((r % 1000) / 1000.0);
  endfunction

  always @(posedge clk_i) begin
    real v;
    logic [1:0] s;
    for (int i = SelLatency; i > 0; i--) begin
      sel_pipe[i] <= sel_pipe[i-1];
    end
    sel_pipe[0] <= sel_o;
    s = sel_pipe[SelLatency];
    case (s)
      2'd0: v = duty_sign * err_a();
      2'd1: v = duty_sign * err_b();
      2'd2: v = quad_sign * err_q() + off;
      default: v = -quad_sign * err_q() + off;
    endcase
    v = v + uniform();
    alt <= ~alt;
    case (det_mode)
      1: det <= alt;
      2: det <= 1'b1;
      3: det <= 1'b0;
      4: det <= (sel_o == 2'd2);
      default: det <= (v > 0.0);
    endcase
  end

  initial begin
    det = 1'b0;
    alt = 1'b0;
    for (int i = 0; i <= SelLatency; i++) begin
      sel_pipe[i] = 2'd0;
    end
  end

endmodule
