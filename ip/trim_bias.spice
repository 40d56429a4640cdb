* ==============================================================================
* trim_bias.spice: bias of the sense amplifier's trim units
* ==============================================================================
* The step is 2 x I_unit times the offset per unit current of the pair, which
* is highest hot (fs_hot). Two legs share the PMOS diode. An input replica
* (gate at vdd) rises with vdd and falls with heat; a threshold over a
* resistor (lvt stack near 2 Vt, lvt follower, one Vt across ~0.5 Mohm) is
* nearly flat over vdd but grows with a slow NMOS. Either alone left the steps
* 2.2:1 apart over the corners, the sum 1.7:1. Mirrored 1:2 into five unit
* replicas. No loop: nothing to start.

.subckt trim_bias vbt vdd vss

* ---- Threshold over a resistor ------------------------------------------------
xfd1  fd   vss  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=10.0 ad=0.122 as=0.088 pd=1.42 ps=1.26  $ stack feed, ~0.5 uA
xfd2  st2  vss  fd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=10.0 ad=0.088 as=0.122 pd=1.26 ps=1.42  $ stack feed, ~0.5 uA
xst2  st2  st2  st1  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.00 ad=0.122 as=0.088 pd=1.42 ps=1.26  $ diode, near Vt
xst1  st1  st1  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.00 ad=0.088 as=0.122 pd=1.26 ps=1.42  $ diode, near Vt
xfol  rm   st2  fs   vss  sky130_fd_pr__nfet_01v8_lvt w=1.00 l=1.00 ad=0.290 as=0.290 pd=2.58 ps=2.58  $ follower: Vt across the resistor
xrf1  fs   rf1  vss       sky130_fd_pr__res_high_po   w=0.35 l=84.0                                   $ 6 x 84 um: ~0.5 Mohm
xrf2  rf1  rf2  vss       sky130_fd_pr__res_high_po   w=0.35 l=84.0                                   $ 6 x 84 um: ~0.5 Mohm
xrf3  rf2  rf3  vss       sky130_fd_pr__res_high_po   w=0.35 l=84.0                                   $ 6 x 84 um: ~0.5 Mohm
xrf4  rf3  rf4  vss       sky130_fd_pr__res_high_po   w=0.35 l=84.0                                   $ 6 x 84 um: ~0.5 Mohm
xrf5  rf4  rf5  vss       sky130_fd_pr__res_high_po   w=0.35 l=84.0                                   $ 6 x 84 um: ~0.5 Mohm
xrf6  rf5  vss  vss       sky130_fd_pr__res_high_po   w=0.35 l=84.0                                   $ 6 x 84 um: ~0.5 Mohm

* ---- Input replica ------------------------------------------------------------
xra1  ra1  vdd  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=11.5 ad=0.122 as=0.088 pd=1.42 ps=1.26  $ input replica, 3 x 11.5 um
xra2  ra2  vdd  ra1  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=11.5 ad=0.088 as=0.088 pd=1.26 ps=1.26  $ input replica, 3 x 11.5 um
xra3  rm   vdd  ra2  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=11.5 ad=0.088 as=0.122 pd=1.26 ps=1.42  $ input replica, 3 x 11.5 um

* ---- Mirror -------------------------------------------------------------------
xpa1  rm   rm   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.00 l=0.50 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ mirror input, half one
xpa2  rm   rm   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.00 l=0.50 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ mirror input, half two
xpb   vbt  rm   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.00 l=0.50 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ mirror output, 1:2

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
