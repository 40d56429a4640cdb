// =============================================================================
// sar_trim_tb.sv: self-checking bench of sar_trim around the column model
// =============================================================================
// sar_trim searches on the model's calibration table with wle = clk, as in the
// column. For each offset v_os0 the bench computes the expected code itself
// (the code whose calibration offset is nearest zero, clamped to +/-15) and
// checks the search against it, the residual on the read table, the fire
// pattern, the half units, done's cycle, and the code held after done.
// Runs with the model's default linear table (no +params).
//
// Cases, fixed seed:
//   every code       v_os0 = -(c x step) + a draw within +/-0.4 step
//   boundaries       v_os0 = +/-(k x step + step/2) +/- 0.1 mV, k = 0..14
//   beyond the span  the code must saturate at +/-15, not wrap
//   random           uniform in +/-50 mV
//   reset            reset asserted in each cycle of a search, then a new
//                    offset: the search restarts and ends right
//
// Prints one FAIL line a failed check, then checks = N, failures = N and
// "end of logic bench"; a run without that last line stopped early.

`timescale 1ns / 1ps

module sar_trim_tb;

  // ---- Limits ------------------------------------------------------------------
  localparam int    CYCLES_DESIGN = 11;   // reset release to done, as designed
  localparam int    CYCLES_LIMIT  = 40;   // the specification's limit
  localparam int    HOLD_CYCLES   = 20;   // cycles checked after done
  localparam real   EPS_MV        = 0.1;  // distance from a rounding boundary
  localparam int    N_RANDOM      = 200;
  localparam int    SEED          = 20261225;

  // ---- Bench and DUT --------------------------------------------------------------
  logic       clk = 1'b0;                 // also wle: 100 MHz, in phase
  logic       rst_n;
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

  // ---- Check bookkeeping ---------------------------------------------------------
  int    checks   = 0;
  int    failures = 0;
  int    n_case   = 0;
  string case_what;
  real   case_v_os0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL case %0d (%s, v_os0 %0.3f mV) at %0.1f ns: %s",
               n_case, case_what, case_v_os0, $realtime, what);
    end
  endtask

  // ---- Expected answers, from the model's tables ----------------------------------
  function automatic int code_of(input logic [3:0] p, input logic [3:0] n);
    return int'(n) - int'(p);
  endfunction

  // Bit by bit: Icarus 13's $isunknown misreads a concatenation
  function automatic bit known8(input logic [7:0] x);
    for (int i = 0; i < 8; i++)
      if (x[i] !== 1'b0 && x[i] !== 1'b1) return 1'b0;
    return 1'b1;
  endfunction

  function automatic real abs_mv(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // Code whose calibration offset is nearest zero: rounding, clamped by the span
  function automatic int expected_code(input real v_os0);
    int  best = 0;
    real best_abs = abs_mv(v_os0 + model.vos_cal_mv[0]);
    for (int c = -15; c <= 15; c++)
      if (abs_mv(v_os0 + model.vos_cal_mv[c]) < best_abs) begin
        best     = c;
        best_abs = abs_mv(v_os0 + model.vos_cal_mv[c]);
      end
    return best;
  endfunction

  // Sign found at code 0: v_in (0) > V_os(0) means the code goes up
  function automatic bit expected_pos(input real v_os0);
    return (0.0 > v_os0 + model.vos_cal_mv[0]);
  endfunction

  // Half the read table's step on the residual's side
  function automatic real half_step_mv(input int c, input real residual);
    if ((residual > 0.0 && c > -15) || c == 15)
      return (model.vos_read_mv[c] - model.vos_read_mv[c - 1]) / 2.0;
    else
      return (model.vos_read_mv[c + 1] - model.vos_read_mv[c]) / 2.0;
  endfunction

  // Inside the span: rounding can bring the residual within half a step
  function automatic bit in_span(input real v_os0);
    return (v_os0 + model.vos_read_mv[-15] <= half_step_mv(-15, 1.0)) &&
           (v_os0 + model.vos_read_mv[15] >= -half_step_mv(15, -1.0));
  endfunction

  // ---- Reset values -----------------------------------------------------------------
  task automatic check_reset_values(input string where);
    check(cal  === 1'b1, $sformatf("%s: cal %b, expected 1", where, cal));
    check(fire === 1'b0, $sformatf("%s: fire %b, expected 0", where, fire));
    check(tp === 4'd0 && tn === 4'd0,
          $sformatf("%s: tp %b tn %b, expected 0 0", where, tp, tn));
    check(hp === 1'b0 && hn === 1'b0,
          $sformatf("%s: hp %b hn %b, expected 0 0", where, hp, hn));
    check(done === 1'b0, $sformatf("%s: done %b, expected 0", where, done));
  endtask

  // ---- One search -----------------------------------------------------------------------
  // reset_at > 0: reset asserted reset_ns after the rise of that cycle; the
  // search then restarts on v_os0_after.
  task automatic run_case(input string what, input real v_os0,
                          input int reset_at = 0, input real reset_ns = 3.0,
                          input real v_os0_after = 0.0, input bit beyond = 1'b0);
    int   cycles;
    int   code, exp_code;
    bit   pos;
    real  residual, half;
    logic [3:0] tp_held, tn_held;

    n_case++;
    case_what  = what;
    case_v_os0 = v_os0;

    // reset, two cycles, released between edges
    @(negedge clk);
    rst_n = 1'b0;
    model.v_os0_mv = v_os0;
    model.v_in_mv  = 0.0;
    #1;
    check_reset_values("in reset");
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    cycles = 0;
    forever begin
      @(posedge clk);
      cycles++;
      if (cycles == reset_at) begin
        // ---- reset in the middle of the search --------------------------------------
        #(reset_ns);
        rst_n = 1'b0;
        #0.1;
        check_reset_values($sformatf("reset in cycle %0d", reset_at));
        case_v_os0     = v_os0_after;
        v_os0          = v_os0_after;
        model.v_os0_mv = v_os0_after;
        reset_at       = 0;
        repeat (2) @(negedge clk);
        rst_n  = 1'b1;
        cycles = 0;
        continue;
      end
      @(negedge clk);
      if (done === 1'b1) break;
      pos = expected_pos(v_os0);
      check(done === 1'b0, $sformatf("cycle %0d: done %b", cycles, done));
      check(cal === 1'b1, $sformatf("cycle %0d: cal %b before done", cycles, cal));
      check(fire === ((cycles % 2 == 1) && cycles < CYCLES_DESIGN - 1),
            $sformatf("cycle %0d: fire %b out of its pattern", cycles, fire));
      check(!(tp != 4'd0 && tn != 4'd0),
            $sformatf("cycle %0d: tp %b and tn %b both set", cycles, tp, tn));
      if (cycles >= 2)
        check(hp === pos && hn === !pos,
              $sformatf("cycle %0d: hp %b hn %b, expected %b %b (half unit opposite the sign)",
                        cycles, hp, hn, pos, !pos));
      else
        check(hp === 1'b0 && hn === 1'b0,
              $sformatf("cycle %0d: hp %b hn %b before the sign", cycles, hp, hn));
      if (cycles >= CYCLES_LIMIT) break;
    end

    // ---- done: timing, the falling outputs, the code ---------------------------------
    check(done === 1'b1, $sformatf("done not risen in %0d cycles", CYCLES_LIMIT));
    check(cycles <= CYCLES_LIMIT,
          $sformatf("done after %0d cycles, limit %0d", cycles, CYCLES_LIMIT));
    check(cycles == CYCLES_DESIGN,
          $sformatf("done after %0d cycles, designed %0d", cycles, CYCLES_DESIGN));
    check(cal === 1'b0 && hp === 1'b0 && hn === 1'b0,
          $sformatf("with done: cal %b hp %b hn %b, expected all 0", cal, hp, hn));
    check(fire === 1'b0, $sformatf("with done: fire %b", fire));

    code     = code_of(tp, tn);
    exp_code = expected_code(v_os0);
    check(known8({tp, tn}) && !(tp != 4'd0 && tn != 4'd0),
          $sformatf("code tp %b tn %b not a code", tp, tn));
    check(code == exp_code, $sformatf("code %0d, expected %0d", code, exp_code));
    if (in_span(v_os0)) begin
      residual = v_os0 + model.vos_read_mv[code];
      half     = half_step_mv(code, residual);
      check(abs_mv(residual) <= half,
            $sformatf("residual %0.3f mV at code %0d, more than half a step (%0.3f mV)",
                      residual, code, half));
    end else begin
      check(code == ((v_os0 > 0.0) ? -15 : 15),
            $sformatf("beyond the span: code %0d, expected %0d", code,
                      (v_os0 > 0.0) ? -15 : 15));
    end
    if (beyond)
      check(!in_span(v_os0), "case meant beyond the span lies inside it");

    // ---- code held after done, the decision moved under it --------------------------
    tp_held = tp;
    tn_held = tn;
    for (int k = 1; k <= HOLD_CYCLES; k++) begin
      if (k == HOLD_CYCLES / 2)
        model.v_os0_mv = -v_os0 + ((v_os0 > 0.0) ? -7.0 : 7.0);
      @(negedge clk);
      check(done === 1'b1 && cal === 1'b0 && fire === 1'b0 && hp === 1'b0 && hn === 1'b0,
            $sformatf("%0d cycles after done: done %b cal %b fire %b hp %b hn %b",
                      k, done, cal, fire, hp, hn));
      check(tp === tp_held && tn === tn_held,
            $sformatf("%0d cycles after done: tp %b tn %b, held %b %b",
                      k, tp, tn, tp_held, tn_held));
    end
  endtask

  // ---- Cases ------------------------------------------------------------------------------
  real step, v, v2;
  int  seed = SEED;

  function automatic real draw_mv(input real span);
    // uniform in +/-span, 1 uV resolution, from the bench's fixed seed
    int r;
    r = $random(seed);
    return span * ((r % 1000000) / 1000000.0);
  endfunction

  initial begin : cases
    rst_n = 1'b1;
    model.v_in_mv = 0.0;
    #1;
    step = (model.vos_cal_mv[15] - model.vos_cal_mv[-15]) / 30.0;
    $display("logic bench: step %0.3f mV, half units %0.3f %0.3f mV",
             step, model.half_p_mv, model.half_n_mv);

    // every code, both signs
    for (int c = -15; c <= 15; c++)
      run_case($sformatf("code %0d", c), -(c * step) + draw_mv(0.4 * step));

    // the rounding boundaries, both signs
    for (int k = 0; k <= 14; k++) begin
      v = k * step + step / 2.0;
      run_case($sformatf("boundary %0d+", k), v + EPS_MV);
      run_case($sformatf("boundary %0d-", k), v - EPS_MV);
      run_case($sformatf("boundary -%0d+", k), -v + EPS_MV);
      run_case($sformatf("boundary -%0d-", k), -v - EPS_MV);
    end

    // exactly zero: the sign trial sees no offset
    run_case("zero", 0.0);

    // beyond the span: saturate, not wrap
    v = 15 * step + step / 2.0;
    run_case("beyond +", v + EPS_MV, 0, 3.0, 0.0, 1'b1);
    run_case("beyond -", -v - EPS_MV, 0, 3.0, 0.0, 1'b1);
    run_case("beyond +16 steps", 16 * step, 0, 3.0, 0.0, 1'b1);
    run_case("beyond -16 steps", -16 * step, 0, 3.0, 0.0, 1'b1);
    run_case("beyond +31 steps", 31 * step, 0, 3.0, 0.0, 1'b1);
    run_case("beyond -31 steps", -31 * step, 0, 3.0, 0.0, 1'b1);
    run_case("beyond +200 mV", 200.0, 0, 3.0, 0.0, 1'b1);
    run_case("beyond -200 mV", -200.0, 0, 3.0, 0.0, 1'b1);

    // random offsets
    for (int k = 0; k < N_RANDOM; k++)
      run_case($sformatf("random %0d", k), draw_mv(50.0));

    // reset in each cycle of the search, at several points of the cycle
    for (int r = 1; r <= CYCLES_DESIGN; r++) begin
      v  = draw_mv(45.0);
      v2 = draw_mv(45.0);
      run_case($sformatf("reset in cycle %0d", r), v, r, 1.0 + 2.0 * (r % 4), v2);
    end

    $display("cases = %0d", n_case);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("end of logic bench");
    $finish;
  end

  // ---- Watchdog: a hung bench prints no figures ------------------------------------
  initial begin
    #(2_000_000);
    $display("logic bench: watchdog at %0.1f ns, stopped", $realtime);
    $fatal(1, "watchdog");
  end

endmodule
