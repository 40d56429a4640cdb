# ==============================================================================
# sar_trim.sdc: 100 MHz, the column's timing at the ports
# ==============================================================================
# Port budgets count from the mean clock arrival at the registers: the clock
# is in phase with wle there. Before the tree they count from the clock.

current_design sar_trim

# ---- Clock -------------------------------------------------------------------
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.10 [get_clocks clk]

# ---- Port electrical ---------------------------------------------------------
# outlatch's output inverter: 0.84/1.68 um, about an inv_2
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {dec rst_n}]
# tp3/tn3: eight steering gates, the complement inverter and wire, ~10 fF
set_load 0.010 [all_outputs]

# ---- Port budgets ------------------------------------------------------------
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# dec: outlatch's dout, from wle's 50% at its source (before the read
# bench's 500 ohm) to dout's 50% with 5 fF on it, the worst of the read
# bench's four reads a corner (sign-off run of 2026-12-26, extracted core;
# datasheet section 8). Latest 1.633 ns at ss_cold, 1.62 V, 125 C, plus 10%
# (0.167 ns) for the wire to the logic and a load past 5 fF: 1.8 ns. Earliest
# 0.724 ns at ff_hot, 1.98 V, -40 C: 0.5 ns keeps 0.22 ns below it. dout then
# holds until the next decision. A calibration decision near the flip point
# resolves later than a read; none was timed from wle.
# rst_n: released from a register on the same clock.
set_input_delay {*}$outside -max 1.8 [get_ports {dec rst_n}]
set_input_delay {*}$outside -min 0.5 [get_ports {dec rst_n}]

# Levels that the column reads: valid 2 ns after the edge, the trim code
# keeps at least 8 ns to settle before the decision that it trims.
set_output_delay {*}$outside -max 8.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ---- Derate: 5% on every path, early and late --------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
