* ==============================================================================
* sar_sa_swapped.spice: model sense amplifier with swapped outputs
* ==============================================================================
* Test stand-in, not IP: as sar_sa_model with out and outb swapped, so the
* search runs away to a saturated code.

.subckt sar_sa_model dl dlb fire tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 hp hn dout vdd vss
.param step = 3m
bcode code vss v = 8*(v(tn3) > v(vdd)/2) + 4*(v(tn2) > v(vdd)/2) + 2*(v(tn1) > v(vdd)/2) + (v(tn0) > v(vdd)/2)
+              - 8*(v(tp3) > v(vdd)/2) - 4*(v(tp2) > v(vdd)/2) - 2*(v(tp1) > v(vdd)/2) - (v(tp0) > v(vdd)/2)
bvos  vos  vss v = {step}*v(code) + {step/2}*((v(hn) > v(vdd)/2) - (v(hp) > v(vdd)/2))
bcmp  cmp  vss v = (v(dl) - v(dlb) > v(vos)) ? 0 : v(vdd)
acmp  [cmp fire] [cmp_d fire_d] sa_in
aff   cmp_d fire_d null null q_d null sa_ff
aout  [q_d] [q] sa_out
rout  q dout 1k
.model sa_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sa_ff  d_dff clk_delay=1.5n set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p
.model sa_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.ends sar_sa_model
