// =============================================================================
// model_top.sv: start-up search on the column model
// =============================================================================
// sar_trim around column_model at 100 MHz, wle in phase with the clock as in
// the column. Two sets of untrimmed offsets: eight fixed ones applied alike
// in both conditions (V_0: both signs, inside and near the ends of the span),
// then N_DRAWS fixed-seed draws of the matched groups' terms (m_g = sigma_g x
// a unit normal), which reach calibration through each group's common-mode
// weight. For each: reset, release, count the clock edges after release up
// to the one that raises done (as the column bench counts them), then the
// residual at the chosen code on the read table and the common-mode term at
// code 0 (calibration less read, as the offset bench's cm_mv). Prints one
// "search" line a case and one "access" line; the model bench parses them.

`timescale 1ns / 1ps

module model_top;

  localparam real PERIOD_NS  = 10.0;  // 100 MHz
  localparam int  MAX_CYCLES = 100;   // a search this long has hung

  // Untrimmed offsets, mV: both signs, inside and near the ends of the span
  localparam int  N_OFFSETS = 8;
  real offsets_mv [N_OFFSETS] = '{-37.0, -18.4, -6.3, -0.7, 2.2, 9.6, 24.1, 41.5};
  localparam int  N_DRAWS   = 50;     // mismatch draws of the matched groups
  localparam int  SEED      = 20261;  // first seed of the draws, fixed

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal, fire, hp, hn, done, dout;
  logic [3:0] tp, tn;

  always #(PERIOD_NS / 2) clk = ~clk;

  sar_trim u_sar (
    .clk (clk), .rst_n (rst_n), .dec (dout), .cal (cal), .fire (fire),
    .tp (tp), .tn (tn), .hp (hp), .hn (hn), .done (done)
  );

  column_model u_col (
    .wle (clk), .cal (cal), .tp (tp), .tn (tn), .hp (hp), .hn (hn), .dout (dout)
  );

  // One search from reset; prints its line. The untrimmed offset and the
  // group terms are set before it is called.
  task automatic search(input string what);
    int  cycles, code;
    real residual, cm;
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    cycles = 0;
    while (!done && cycles < MAX_CYCLES) begin
      @(posedge clk);
      #0.1;
      cycles = cycles + 1;
    end
    if (!done) begin
      $display("model_top: error: no done after %0d cycles, %s", MAX_CYCLES, what);
      $fatal(1);
    end
    code = u_col.code_of(tp, tn);
    residual = u_col.vos_read_at_mv(code);
    cm = u_col.vos_cal_at_mv(0) - u_col.vos_read_at_mv(0);
    $display("search %s offset_mv %0.3f cycles %0d code %0d residual_mv %0.3f cm_mv %0.3f",
             what, u_col.vos_read_at_mv(0), cycles, code, residual, cm);
  endtask

  initial begin : run
    int  k, g, seed;
    u_col.v_in_mv = 0.0;    // equalized inputs in calibration
    for (k = 0; k < N_OFFSETS; k = k + 1) begin
      u_col.v_os0_mv = offsets_mv[k];
      search($sformatf("fixed%0d", k));
    end
    u_col.v_os0_mv = 0.0;
    seed = SEED;
    for (k = 0; k < N_DRAWS; k = k + 1) begin
      for (g = 1; g <= u_col.N_GROUPS; g = g + 1)
        u_col.m_mv[g] = u_col.sigma_mv[g] * $dist_normal(seed, 0, 1000000) / 1.0e6;
      search($sformatf("draw%0d", k));
    end
    $display("access dv_se_mv %0.3f access_ns %0.4f", u_col.dv_se_mv(), u_col.access_ns());
    $finish;
  end

endmodule
