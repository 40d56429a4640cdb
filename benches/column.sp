whole column with its start-up search: calibration, pattern write and read
* ==============================================================================
* column.sp: supply ramp, reset, search, checkerboard and inverse
* ==============================================================================
* The search runs with wle clocking, a row selected and we high: no wordline
* and no write may start while cal is high. Then every cell of both columns is
* written and read as 0 and as 1. Inputs move exactly at the setup limit
* (0.5 ns before wle rises) or at the hold limit (0.5 ns after wle falls),
* and the hold-limit cycles read a cell beside the one just written.
* column_post.py counts wrong reads and the search's clock cycles.

.include $ROOT/ip/array.spice
.include $ROOT/ip/column.spice
.include $ROOT/benches/column_stimulus.spice
.include $ROOT/benches/sar_cosim.spice

.param rsrc=500

* ---- supply ramp -------------------------------------------------------------
vdd vdd 0 pwl(0 0 10n {vdd})

* ---- device under test -------------------------------------------------------
xdut vdd 0 rs0 rs1 rs2 rs3 rs4 rs5 rs6 rs7 rs8 rs9 rs10 rs11 rs12 rs13 rs14
+ rs15 wle csel we din cal tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 hp hn dout column

* ---- inputs through the driver's resistance ----------------------------------
rwle  wle_src  wle  {rsrc}
rclk  clk_src  clk  {rsrc}
rrstn rstn_src rstn {rsrc}
rcsel csel_src csel {rsrc}
rwe   we_src   we   {rsrc}
rdin  din_src  din  {rsrc}
rrs0  rs0_src  rs0  {rsrc}
rrs1  rs1_src  rs1  {rsrc}
rrs2  rs2_src  rs2  {rsrc}
rrs3  rs3_src  rs3  {rsrc}
rrs4  rs4_src  rs4  {rsrc}
rrs5  rs5_src  rs5  {rsrc}
rrs6  rs6_src  rs6  {rsrc}
rrs7  rs7_src  rs7  {rsrc}
rrs8  rs8_src  rs8  {rsrc}
rrs9  rs9_src  rs9  {rsrc}
rrs10 rs10_src rs10 {rsrc}
rrs11 rs11_src rs11 {rsrc}
rrs12 rs12_src rs12 {rsrc}
rrs13 rs13_src rs13 {rsrc}
rrs14 rs14_src rs14 {rsrc}
rrs15 rs15_src rs15 {rsrc}
crstn rstn 0 2f
cclk  clk  0 2f
cdout dout 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(dout) v(rstn) v(done) v(clk)
* The step is at most 200 ps; the solver's error control sets it on the
* edges, and every source edge and every event of the search logic is a
* breakpoint. At fs_hot, 125 C, steps of at most 50, 100 and 200 ps gave the
* same errors, hold errors and search cycles, in 508, 440 and 335 s.
tran 50p $&tstop 0 200p
wrdata column.dat v(vdd) v(dout) v(rstn) v(done) v(clk)
.endc
.end
