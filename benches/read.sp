read access time of the column, worst data, code 0
* ==============================================================================
* read.sp: access time and sense margin of the column
* ==============================================================================
* Row 0 is the victim: its bit is opposite to all fifteen others on its
* bitline pair. Each measured read follows a read of the opposite bit, so dout
* must move. Run 1 (dv = 1) reads a 1 from column 0 and a 0 from column 1,
* run 2 (dv = 0) the reverse. The bitlines are saved for the low one's swing.

.include $ROOT/ip/array.spice
.include $ROOT/ip/column.spice

.param dv=1 rsrc=500 tedge=100p

* ---- supply ------------------------------------------------------------------
vdd vdd 0 {vdd}

* ---- device under test -------------------------------------------------------
xdut vdd 0 rs0 rs1 rs2 rs3 rs4 rs5 rs6 rs7 rs8 rs9 rs10 rs11 rs12 rs13 rs14
+ rs15 wle csel we din cal tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 hp hn dout column

* ---- output load: the search logic's input and wire --------------------------
cdout dout 0 5f

* ---- inputs through the driver's resistance ----------------------------------
* cycles start at 5, 15, 25, 35 ns; wle high for the first half; inputs move
* 0.5 ns before wle rises
vwle wle_s 0 pulse(0 {vdd} 5n {tedge} {tedge} {5n-tedge} 10n)
rwle wle_s wle {rsrc}
vrs0 rs0_s 0 pwl(0 0 14.4n 0 {14.4n+tedge} {vdd} 20n {vdd} {20n+tedge} 0
+ 34.4n 0 {34.4n+tedge} {vdd})
rrs0 rs0_s rs0 {rsrc}
vrs1 rs1_s 0 pwl(0 {vdd} 14.4n {vdd} {14.4n+tedge} 0 24.4n 0 {24.4n+tedge} {vdd}
+ 34.4n {vdd} {34.4n+tedge} 0)
rrs1 rs1_s rs1 {rsrc}
vcsel csel_s 0 pwl(0 0 24.4n 0 {24.4n+tedge} {vdd})
rcsel csel_s csel {rsrc}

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
rwe   low we   {rsrc}
rdin  low din  {rsrc}
rcal  low cal  {rsrc}
rtp3  low tp3  {rsrc}
rtp2  low tp2  {rsrc}
rtp1  low tp1  {rsrc}
rtp0  low tp0  {rsrc}
rtn3  low tn3  {rsrc}
rtn2  low tn2  {rsrc}
rtn1  low tn1  {rsrc}
rtn0  low tn0  {rsrc}
rhp   low hp   {rsrc}
rhn   low hn   {rsrc}

* ---- stored data -------------------------------------------------------------
.include $ROOT/benches/read_data.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(xdut.xcore.xb.wl0) v(dout) v(xdut.xcore.xb.dl) v(xdut.xcore.xb.dlb)
+ v(xdut.xcore.xb.se) v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1)
tran 20p 45n
wrdata read_dv1.dat v(vdd) v(xdut.xcore.xb.wl0) v(dout) v(xdut.xcore.xb.dl)
+ v(xdut.xcore.xb.dlb) v(xdut.xcore.xb.se) v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1)
alterparam dv=0
reset
tran 20p 45n
wrdata read_dv0.dat v(vdd) v(xdut.xcore.xb.wl0) v(dout) v(xdut.xcore.xb.dl)
+ v(xdut.xcore.xb.dlb) v(xdut.xcore.xb.se) v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1)
.endc
.end
