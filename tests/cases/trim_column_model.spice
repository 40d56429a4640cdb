* ==============================================================================
* trim_column_model.spice: column stand-in of known offset
* ==============================================================================
* Test stand-in, not IP. V_os = vos0 + 3 mV x code + 1.5 mV x (hn - hp), with
* code = tn - tp, plus cmk for each 50 mV that the bitlines' mean lies above
* vdd - 50 mV (cmk at vdd, where the search decides). 1 ns after each rise of
* wle, as sense enable comes, dout takes (v(bl0) - v(blb0) > V_os)
* 1.5 ns later and holds it.

.subckt column_core vdd vss rs0 rs1 rs2 rs3 rs4 rs5 rs6 rs7 rs8 rs9 rs10 rs11
+ rs12 rs13 rs14 rs15 wle csel we din cal tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 hp
+ hn dout bl0 blb0 bl1 blb1
.param vos0=0 step=3m cmk=0
bcode code vss v = 8*(v(tn3) > v(vdd)/2) + 4*(v(tn2) > v(vdd)/2) + 2*(v(tn1) > v(vdd)/2) + (v(tn0) > v(vdd)/2)
+              - 8*(v(tp3) > v(vdd)/2) - 4*(v(tp2) > v(vdd)/2) - 2*(v(tp1) > v(vdd)/2) - (v(tp0) > v(vdd)/2)
bvos  vos  vss v = {vos0} + {step}*v(code) + {step/2}*((v(hn) > v(vdd)/2) - (v(hp) > v(vdd)/2))
+              + {cmk}*((v(bl0) + v(blb0))/2 - v(vdd) + 0.05)/0.05
bcmp  cmp  vss v = (v(bl0) - v(blb0) > v(vos)) ? v(vdd) : 0
bsae  sae  vss v = v(wle)
acmp  [cmp] [cmp_d] model_in
asae  [sae] [sae_d] model_se
aff   cmp_d sae_d null null q_d null model_ff
aout  [q_d] [q] model_out
rout  q dout 1k
.model model_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model model_se  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=10p
.model model_ff  d_dff clk_delay=1.5n set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p
.model model_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.ends column_core
