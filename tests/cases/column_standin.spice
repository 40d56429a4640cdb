* ==============================================================================
* column_standin.spice: column_core stand-in around the sa_core stand-ins
* ==============================================================================
* The read path's timing and bitlines, behavioural: pre_b and eq_b follow wle
* at once, se follows it 400 ps later (a matched 50 ohm line), so se is at 50%
* 650 ps after a wle edge that starts at 200 ps and lasts 100 ps. Each bitline
* is 20 fF, held at vdd through 1 kohm while pre_b is low and left floating
* once it is high; column 0 reaches dl and dlb through 1 ohm. The rows, write
* path and calibration inputs are ignored. The instance and net names are the
* ones the benches probe: xb, and in it out, outb, se, pre_b, eq_b, dl, dlb.

.subckt column_core vdd vss rs0 rs1 rs2 rs3 rs4 rs5 rs6 rs7 rs8 rs9 rs10 rs11
+ rs12 rs13 rs14 rs15 wle csel we din cal tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 hp
+ hn dout bl0 blb0 bl1 blb1
xb vdd vss wle tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 hp hn dout bl0 blb0 bl1 blb1
+ column_blocks
.ends column_core

.subckt column_blocks vdd vss wle tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 hp hn dout
+ bl0 blb0 bl1 blb1

* ---- timing ------------------------------------------------------------------
bpre  pre_b vss   v = v(wle)
beq   eq_b  vss   v = v(wle)
bwb   wbuf  vss   v = v(wle)
tse   wbuf  vss   wdel  vss  z0=50 td=400p
rse   wdel  vss   50                                      $ matched: no reflection
bse   se    vss   v = v(wdel)

* ---- bitlines: precharge, equalize, capacitance ------------------------------
bpc0  vdd   bl0   i = (v(vdd) - v(bl0))*1m*(1 - u(v(pre_b) - v(vdd)/2))
bpcb0 vdd   blb0  i = (v(vdd) - v(blb0))*1m*(1 - u(v(pre_b) - v(vdd)/2))
bpc1  vdd   bl1   i = (v(vdd) - v(bl1))*1m*(1 - u(v(pre_b) - v(vdd)/2))
bpcb1 vdd   blb1  i = (v(vdd) - v(blb1))*1m*(1 - u(v(pre_b) - v(vdd)/2))
beq0  bl0   blb0  i = (v(bl0) - v(blb0))*1m*(1 - u(v(eq_b) - v(vdd)/2))
cbl0  bl0   vss   20f
cblb0 blb0  vss   20f
cbl1  bl1   vss   20f
cblb1 blb1  vss   20f

* ---- mux: column 0 ------------------------------------------------------------
rm0   bl0   dl    1
rmb0  blb0  dlb   1

* ---- amplifier, trim bias, output latch (the tests' stand-ins) ---------------
xsa   dl dlb se out outb tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 hp hn vbt vdd vss
+ sa_core
xtb   vbt   vdd   vss   trim_bias
xlat  out   outb  dout  vdd vss outlatch

* ---- stored-data nodes that the decks hold through the operating point -------
xarr  vss   standin_array

* ---- wire loads, as in the column ----------------------------------------------
cw_dl   dl   vss  2f
cw_dlb  dlb  vss  2f
cw_out  out  vss  2f
cw_outb outb vss  2f

.ends column_blocks

.subckt standin_array vss
xc0_0 vss standin_bit
xc0_1 vss standin_bit
xc1_0 vss standin_bit
xc1_1 vss standin_bit
xc2_0 vss standin_bit
xc2_1 vss standin_bit
xc3_0 vss standin_bit
xc3_1 vss standin_bit
xc4_0 vss standin_bit
xc4_1 vss standin_bit
xc5_0 vss standin_bit
xc5_1 vss standin_bit
xc6_0 vss standin_bit
xc6_1 vss standin_bit
xc7_0 vss standin_bit
xc7_1 vss standin_bit
xc8_0 vss standin_bit
xc8_1 vss standin_bit
xc9_0 vss standin_bit
xc9_1 vss standin_bit
xc10_0 vss standin_bit
xc10_1 vss standin_bit
xc11_0 vss standin_bit
xc11_1 vss standin_bit
xc12_0 vss standin_bit
xc12_1 vss standin_bit
xc13_0 vss standin_bit
xc13_1 vss standin_bit
xc14_0 vss standin_bit
xc14_1 vss standin_bit
xc15_0 vss standin_bit
xc15_1 vss standin_bit
.ends standin_array

.subckt standin_bit vss
rq    q     vss   1g
rqb   qb    vss   1g
.ends standin_bit
