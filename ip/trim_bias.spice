* ==============================================================================
* trim_bias.spice: bias of the sense amplifier's trim units
* ==============================================================================
* The step is 2 x I_unit over the input pair's transconductance. Per nA of
* unit current, the read table's span moves little with process, temperature
* and the passives (0.126 to 0.134 mV/nA at tt, ss_cold, ff_hot and the
* crossings at 1.98 V or at -40 C) and is larger at 1.62 V, 125 C and at
* sf_hot (0.149 to 0.167): dac bench, sa_core extracted, against this block's
* operating point. So the unit current is made flat over process and
* temperature, rising a little with supply: 235 nA (ff, 1.62 V, 125 C, high
* resistors) to 380 nA (ff_hot), 341 nA at tt. It is a threshold over a poly
* resistor: two narrow regular-Vt diodes at high density and a wide lvt
* follower at low density leave about one threshold across the resistor, and
* the diodes' density term, which rises with heat, about offsets the
* threshold's fall. The resistor's corners (+/-14%) stay in the current.
* Mirrored 1:1.155 into six unit replicas. No loop: nothing to start.

.subckt trim_bias vbt vdd vss

* ---- Threshold over a resistor ------------------------------------------------
* Less feed current gave a flatter unit current, but with half this feed or
* less vbt was 4 to 18 mV short of its level 100 ns after the supply ramp.
xfd1  fd   vss  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=8.00 ad=0.122 as=0.088 pd=1.42 ps=1.26  $ stack feed, ~0.4 uA at tt
xfd2  st2  vss  fd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=8.00 ad=0.088 as=0.122 pd=1.26 ps=1.42  $ stack feed, ~0.4 uA at tt
xst2  st2  st2  st1  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2.00 ad=0.122 as=0.088 pd=1.42 ps=1.26  $ diode, W/L 0.21: high density
xst1  st1  st1  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2.00 ad=0.088 as=0.122 pd=1.26 ps=1.42  $ diode, W/L 0.21: high density
xfol  rm   st2  fs   vss  sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.50 ad=1.160 as=1.160 pd=8.58 ps=8.58  $ follower, W/L 8: low density, lvt
xrf1  fs   rf1  vss       sky130_fd_pr__res_high_po   w=0.35 l=84.0                                   $ 6 x 84 um: ~1.7 uA at tt
xrf2  rf1  rf2  vss       sky130_fd_pr__res_high_po   w=0.35 l=84.0                                   $ 6 x 84 um: ~1.7 uA at tt
xrf3  rf2  rf3  vss       sky130_fd_pr__res_high_po   w=0.35 l=84.0                                   $ 6 x 84 um: ~1.7 uA at tt
xrf4  rf3  rf4  vss       sky130_fd_pr__res_high_po   w=0.35 l=84.0                                   $ 6 x 84 um: ~1.7 uA at tt
xrf5  rf4  rf5  vss       sky130_fd_pr__res_high_po   w=0.35 l=84.0                                   $ 6 x 84 um: ~1.7 uA at tt
xrf6  rf5  vss  vss       sky130_fd_pr__res_high_po   w=0.35 l=84.0                                   $ 6 x 84 um: ~1.7 uA at tt

* ---- Mirror -------------------------------------------------------------------
* L 2: at 0.5 uA an L of 0.5 um gave an output current that moved with vdd
* by its drain voltage (DIBL), by up to 1.6 times the input.
xpa1  rm   rm   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.00 l=2.00 ad=0.290 as=0.290 pd=2.58 ps=2.58  $ mirror input, half one
xpa2  rm   rm   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.00 l=2.00 ad=0.290 as=0.290 pd=2.58 ps=2.58  $ mirror input, half two
xpb   vbt  rm   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.31 l=2.00 ad=0.670 as=0.670 pd=5.20 ps=5.20  $ mirror output, 1:1.155: sets the step

* ---- Unit replicas ------------------------------------------------------------
xrep1 vbt  vbt  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2.00 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ unit replica: I/6 each
xrep2 vbt  vbt  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2.00 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ unit replica: I/6 each
xrep3 vbt  vbt  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2.00 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ unit replica: I/6 each
xrep4 vbt  vbt  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2.00 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ unit replica: I/6 each
xrep5 vbt  vbt  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2.00 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ unit replica: I/6 each
xrep6 vbt  vbt  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2.00 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ unit replica: I/6 each

* ---- Power-up lift ------------------------------------------------------------
* Each node starts near its level as the supply ramps: vbt and the stack lifted
* from vdd, the mirror's gate held down so that it conducts from the start.
* After a 10 ns ramp vbt is within 2.9 mV of its level at 70 ns, the search's
* first magnitude trial, and within 0.2 mV at 200 ns (this block with 32 unit
* gates, every sign-off corner and crossing).
xcup  vdd  vbt            sky130_fd_pr__cap_mim_m3_1  w=4.00 l=4.00                                   $ ~32 fF on vbt
xcst  vdd  st2            sky130_fd_pr__cap_mim_m3_1  w=6.00 l=6.00                                   $ ~72 fF on the stack
xcrm  rm   vss            sky130_fd_pr__cap_mim_m3_1  w=4.00 l=4.00                                   $ ~32 fF on the mirror gate

.ends trim_bias
