supply current of the column over 100 MHz reads, codes 0 and +/-15
* ==============================================================================
* power.sp: average supply current, back-to-back reads
* ==============================================================================
* Rows 0 and 1 of column 0 hold opposite bits and are read in turn, so every
* read moves dout. Three runs: code 0, +15 (tn all on), -15 (tp all on).
* The column's blocks (column_blocks, the level that column_core ties to one
* vdd) draw through an ammeter each, so each block's current is printed.

.include $ROOT/ip/array.spice
.include $ROOT/ip/column.spice

.param dv=1 rsrc=500 tedge=100p pos=0 neg=0

* ---- supply, one ammeter a block ---------------------------------------------
vdd    vdd 0        {vdd}
vmctrl vdd vdd_ctrl 0
vmsae  vdd vdd_sae  0
vmwl   vdd vdd_wl   0
vmarr  vdd vdd_arr  0
vmpre  vdd vdd_pre  0
vmmux  vdd vdd_mux  0
vmsa   vdd vdd_sa   0
vmbias vdd vdd_bias 0
vmlat  vdd vdd_lat  0

* ---- device under test -------------------------------------------------------
xdut vdd_ctrl vdd_sae vdd_wl vdd_arr vdd_pre vdd_mux vdd_sa vdd_bias vdd_lat 0
+ rs0 rs1 rs2 rs3 rs4 rs5 rs6 rs7 rs8 rs9 rs10 rs11 rs12 rs13 rs14 rs15 wle csel
+ we din cal tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 hp hn dout bl0 blb0 bl1 blb1
+ column_blocks
cdout dout 0 5f

* ---- clocked inputs: cycle k starts at 5 + 10k ns ----------------------------
vwle wle_s 0 pulse(0 {vdd} 5n {tedge} {tedge} {5n-tedge} 10n)
rwle wle_s wle {rsrc}
vrs0 rs0_s 0 pulse(0 {vdd} 4.4n {tedge} {tedge} {10n-tedge} 20n)
rrs0 rs0_s rs0 {rsrc}
vrs1 rs1_s 0 pulse(0 {vdd} 14.4n {tedge} {tedge} {10n-tedge} 20n)
rrs1 rs1_s rs1 {rsrc}

* ---- trim code ---------------------------------------------------------------
vneg tp_s 0 {vdd*neg}
vpos tn_s 0 {vdd*pos}
rtp3 tp_s tp3 {rsrc}
rtp2 tp_s tp2 {rsrc}
rtp1 tp_s tp1 {rsrc}
rtp0 tp_s tp0 {rsrc}
rtn3 tn_s tn3 {rsrc}
rtn2 tn_s tn2 {rsrc}
rtn1 tn_s tn1 {rsrc}
rtn0 tn_s tn0 {rsrc}

* ---- idle inputs -------------------------------------------------------------
vlow low 0 0
rrs2  low rs2  {rsrc}
rrs3  low rs3  {rsrc}
rrs4  low rs4  {rsrc}
rrs5  low rs5  {rsrc}
rrs6  low rs6  {rsrc}
rrs7  low rs7  {rsrc}
rrs8  low rs8  {rsrc}
rrs9  low rs9  {rsrc}
rrs10 low rs10 {rsrc}
rrs11 low rs11 {rsrc}
rrs12 low rs12 {rsrc}
rrs13 low rs13 {rsrc}
rrs14 low rs14 {rsrc}
rrs15 low rs15 {rsrc}
rcsel low csel {rsrc}
rwe   low we   {rsrc}
rdin  low din  {rsrc}
rcal  low cal  {rsrc}
rhp   low hp   {rsrc}
rhn   low hn   {rsrc}

* ---- stored data -------------------------------------------------------------
.include $ROOT/benches/power_data.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) i(vdd) v(dout) i(vmctrl) i(vmsae) i(vmwl) i(vmarr) i(vmpre) i(vmmux)
+ i(vmsa) i(vmbias) i(vmlat)
tran 5p 230n
wrdata power_code0.dat v(vdd) i(vdd) v(dout) i(vmctrl) i(vmsae) i(vmwl) i(vmarr)
+ i(vmpre) i(vmmux) i(vmsa) i(vmbias) i(vmlat)
alterparam pos=1
reset
tran 5p 230n
wrdata power_pos.dat v(vdd) i(vdd) v(dout) i(vmctrl) i(vmsae) i(vmwl) i(vmarr)
+ i(vmpre) i(vmmux) i(vmsa) i(vmbias) i(vmlat)
alterparam pos=0
alterparam neg=1
reset
tran 5p 230n
wrdata power_neg.dat v(vdd) i(vdd) v(dout) i(vmctrl) i(vmsae) i(vmwl) i(vmarr)
+ i(vmpre) i(vmmux) i(vmsa) i(vmbias) i(vmlat)
.endc
.end
