* ==============================================================================
* trim_bias.spice: bias of the sense amplifier's trim units
* ==============================================================================
* The step is 2 x I_unit times the offset per unit current of the pair. On
* the drawn core that offset per current is nearly flat over process but
* rises by 1.2 to 1.6 times from -40 to 125 C, most at fs_hot. Two legs share
* the PMOS diode. An input replica (gate at vdd) falls with heat by about 40%
* and carries most of the current; a threshold over a resistor (lvt stack
* near 2 Vt, lvt follower, one Vt across the resistor) is nearly flat over
* vdd and keeps the slow corners up. Mirrored 1:2.8 into five unit replicas.
* No loop: nothing to start.

.subckt trim_bias vbt vdd vss

* ---- Threshold over a resistor ------------------------------------------------
xfd1  fd   vss  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=10.0 ad=0.122 as=0.088 pd=1.42 ps=1.26  $ stack feed, ~0.5 uA
xfd2  st2  vss  fd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=10.0 ad=0.088 as=0.122 pd=1.26 ps=1.42  $ stack feed, ~0.5 uA
xst2  st2  st2  st1  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.00 ad=0.122 as=0.088 pd=1.42 ps=1.26  $ diode, near Vt
xst1  st1  st1  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.00 ad=0.088 as=0.122 pd=1.26 ps=1.42  $ diode, near Vt
xfol  rm   st2  fs   vss  sky130_fd_pr__nfet_01v8_lvt w=1.00 l=1.00 ad=0.290 as=0.290 pd=2.58 ps=2.58  $ follower: Vt across the resistor
xrf1  fs   rf1  vss       sky130_fd_pr__res_high_po   w=0.35 l=84.0                                   $ 16 x 84 um: the small leg
xrf2  rf1  rf2  vss       sky130_fd_pr__res_high_po   w=0.35 l=84.0                                   $ 16 x 84 um: the small leg
xrf3  rf2  rf3  vss       sky130_fd_pr__res_high_po   w=0.35 l=84.0                                   $ 16 x 84 um: the small leg
xrf4  rf3  rf4  vss       sky130_fd_pr__res_high_po   w=0.35 l=84.0                                   $ 16 x 84 um: the small leg
xrf5  rf4  rf5  vss       sky130_fd_pr__res_high_po   w=0.35 l=84.0                                   $ 16 x 84 um: the small leg
xrf6  rf5  rf6  vss       sky130_fd_pr__res_high_po   w=0.35 l=84.0                                   $ 16 x 84 um: the small leg
xrf7  rf6  rf7  vss       sky130_fd_pr__res_high_po   w=0.35 l=84.0                                   $ 16 x 84 um: the small leg
xrf8  rf7  rf8  vss       sky130_fd_pr__res_high_po   w=0.35 l=84.0                                   $ 16 x 84 um: the small leg
xrf9  rf8  rf9  vss       sky130_fd_pr__res_high_po   w=0.35 l=84.0                                   $ 16 x 84 um: the small leg
xrf10 rf9  rf10 vss       sky130_fd_pr__res_high_po   w=0.35 l=84.0                                   $ 16 x 84 um: the small leg
xrf11 rf10 rf11 vss       sky130_fd_pr__res_high_po   w=0.35 l=84.0                                   $ 16 x 84 um: the small leg
xrf12 rf11 rf12 vss       sky130_fd_pr__res_high_po   w=0.35 l=84.0                                   $ 16 x 84 um: the small leg
xrf13 rf12 rf13 vss       sky130_fd_pr__res_high_po   w=0.35 l=84.0                                   $ 16 x 84 um: the small leg
xrf14 rf13 rf14 vss       sky130_fd_pr__res_high_po   w=0.35 l=84.0                                   $ 16 x 84 um: the small leg
xrf15 rf14 rf15 vss       sky130_fd_pr__res_high_po   w=0.35 l=84.0                                   $ 16 x 84 um: the small leg
xrf16 rf15 vss  vss       sky130_fd_pr__res_high_po   w=0.35 l=84.0                                   $ 16 x 84 um: the small leg

* ---- Input replica ------------------------------------------------------------
xra1  ra1  vdd  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=7.00  ad=0.122 as=0.088 pd=1.42 ps=1.26  $ input replica, 3 x 7 um: the large leg
xra2  ra2  vdd  ra1  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=7.00  ad=0.088 as=0.088 pd=1.26 ps=1.26  $ input replica, 3 x 7 um: the large leg
xra3  rm   vdd  ra2  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=7.00  ad=0.088 as=0.122 pd=1.26 ps=1.42  $ input replica, 3 x 7 um: the large leg

* ---- Mirror -------------------------------------------------------------------
xpa1  rm   rm   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.00 l=0.50 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ mirror input, half one
xpa2  rm   rm   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.00 l=0.50 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ mirror input, half two
xpb   vbt  rm   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.43 l=0.50 ad=0.415 as=0.415 pd=3.44 ps=3.44  $ mirror output, 1:2.8: sets the step

* ---- Unit replicas ------------------------------------------------------------
xrep1 vbt  vbt  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2.00 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ unit replica: I/5 each
xrep2 vbt  vbt  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2.00 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ unit replica: I/5 each
xrep3 vbt  vbt  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2.00 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ unit replica: I/5 each
xrep4 vbt  vbt  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2.00 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ unit replica: I/5 each
xrep5 vbt  vbt  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2.00 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ unit replica: I/5 each

* ---- Power-up lift ------------------------------------------------------------
* The unit gates hold ~175 fF on vbt, which 1 uA alone would take ~100 ns to
* charge: a cap to vdd lifts vbt near its value as the supply ramps.
xcup  vdd  vbt            sky130_fd_pr__cap_mim_m3_1  w=7.00 l=7.00                                   $ ~100 fF: vbt ~0.6 V at power-up

.ends trim_bias
