// =============================================================================
// column_model.sv: real-number model of the column's read path
// =============================================================================
// Offset, in a read and in calibration (inputs equalized, floating at vdd):
//   V_os,read(code) = V_sys,read + V_0 + sum_g m_g       + T_read(code)
//   V_os,cal(code)  = V_sys,cal  + V_0 + sum_g k_g m_g   + T_cal(code)
//                     + h_p hp + h_n hn
//   dout = (v_dl - v_dlb > V_os) at each rise of wle, the table by cal
// Access:  t_acc = (t_wle_se - t_wle_wl) + t_sa(dV_se) + t_latch
//          dV_se = I_cell (t_wle_se - t_wle_wl) / C_bl
// V_sys is the drawn core's offset with nominal devices at code 0 (the dac
// bench's code-0 entries); m_g is matched group g's mismatch term at the input
// in a read, which a bench draws as sigma_g x a unit normal; k_g is the
// group's common-mode weight, the slope of its calibration term on its read
// term (budget bench); V_0 is an untrimmed offset that a bench applies alike
// in both conditions. T(code) are the shifts from code 0 at the corner (dac
// bench); the two conditions differ by the calibration-to-read term (DR14):
// sum_g (k_g - 1) m_g + V_sys,cal - V_sys,read. The timing terms come from
// the block benches at the same corner (DR13). Parameters are read from
// +params=FILE, one "name value" a line; with no file the linear defaults
// below stand, with no systematic offset and no group terms.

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
  localparam int N_GROUPS = 9;   // budget bench's groups, in its order:
  // 1 input pair, 2 NMOS latch, 3 PMOS latch, 4 x reset, 5 sa precharge,
  // 6 trim units, 7 trim feeds and cascodes, 8 output buffers, 9 tail
  real vos_cal_mv  [-15:15];     // dac bench, "dac cal entry" lines, less code 0
  real vos_read_mv [-15:15];     // dac bench, "dac read entry" lines, less code 0
  real vsys_cal_mv  = 0.0;       // dac bench, calibration entry of code 0
  real vsys_read_mv = 0.0;       // dac bench, read entry of code 0
  real half_p_mv   = -1.5;       // dac bench, calibration entry 31 (hp alone) less code 0
  real half_n_mv   =  1.5;       // dac bench, calibration entry 32 (hn alone) less code 0
  real sigma_mv  [1:N_GROUPS];   // budget bench, GROUP_mv: group's sigma in a read
  real cm_weight [1:N_GROUPS];   // budget bench, GROUP_cm_weight
  real t_wle_se_ns =  0.45;      // logic_cells bench, wle_se_ps
  real t_wle_wl_ns =  0.23;      // logic_cells wle_wl_en_ps + cell bench wl_rise_ps
  real t_sa_50_ns  =  0.45;      // model_tsa bench, 50 mV beyond the offset
  real t_sa_100_ns =  0.42;      // model_tsa bench, 100 mV beyond the offset
  real t_sa_200_ns =  0.40;      // model_tsa bench, 200 mV beyond the offset
  real t_latch_ns  =  0.15;      // logic_cells bench, slower of latch set and reset
  real c_bl_ff     = 24.0;       // cell bench, cbl_ff
  real i_cell_ua   = 40.0;       // cell bench, read_ua (weaker cell)

  // ---- Inputs a bench sets ----------------------------------------------------
  real v_os0_mv = 0.0;           // V_0: untrimmed offset alike in both conditions
  real m_mv [1:N_GROUPS];        // m_g: group terms in a read, 0 unless drawn
  real v_in_mv  = 0.0;           // v(dl) - v(dlb) at the decision; 0 in calibration

  localparam real T_SETTLE_NS = 1.5;  // latch settling after wle rises

  // A table loaded before the defaults below run keeps its values.
  bit cal_loaded    = 1'b0;
  bit read_loaded   = 1'b0;
  bit groups_loaded = 1'b0;

  initial begin : defaults
    integer c;
    string  file;
    dout = 1'b0;
    for (c = -15; c <= 15; c = c + 1) begin
      if (!cal_loaded)  vos_cal_mv[c]  = 3.0 * c;
      if (!read_loaded) vos_read_mv[c] = 3.0 * c;
    end
    // m_mv is left as a bench set it (reals start at 0)
    for (c = 1; c <= N_GROUPS; c = c + 1)
      if (!groups_loaded) begin
        sigma_mv[c]  = 0.0;
        cm_weight[c] = 1.0;
      end
    if ($value$plusargs("params=%s", file))
      load_params(file);
  end

  // ---- Parameter file ---------------------------------------------------------
  task automatic load_params(input string file);
    integer fd, index, n_cal, n_read, n_sigma, n_weight;
    real    value;
    string  line, name;
    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "column_model: cannot open %s", file);
    n_cal    = 0;
    n_read   = 0;
    n_sigma  = 0;
    n_weight = 0;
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
      end else if ($sscanf(name, "sigma_mv[%d]", index) == 1 && index >= 1 && index <= N_GROUPS) begin
        if (value < 0.0)
          $fatal(1, "column_model: %s: negative sigma: %s", file, line);
        sigma_mv[index] = value;
        n_sigma = n_sigma + 1;
      end else if ($sscanf(name, "cm_weight[%d]", index) == 1 && index >= 1 && index <= N_GROUPS) begin
        cm_weight[index] = value;
        n_weight = n_weight + 1;
      end
      else if (name == "vsys_cal_mv")  vsys_cal_mv  = value;
      else if (name == "vsys_read_mv") vsys_read_mv = value;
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
    // a table, and the groups' sigmas and weights, are given whole or not at all
    if (n_cal != 0 && n_cal != 31 || n_read != 0 && n_read != 31)
      $fatal(1, "column_model: %s: %0d calibration and %0d read entries, 31 each expected",
             file, n_cal, n_read);
    if (n_sigma != n_weight || n_sigma != 0 && n_sigma != N_GROUPS)
      $fatal(1, "column_model: %s: %0d sigmas and %0d weights, %0d each expected",
             file, n_sigma, n_weight, N_GROUPS);
    cal_loaded    = cal_loaded    || n_cal    == 31;
    read_loaded   = read_loaded   || n_read   == 31;
    groups_loaded = groups_loaded || n_sigma  == N_GROUPS;
  endtask

  // ---- Offset at the present code --------------------------------------------
  function automatic integer code_of(input logic [3:0] p, input logic [3:0] n);
    code_of = $signed({1'b0, n}) - $signed({1'b0, p});
  endfunction

  // Group terms in each condition
  function automatic real groups_read_mv();
    integer g;
    groups_read_mv = 0.0;
    for (g = 1; g <= N_GROUPS; g = g + 1)
      groups_read_mv = groups_read_mv + m_mv[g];
  endfunction

  function automatic real groups_cal_mv();
    integer g;
    groups_cal_mv = 0.0;
    for (g = 1; g <= N_GROUPS; g = g + 1)
      groups_cal_mv = groups_cal_mv + cm_weight[g] * m_mv[g];
  endfunction

  function automatic real vos_read_at_mv(input integer code);
    vos_read_at_mv = vsys_read_mv + v_os0_mv + groups_read_mv() + vos_read_mv[code];
  endfunction

  function automatic real vos_cal_at_mv(input integer code);
    vos_cal_at_mv = vsys_cal_mv + v_os0_mv + groups_cal_mv() + vos_cal_mv[code];
  endfunction

  function automatic real vos_mv();
    integer code;
    code = code_of(tp, tn);
    if (cal)
      vos_mv = vos_cal_at_mv(code) + (hp ? half_p_mv : 0.0) + (hn ? half_n_mv : 0.0);
    else
      vos_mv = vos_read_at_mv(code);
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
