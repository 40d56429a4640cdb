* ==============================================================================
* trim_bias.spice: bias of the sense amplifier's trim units
* ==============================================================================
* The step is 2 x I_unit over the input pair's transconductance, which falls
* with heat by about 1.9 times from -40 to 125 C and moves little with process
* (decide bench with an ideal unit bias, schematic with a lumped wire
* estimate). The unit current is a threshold over a poly resistor: a stack of
* wide lvt diodes at low density near 2 Vt and a narrow long lvt follower at
* high density leave less than one Vt across the resistor, and that falls with
* heat faster than Vt alone. Mirrored 1:1.68 into six unit replicas. With the
* earlier 1:1.46, vbt was within 4.2 mV of its level 60 ns after the supply
* starts to ramp (ff_hot; 1.6 mV at tt), before the search's first magnitude
* trial at 70 ns, and within 0.3 mV at 100 ns; the larger mirror only adds
* current. No loop: nothing to start.

.subckt trim_bias vbt vdd vss

* ---- Threshold over a resistor ------------------------------------------------
xfd1  fd   vss  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=5.00 ad=0.122 as=0.088 pd=1.42 ps=1.26  $ stack feed, ~1 uA
xfd2  st2  vss  fd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=5.00 ad=0.088 as=0.122 pd=1.26 ps=1.42  $ stack feed, ~1 uA
xst2  st2  st2  st1  vss  sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.50 ad=0.580 as=0.420 pd=4.58 ps=4.42  $ diode, W/L 4: low density, below Vt
xst1  st1  st1  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.50 ad=0.420 as=0.580 pd=4.42 ps=4.58  $ diode, W/L 4: low density, below Vt
xfol  rm   st2  fs   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.00 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ follower, high density: its Vgs rises with cold
xrf1  fs   rf1  vss       sky130_fd_pr__res_high_po   w=0.35 l=84.0                                   $ 3 x 84 um: ~1 uA at tt
xrf2  rf1  rf2  vss       sky130_fd_pr__res_high_po   w=0.35 l=84.0                                   $ 3 x 84 um: ~1 uA at tt
xrf3  rf2  vss  vss       sky130_fd_pr__res_high_po   w=0.35 l=84.0                                   $ 3 x 84 um: ~1 uA at tt

* ---- Mirror -------------------------------------------------------------------
* L 2: at 0.5 uA an L of 0.5 um gave an output current that moved with vdd
* by its drain voltage (DIBL), by up to 1.6 times the input.
xpa1  rm   rm   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.00 l=2.00 ad=0.290 as=0.290 pd=2.58 ps=2.58  $ mirror input, half one
xpa2  rm   rm   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.00 l=2.00 ad=0.290 as=0.290 pd=2.58 ps=2.58  $ mirror input, half two
xpb   vbt  rm   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=3.36 l=2.00 ad=0.974 as=0.974 pd=7.30 ps=7.30  $ mirror output, 1:1.68: sets the step; 1:1.46 left 35.2 mV of span at tt with the 0.7 um input pair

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
xcup  vdd  vbt            sky130_fd_pr__cap_mim_m3_1  w=4.00 l=4.00                                   $ ~32 fF on vbt
xcst  vdd  st2            sky130_fd_pr__cap_mim_m3_1  w=6.00 l=6.00                                   $ ~72 fF on the stack
xcrm  rm   vss            sky130_fd_pr__cap_mim_m3_1  w=4.00 l=4.00                                   $ ~32 fF on the mirror gate

.ends trim_bias
