// =============================================================================
// model_top.sv: start-up search on the column model
// =============================================================================
// sar_trim around column_model at 100 MHz, wle in phase with the clock as in
// the column. For each untrimmed offset below: reset, release, count the clock
// edges after release up to the one that raises done (as the column bench
// counts them), then the residual at the chosen code on the read table.
// Prints one "search" line an offset and one "access" line; the model bench
// parses them.

`timescale 1ns / 1ps

module model_top;

  localparam real PERIOD_NS  = 10.0;  // 100 MHz
  localparam int  MAX_CYCLES = 100;   // a search this long has hung

  // Untrimmed offsets, mV: both signs, inside and near the ends of the span
  localparam int  N_OFFSETS = 8;
  real offsets_mv [N_OFFSETS] = '{-37.0, -18.4, -6.3, -0.7, 2.2, 9.6, 24.1, 41.5};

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

  initial begin : run
    int  k, cycles, code;
    real residual;
    u_col.v_in_mv = 0.0;    // equalized inputs in calibration
    for (k = 0; k < N_OFFSETS; k = k + 1) begin
      rst_n = 1'b0;
      u_col.v_sys_mv = offsets_mv[k];
      repeat (2) @(negedge clk);
      rst_n = 1'b1;
      cycles = 0;
      while (!done && cycles < MAX_CYCLES) begin
        @(posedge clk);
        #0.1;
        cycles = cycles + 1;
      end
      if (!done) begin
        $display("model_top: error: no done after %0d cycles, offset %0.2f mV",
                 MAX_CYCLES, offsets_mv[k]);
        $fatal(1);
      end
      code = $signed({1'b0, tn}) - $signed({1'b0, tp});
      residual = u_col.v_sys_mv + u_col.vos_read_mv[code];
      $display("search offset_mv %0.3f cycles %0d code %0d residual_mv %0.3f",
               offsets_mv[k], cycles, code, residual);
    end
    $display("access dv_se_mv %0.3f access_ns %0.4f", u_col.dv_se_mv(), u_col.access_ns());
    $finish;
  end

endmodule
