* ==============================================================================
* sar_sa_model.spice: model sense amplifier and latch for logic tests
* ==============================================================================
* Test stand-in, not IP. Offset V_os = code x 3 mV + (hn - hp) x 1.5 mV,
* code = tn - tp. On each rising fire it latches dout = (v(dl) - v(dlb) > V_os)
* after 1.5 ns (SA chain, decision and latch), and holds it until the next fire.

.subckt sar_sa_model dl dlb fire tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 hp hn dout vdd vss
.param step = 3m
bcode code vss v = 8*(v(tn3) > v(vdd)/2) + 4*(v(tn2) > v(vdd)/2) + 2*(v(tn1) > v(vdd)/2) + (v(tn0) > v(vdd)/2)
+              - 8*(v(tp3) > v(vdd)/2) - 4*(v(tp2) > v(vdd)/2) - 2*(v(tp1) > v(vdd)/2) - (v(tp0) > v(vdd)/2)
bvos  vos  vss v = {step}*v(code) + {step/2}*((v(hn) > v(vdd)/2) - (v(hp) > v(vdd)/2))
bcmp  cmp  vss v = (v(dl) - v(dlb) > v(vos)) ? v(vdd) : 0
acmp  [cmp fire] [cmp_d fire_d] sa_in
aff   cmp_d fire_d null null q_d null sa_ff
aout  [q_d] [q] sa_out
rout  q dout 1k
.model sa_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sa_ff  d_dff clk_delay=1.5n set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p
.model sa_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.ends sar_sa_model
