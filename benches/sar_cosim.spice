* ==============================================================================
* sar_cosim.spice: start-up search in Verilator, bridged to the column
* ==============================================================================
* Reads clk, rstn and dout; drives cal, fire, tp3..tp0, tn3..tn0, hp, hn and
* done through a gate's output resistance with 50 ps edges.

* d_cosim's own delay defaults to 1 ns: set to a gate's
.model sar_cosim d_cosim simulation="$ROOT/build/rtl/sar_trim_cosim.so" delay=300p
.model to_bit    adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_level  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

asar_in  [clk rstn dout] [clk_d rst_n_d dec_d] to_bit
asar     [clk_d rst_n_d dec_d]
+        [cal_d fire_d tp3_d tp2_d tp1_d tp0_d tn3_d tn2_d tn1_d tn0_d hp_d hn_d done_d]
+        sar_cosim
asar_out [cal_d fire_d tp3_d tp2_d tp1_d tp0_d tn3_d tn2_d tn1_d tn0_d hp_d hn_d done_d]
+        [cal_s fire_s tp3_s tp2_s tp1_s tp0_s tn3_s tn2_s tn1_s tn0_s hp_s hn_s done_s]
+        to_level

* ---- output resistance of the logic's drivers ---------------------------------
rsar_cal  cal_s  cal  500
rsar_fire fire_s fire 500
rsar_tp3  tp3_s  tp3  500
rsar_tp2  tp2_s  tp2  500
rsar_tp1  tp1_s  tp1  500
rsar_tp0  tp0_s  tp0  500
rsar_tn3  tn3_s  tn3  500
rsar_tn2  tn2_s  tn2  500
rsar_tn1  tn1_s  tn1  500
rsar_tn0  tn0_s  tn0  500
rsar_hp   hp_s   hp   500
rsar_hn   hn_s   hn   500
rsar_done done_s done 500
* fire marks the search's decision cycles; the column does not take it: its
* amplifier fires from wle in every cycle
cfire     fire   0    2f
cdone     done   0    2f
