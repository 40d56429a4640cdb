// =============================================================================
// column_model_standin.sv: known-answer stand-in of the column model
// =============================================================================
// Test stand-in, not IP. Same ports, variables, tables and task as
// model/column_model.sv, with the linear default only:
//
//   V_os(code) = v_os0 + 3 mV x code + (hp ? -1.5 : 0) + (hn ? +1.5 : 0)
//   code       = tn - tp
//   dout       = v_in > V_os, 1.5 ns after each rise of wle, held between
//
// dout starts unknown: nothing is decided before the first rise of wle.

`timescale 1ns / 1ps

module column_model (
  input  logic       wle,
  input  logic       cal,
  input  logic [3:0] tp, tn,
  input  logic       hp, hn,
  output logic       dout
);

  // ---- Bench-settable inputs (mV) ---------------------------------------------
  real v_os0_mv = 0.0;          // untrimmed offset at code 0
  real v_in_mv  = 0.0;          // v(dl) - v(dlb) at the decision

  // ---- Tables: shift from code 0 (mV) ------------------------------------------
  real vos_cal_mv  [-15:15];
  real vos_read_mv [-15:15];
  real half_p_mv = -1.5;        // hp: down by half a step
  real half_n_mv =  1.5;        // hn: up by half a step

  localparam real STEP_MV = 3.0;
  localparam real T_LATCH = 1.5;  // ns, wle rise to dout

  initial begin
    for (int c = -15; c <= 15; c++) begin
      vos_cal_mv[c]  = STEP_MV * c;
      vos_read_mv[c] = STEP_MV * c;
    end
    dout = 1'bx;
  end

  // Interface only: the stand-in keeps its linear table.
  task load_params(input string file);
    $display("column_model stand-in: %s not read", file);
  endtask

  function real access_ns();
    return 0.0;
  endfunction

  // ---- Decision ------------------------------------------------------------------
  int  code;
  real vos;
  logic d;

  always @(posedge wle) begin
    code = int'(tn) - int'(tp);
    if (cal)
      vos = v_os0_mv + vos_cal_mv[code] + (hp ? half_p_mv : 0.0) + (hn ? half_n_mv : 0.0);
    else
      vos = v_os0_mv + vos_read_mv[code];
    d = (v_in_mv > vos);
    dout <= #(T_LATCH) d;
  end

endmodule
