logic_cosim: sar_trim co-simulated around a sense amplifier and latch
* ==============================================================================
* logic_cosim.sp: calibration cases of sar_trim in d_cosim
* ==============================================================================
* sar_trim runs in Verilator (d_cosim) at 100 MHz around the cell sar_sa_model:
* a sense amplifier with latch, inputs dl/dlb, trim gates and fire, output
* dout. Sixteen calibrations, 160 ns each: reset low for 20 ns, during which
* the differential v(dl) - v(dlb) steps to the case's value; an SA with zero
* offset then behaves as one of offset V_os0 = -(v(dl) - v(dlb)):
*   V_os0 (mV): 5.9 -5.9 6.1 -9.1 4.6 4.4 -4.6 -4.4 -0.1 0.1 44.9 -42.1 20.9
*               -27.1 -50 50
* Prints code_K (tn - tp after the search, K = 1..16), cycles_K (clock edges
* from reset release to done) and end_errors (cal, hp or hn still high at the
* end of a case); prints no figure unless done rose in every case.
* Needs build/rtl/sar_trim_cosim.so, built from rtl/sar_trim.sv and
* rtl/sar_trim_cosim.sv by make rtl.

vdd   vdd  0  {vdd}
vss   vss  0  0

* ---- Clock, reset and input differential -------------------------------------
vclk  sclk 0  pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk  sclk clk   200
cclk  clk  0     5f
vrst  srst 0  pwl(
+ 0n      0      20n     0      20.05n  {vdd}
+ 160n {vdd}  160.05n 0      180n 0      180.05n {vdd}
+ 320n {vdd}  320.05n 0      340n 0      340.05n {vdd}
+ 480n {vdd}  480.05n 0      500n 0      500.05n {vdd}
+ 640n {vdd}  640.05n 0      660n 0      660.05n {vdd}
+ 800n {vdd}  800.05n 0      820n 0      820.05n {vdd}
+ 960n {vdd}  960.05n 0      980n 0      980.05n {vdd}
+ 1120n {vdd}  1120.05n 0      1140n 0      1140.05n {vdd}
+ 1280n {vdd}  1280.05n 0      1300n 0      1300.05n {vdd}
+ 1440n {vdd}  1440.05n 0      1460n 0      1460.05n {vdd}
+ 1600n {vdd}  1600.05n 0      1620n 0      1620.05n {vdd}
+ 1760n {vdd}  1760.05n 0      1780n 0      1780.05n {vdd}
+ 1920n {vdd}  1920.05n 0      1940n 0      1940.05n {vdd}
+ 2080n {vdd}  2080.05n 0      2100n 0      2100.05n {vdd}
+ 2240n {vdd}  2240.05n 0      2260n 0      2260.05n {vdd}
+ 2400n {vdd}  2400.05n 0      2420n 0      2420.05n {vdd} )
rrst  srst rst_n 200
crst  rst_n 0    5f
vdif  sdif 0  pwl(
+ 0n      -5.9m
+ 165n -5.9m   165.05n 5.9m
+ 325n 5.9m    325.05n -6.1m
+ 485n -6.1m   485.05n 9.1m
+ 645n 9.1m    645.05n -4.6m
+ 805n -4.6m   805.05n -4.4m
+ 965n -4.4m   965.05n 4.6m
+ 1125n 4.6m    1125.05n 4.4m
+ 1285n 4.4m    1285.05n 0.1m
+ 1445n 0.1m    1445.05n -0.1m
+ 1605n -0.1m   1605.05n -44.9m
+ 1765n -44.9m  1765.05n 42.1m
+ 1925n 42.1m   1925.05n -20.9m
+ 2085n -20.9m  2085.05n 27.1m
+ 2245n 27.1m   2245.05n 50m
+ 2405n 50m     2405.05n -50m )
vcm   cm   0  {vdd - 0.05}
bdl   sdl  0  v = v(cm) + v(sdif)/2
bdlb  sdlb 0  v = v(cm) - v(sdif)/2
rdl   sdl  dl    1k
rdlb  sdlb dlb   1k
cdl   dl   0     20f
cdlb  dlb  0     20f

* ---- sar_trim in Verilator ---------------------------------------------------
* delay: clock to output of a sky130hd flop (d_cosim's default is 1 ns)
.model sar_cosim d_cosim simulation="$ROOT/build/rtl/sar_trim_cosim.so" delay=300p
.model to_bit   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_lvl   dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
ain   [clk rst_n dout] [clk_d rst_n_d dec_d] to_bit
asar  [clk_d rst_n_d dec_d]
+     [cal_d fire_d tp3_d tp2_d tp1_d tp0_d tn3_d tn2_d tn1_d tn0_d hp_d hn_d done_d]
+     sar_cosim
aout  [cal_d fire_d tp3_d tp2_d tp1_d tp0_d tn3_d tn2_d tn1_d tn0_d hp_d hn_d done_d]
+     [cal_s fire_s tp3_s tp2_s tp1_s tp0_s tn3_s tn2_s tn1_s tn0_s hp_s hn_s done_s]
+     to_lvl

* ---- Outputs through a source impedance, loaded as in the column -------------
rcal  cal_s  cal  500
rfir  fire_s fire 500
rtp3  tp3_s  tp3  500
rtp2  tp2_s  tp2  500
rtp1  tp1_s  tp1  500
rtp0  tp0_s  tp0  500
rtn3  tn3_s  tn3  500
rtn2  tn2_s  tn2  500
rtn1  tn1_s  tn1  500
rtn0  tn0_s  tn0  500
rhp   hp_s   hp   500
rhn   hn_s   hn   500
rdon  done_s done 500
* ctrl input gates and wire
ccal  cal  0  5f
cfir  fire 0  5f
* trim switch gates and wire
ctp3  tp3  0  5f
ctp2  tp2  0  5f
ctp1  tp1  0  5f
ctp0  tp0  0  5f
ctn3  tn3  0  5f
ctn2  tn2  0  5f
ctn1  tn1  0  5f
ctn0  tn0  0  5f
chp   hp   0  5f
chn   hn   0  5f
cdon  done 0  5f

* ---- Sense amplifier and latch -----------------------------------------------
xsa   dl dlb fire tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 hp hn dout vdd vss sar_sa_model
cdo   dout 0  5f

.control
set num_threads=1
save clk rst_n fire cal done hp hn tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 dout vdd
tran 50p 2560n
* uniform 50 ps grid: time t sits at index t / 50 ps
linearize cal done hp hn tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 vdd
let tstep = 50p
let vh = vdd[0]/2
let ok = 1
let errs = 0
let codes = vector(16)
let cycs = vector(16)
let k = 0
while k lt 16
  let ir = floor((k*160n + 20n)/tstep + 0.5)
  let ie = floor(((k + 1)*160n - 5n)/tstep + 0.5)
  * ---- code and levels 5 ns before the next reset ----
  let c = 8*(tn3[ie] gt vh) + 4*(tn2[ie] gt vh) + 2*(tn1[ie] gt vh) + (tn0[ie] gt vh)
  let c = c - 8*(tp3[ie] gt vh) - 4*(tp2[ie] gt vh) - 2*(tp1[ie] gt vh) - (tp0[ie] gt vh)
  let codes[k] = c
  let errs = errs + (cal[ie] gt vh) + (hp[ie] gt vh) + (hn[ie] gt vh)
  * ---- done: must rise and stay; clock edges from reset release ----
  let ok = ok and (done[ie] gt vh) and (done[ir] lt vh)
  let nlow = mean(done[ir,ie] lt vh)*length(done[ir,ie])
  let cycs[k] = ceil(nlow*tstep/10n)
  let k = k + 1
end
if ok
  let k = 0
  while k lt 16
    let kk = k + 1
    let c = codes[k]
    let n = cycs[k]
    echo "code_$&kk = $&c"
    echo "cycles_$&kk = $&n"
    let k = k + 1
  end
  echo "end_errors = $&errs"
else
  echo "error: done did not rise in every case"
end
.endc
.end
