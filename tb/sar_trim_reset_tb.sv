// =============================================================================
// sar_trim_reset_tb.sv: X and Z on sar_trim's outputs from reset on
// =============================================================================
// The flip-flops start unknown and the clock runs before reset, as at power-up.
// From the fall of rst_n on, every output bit is sampled every 1 ns, between
// edges: during reset, after its release, every cycle of the search to done
// and 20 cycles after; then through a second reset and a reset in the middle
// of the following search.
// The decision comes from the column model, which may leave it unknown until
// its first decision after power-up.
//
// Prints one UNKNOWN line for the first unknown sample of each output bit,
// then reset_samples = N, unknown_outputs = N (output bits ever unknown) and
// "end of reset test"; a run without that last line stopped early.

`timescale 1ns / 1ps

module sar_trim_reset_tb;

  localparam int CYCLES_AFTER = 20;       // cycles sampled after done
  localparam int CYCLES_LIMIT = 40;       // the specification's limit

  // ---- Bench and DUT --------------------------------------------------------------
  logic       clk = 1'b0;                 // also wle
  logic       rst_n;                      // unknown until the bench drives it
  logic       dout;
  logic       cal, fire, hp, hn, done;
  logic [3:0] tp, tn;

  always #5 clk = ~clk;

  sar_trim dut (
    .clk   (clk),
    .rst_n (rst_n),
    .dec   (dout),
    .cal   (cal),
    .fire  (fire),
    .tp    (tp),
    .tn    (tn),
    .hp    (hp),
    .hn    (hn),
    .done  (done)
  );

  column_model model (
    .wle  (clk),
    .cal  (cal),
    .tp   (tp),
    .tn   (tn),
    .hp   (hp),
    .hn   (hn),
    .dout (dout)
  );

  // ---- Output bits, in sar_trim's port order ----------------------------------------
  localparam int N_BITS = 13;
  logic [N_BITS-1:0] outs;
  assign outs = {cal, fire, tp, tn, hp, hn, done};

  function automatic string bit_name(input int i);
    case (i)
      12: return "cal";
      11: return "fire";
      10, 9, 8, 7: return $sformatf("tp[%0d]", i - 7);
      6, 5, 4, 3:  return $sformatf("tn[%0d]", i - 3);
      2: return "hp";
      1: return "hn";
      default: return "done";
    endcase
  endfunction

  // ---- Sampler --------------------------------------------------------------------
  bit    sampling = 1'b0;
  string phase    = "before reset";
  int    samples  = 0;
  bit    seen [N_BITS];

  // at every half nanosecond, clear of the edges at whole ones
  initial begin
    #0.5;
    forever begin
      if (sampling) begin
        samples++;
        for (int i = 0; i < N_BITS; i++)
          if (outs[i] !== 1'b0 && outs[i] !== 1'b1 && !seen[i]) begin
            seen[i] = 1'b1;
            $display("UNKNOWN %s = %b at %0.1f ns (%s)", bit_name(i), outs[i], $realtime, phase);
          end
      end
      #1;
    end
  end

  // ---- Sequence ---------------------------------------------------------------------
  task automatic search_to_done(input string name);
    int cycles = 0;
    phase = $sformatf("%s, to done", name);
    while (done !== 1'b1 && cycles < CYCLES_LIMIT) begin
      @(negedge clk);
      cycles++;
    end
    phase = $sformatf("%s, after done", name);
    repeat (CYCLES_AFTER) @(negedge clk);
  endtask

  int unknown;

  initial begin
    #1;                                   // after the model's own defaults
    model.v_in_mv  = 0.0;
    model.v_os0_mv = -7.9;
    repeat (3) @(negedge clk);            // power-up: clock running, state unknown

    // reset asserted between edges, held three cycles
    #2;
    rst_n    = 1'b0;
    sampling = 1'b1;
    phase    = "during reset";
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    search_to_done("first search");

    // reset in the middle of a second search, another offset
    rst_n = 1'b0;
    phase = "during the second reset";
    repeat (2) @(negedge clk);
    model.v_os0_mv = 22.6;
    rst_n = 1'b1;
    phase = "second search";
    repeat (5) @(posedge clk);
    #3;
    rst_n = 1'b0;
    phase = "reset in the middle of the search";
    @(negedge clk);
    rst_n = 1'b1;
    search_to_done("third search");

    sampling = 1'b0;
    unknown  = 0;
    for (int i = 0; i < N_BITS; i++) unknown += seen[i];
    $display("reset_samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $display("end of reset test");
    $finish;
  end

  initial begin
    #(100_000);
    $display("reset test: watchdog at %0.1f ns, stopped", $realtime);
    $fatal(1, "watchdog");
  end

endmodule
