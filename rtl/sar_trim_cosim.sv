// =============================================================================
// sar_trim_cosim.sv: one-vector wrapper of sar_trim for ngspice d_cosim
// =============================================================================
// d_cosim (Verilator, vlnggen) maps a deck's digital nodes onto the top module's
// ports in declaration order, most significant bit first. One input vector and
// one output vector keep that order in one place:
//
//   di[2:0]  = {clk, rst_n, dec}
//   dq[12:0] = {cal, fire, tp[3:0], tn[3:0], hp, hn, done}
//
// Deck instance:
//   a_sar [clk_d rst_n_d dec_d]
//   + [cal_d fire_d tp3_d tp2_d tp1_d tp0_d tn3_d tn2_d tn1_d tn0_d hp_d hn_d done_d]
//   + sar_cosim

`timescale 1ns / 1ps

module sar_trim_cosim (
  input  logic [2:0]  di,
  output logic [12:0] dq
);

  sar_trim u_sar (
    .clk   (di[2]),
    .rst_n (di[1]),
    .dec   (di[0]),
    .cal   (dq[12]),
    .fire  (dq[11]),
    .tp    (dq[10:7]),
    .tn    (dq[6:3]),
    .hp    (dq[2]),
    .hn    (dq[1]),
    .done  (dq[0])
  );

endmodule
