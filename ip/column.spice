* ==============================================================================
* column.spice: read path of one column pair, top level
* ==============================================================================

.subckt column vdd vss rs0 rs1 rs2 rs3 rs4 rs5 rs6 rs7 rs8 rs9 rs10 rs11 rs12
+ rs13 rs14 rs15 wle csel we din cal tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 hp hn
+ dout
xcore vdd vss rs0 rs1 rs2 rs3 rs4 rs5 rs6 rs7 rs8 rs9 rs10 rs11 rs12 rs13 rs14
+ rs15 wle csel we din cal tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 hp hn dout
+ bl0 blb0 bl1 blb1 column_core
.ends column

* ---- the column with its read bitlines brought out ---------------------------
* Only the trim bench reaches the bitlines, to apply a differential through a
* source impedance in read-like cycles.
.subckt column_core vdd vss rs0 rs1 rs2 rs3 rs4 rs5 rs6 rs7 rs8 rs9 rs10 rs11
+ rs12 rs13 rs14 rs15 wle csel we din cal tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 hp
+ hn dout bl0 blb0 bl1 blb1
* every block's supply on the one vdd
xb vdd vdd vdd vdd vdd vdd vdd vdd vdd vss rs0 rs1 rs2 rs3 rs4 rs5 rs6 rs7 rs8
+ rs9 rs10 rs11 rs12 rs13 rs14 rs15 wle csel we din cal tp3 tp2 tp1 tp0 tn3
+ tn2 tn1 tn0 hp hn dout bl0 blb0 bl1 blb1 column_blocks
.ends column_core

* ---- the blocks, each on its own supply --------------------------------------
* The power bench feeds each supply from its own source to print each block's
* current: ctrl, sense-enable chain, wordline drivers, cells, precharge, mux,
* amplifier, trim bias, output latch.
.subckt column_blocks vdd_ctrl vdd_sae vdd_wl vdd_arr vdd_pre vdd_mux vdd_sa
+ vdd_bias vdd_lat vss rs0 rs1 rs2 rs3 rs4 rs5 rs6 rs7 rs8 rs9 rs10 rs11 rs12
+ rs13 rs14 rs15 wle csel we din cal tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 hp hn
+ dout bl0 blb0 bl1 blb1

* ---- timing and control ------------------------------------------------------
xctrl wle cal we se wl_en wr_en sae_in pre_b eq_b vdd_ctrl vss ctrl
xsae  sae_in se vdd_sae vss sae_chain

* ---- wordline drivers --------------------------------------------------------
xwd0  rs0  wl_en wl0  vdd_wl vss wldrv
xwd1  rs1  wl_en wl1  vdd_wl vss wldrv
xwd2  rs2  wl_en wl2  vdd_wl vss wldrv
xwd3  rs3  wl_en wl3  vdd_wl vss wldrv
xwd4  rs4  wl_en wl4  vdd_wl vss wldrv
xwd5  rs5  wl_en wl5  vdd_wl vss wldrv
xwd6  rs6  wl_en wl6  vdd_wl vss wldrv
xwd7  rs7  wl_en wl7  vdd_wl vss wldrv
xwd8  rs8  wl_en wl8  vdd_wl vss wldrv
xwd9  rs9  wl_en wl9  vdd_wl vss wldrv
xwd10 rs10 wl_en wl10 vdd_wl vss wldrv
xwd11 rs11 wl_en wl11 vdd_wl vss wldrv
xwd12 rs12 wl_en wl12 vdd_wl vss wldrv
xwd13 rs13 wl_en wl13 vdd_wl vss wldrv
xwd14 rs14 wl_en wl14 vdd_wl vss wldrv
xwd15 rs15 wl_en wl15 vdd_wl vss wldrv

* ---- array -------------------------------------------------------------------
* the fifteen other columns are wordline load inside the array
xarr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 blb0 bl1 blb1 vdd_arr vss array

* ---- precharge, read columns -------------------------------------------------
xpc0 bl0 blb0 pre_b eq_b vdd_pre precharge
xpc1 bl1 blb1 pre_b eq_b vdd_pre precharge

* ---- mux, sense amplifier, latch ---------------------------------------------
xmux bl0 blb0 bl1 blb1 dl dlb csel wr_en din vdd_mux vss colmux
xsa  dl dlb se out outb tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 hp hn vbt vdd_sa vss
+ sa_core
xtb  vbt vdd_bias vss trim_bias
xlat out outb dout vdd_lat vss outlatch

* ---- wire loads --------------------------------------------------------------
* data lines from the mux to the amplifier, about 10 um at 0.2 fF/um; the
* control lines carry their wire in ctrl
cw_dl  dl  vss 2f
cw_dlb dlb vss 2f
* amplifier outputs to the output latch, about 20 um (sa_core's own wiring is
* in its extraction)
cw_out  out  vss 2f
cw_outb outb vss 2f

.ends column_blocks
