// =============================================================================
// column_model.sv: real-number model of the column's read path
// =============================================================================
// Offset:  V_os(code) = V_sys + vos_cal_mv[code] + half terms   (calibration)
//          V_os(code) = V_sys + vos_read_mv[code]                (read)
//          dout = (v_dl - v_dlb > V_os(code)) at each rise of wle
// Access:  t_acc = (t_wle_se - t_wle_wl) + t_sa(dV_se) + t_latch
//          dV_se = I_cell (t_wle_se - t_wle_wl) / C_bl
// V_sys is the untrimmed offset at code 0: the sum of the drawn mismatch terms,
// each with its common-mode weight, set by the bench. The tables are shifts
// from code 0 at the corner, from the dac bench; the two conditions differ by
// the calibration-to-read term (DR14). The timing terms come from the block
// benches at the same corner (DR13). Parameters are read from +params=FILE,
// one "name value" a line; with no file the linear defaults below stand.

`timescale 1ns / 1ps

module column_model (
  input  logic       wle,     // decision on each rise, calibration included
  input  logic       cal,     // 1: calibration table, inputs equalized at vdd
  input  logic [3:0] tp, tn,  // code +c: tn = c; code -c: tp = c
  input  logic       hp, hn,  // half units: hp moves V_os down, hn up
  output logic       dout     // v(dl) - v(dlb) > V_os, held to the next decision
);

  // ---- Parameters, each from the bench named beside it -----------------------
  // Defaults: linear, 3 mV a code, half units +/-1.5 mV; nominal timing.
  real vos_cal_mv  [-15:15];     // dac bench, "dac cal entry" lines, less code 0
  real vos_read_mv [-15:15];     // dac bench, "dac read entry" lines, less code 0
  real half_p_mv   = -1.5;       // dac bench, calibration entry 31 (hp alone) less code 0
  real half_n_mv   =  1.5;       // dac bench, calibration entry 32 (hn alone) less code 0
  real t_wle_se_ns =  0.45;      // logic_cells bench, wle_se_ps
  real t_wle_wl_ns =  0.23;      // logic_cells wle_wl_en_ps + cell bench wl_rise_ps
  real t_sa_50_ns  =  0.45;      // model_tsa bench, 50 mV beyond the offset
  real t_sa_100_ns =  0.42;      // model_tsa bench, 100 mV beyond the offset
  real t_sa_200_ns =  0.40;      // model_tsa bench, 200 mV beyond the offset
  real t_latch_ns  =  0.15;      // logic_cells bench, slower of latch set and reset
  real c_bl_ff     = 24.0;       // cell bench, cbl_ff
  real i_cell_ua   = 40.0;       // cell bench, read_ua (weaker cell)

  // ---- Inputs a bench sets ----------------------------------------------------
  real v_sys_mv = 0.0;           // untrimmed offset at code 0
  real v_in_mv  = 0.0;           // v(dl) - v(dlb) at the decision; 0 in calibration

  localparam real T_SETTLE_NS = 1.5;  // latch settling after wle rises

  // A table loaded before the defaults below run keeps its values.
  bit cal_loaded  = 1'b0;
  bit read_loaded = 1'b0;

  initial begin : defaults
    integer c;
    string  file;
    dout = 1'b0;
    for (c = -15; c <= 15; c = c + 1) begin
      if (!cal_loaded)  vos_cal_mv[c]  = 3.0 * c;
      if (!read_loaded) vos_read_mv[c] = 3.0 * c;
    end
    if ($value$plusargs("params=%s", file))
      load_params(file);
  end

  // ---- Parameter file ---------------------------------------------------------
  task automatic load_params(input string file);
    integer fd, index, n_cal, n_read;
    real    value;
    string  line, name;
    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "column_model: cannot open %s", file);
    n_cal  = 0;
    n_read = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0)
        break;
      name = "";
      if (line.len() == 0 || line.substr(0, 0) == "#" || $sscanf(line, "%s", name) != 1)
        continue;
      if ($sscanf(line, "%s %f", name, value) != 2)
        $fatal(1, "column_model: %s: bad line: %s", file, line);
      if ($sscanf(name, "vos_cal_mv[%d]", index) == 1 && index >= -15 && index <= 15) begin
        vos_cal_mv[index] = value;
        n_cal = n_cal + 1;
      end else if ($sscanf(name, "vos_read_mv[%d]", index) == 1 && index >= -15 && index <= 15) begin
        vos_read_mv[index] = value;
        n_read = n_read + 1;
      end
      else if (name == "half_p_mv")   half_p_mv   = value;
      else if (name == "half_n_mv")   half_n_mv   = value;
      else if (name == "t_wle_se_ns") t_wle_se_ns = value;
      else if (name == "t_wle_wl_ns") t_wle_wl_ns = value;
      else if (name == "t_sa_50_ns")  t_sa_50_ns  = value;
      else if (name == "t_sa_100_ns") t_sa_100_ns = value;
      else if (name == "t_sa_200_ns") t_sa_200_ns = value;
      else if (name == "t_latch_ns")  t_latch_ns  = value;
      else if (name == "c_bl_ff")     c_bl_ff     = value;
      else if (name == "i_cell_ua")   i_cell_ua   = value;
      else
        $fatal(1, "column_model: %s: unknown parameter %s", file, name);
    end
    $fclose(fd);
    // a table is given whole or not at all
    if (n_cal != 0 && n_cal != 31 || n_read != 0 && n_read != 31)
      $fatal(1, "column_model: %s: %0d calibration and %0d read entries, 31 each expected",
             file, n_cal, n_read);
    cal_loaded  = cal_loaded  || n_cal  == 31;
    read_loaded = read_loaded || n_read == 31;
  endtask

  // ---- Offset at the present code --------------------------------------------
  function automatic integer code_of(input logic [3:0] p, input logic [3:0] n);
    code_of = $signed({1'b0, n}) - $signed({1'b0, p});
  endfunction

  function automatic real vos_mv();
    integer code;
    code = code_of(tp, tn);
    if (cal)
      vos_mv = v_sys_mv + vos_cal_mv[code]
             + (hp ? half_p_mv : 0.0) + (hn ? half_n_mv : 0.0);
    else
      vos_mv = v_sys_mv + vos_read_mv[code];
  endfunction

  // ---- Decision: taken at the edge, shown after the latch settles -------------
  always @(posedge wle) begin : decide
    logic d;
    d = (v_in_mv > vos_mv());
    dout <= #(T_SETTLE_NS) d;
  end

  // ---- Access time, wordline 50% to dout 50% ----------------------------------
  // t_sa is linear in dV between the three points, held at the end points
  // outside them.
  function automatic real t_sa_ns(input real dv_mv);
    if (dv_mv <= 50.0)
      t_sa_ns = t_sa_50_ns;
    else if (dv_mv <= 100.0)
      t_sa_ns = t_sa_50_ns + (t_sa_100_ns - t_sa_50_ns) * (dv_mv - 50.0) / 50.0;
    else if (dv_mv <= 200.0)
      t_sa_ns = t_sa_100_ns + (t_sa_200_ns - t_sa_100_ns) * (dv_mv - 100.0) / 100.0;
    else
      t_sa_ns = t_sa_200_ns;
  endfunction

  function automatic real dv_se_mv();
    // uA x ns / fF = 1e-15 C / 1e-15 F = V; x 1000 for mV
    dv_se_mv = 1000.0 * i_cell_ua * (t_wle_se_ns - t_wle_wl_ns) / c_bl_ff;
  endfunction

  function automatic real access_ns();
    access_ns = (t_wle_se_ns - t_wle_wl_ns) + t_sa_ns(dv_se_mv()) + t_latch_ns;
  endfunction

endmodule
