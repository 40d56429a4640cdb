* ==============================================================================
* ctrl.spice: read/write/calibration enables of the column
* ==============================================================================
* sae_in = wle                   pre_b = sae_in (precharge on while low)
* eq_b   = sae_in & !cal         wl_en = wle & !cal & !(se & !we)
* wr_en  = we & wle & !cal
* Loads (bench or column): pre_b 2 x 2 PMOS gates W 0.6 um (~5 fF), eq_b
* 2 PMOS gates W 0.5 um (~2 fF), wl_en 16 NAND inputs (~50 fF), wr_en the
* write driver (~6 fF), sae_in the chain's first gate; wire estimates below.
* Output drivers: about 1 um of driver width for each 15 fF of load.

.subckt ctrl wle cal we se wl_en wr_en sae_in pre_b eq_b vdd vss

* ---- Input inverters: calb = !cal, web = !we ---------------------------------
xpc   calb cal  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ min, 2x nmos
xnc   calb cal  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ min
xpw   web  we   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ min, 2x nmos
xnw   web  we   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ min

* ---- sae_n = !wle -------------------------------------------------------------
* The amplifier fires from wle in every cycle, calibration included, so that
* the search decides under a read's se timing: the trim bias vbt sags while
* se is high and recovers in precharge, so the trim's effect follows se's
* duty. With se held through sar_trim's whole fire cycle (wle | fire, 15 of
* 20 ns), the search saw the offset 6.9 mV away from where reads in every
* cycle see it (ff_hot, drawn core, one seed at code -6).
xpo1  saen wle  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08  $ wle fall: the reset edge, not timed by a read
xno1  saen wle  vss  vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58  $ fast wle rise

* ---- sae_in = !sae_n (to sae_chain and eq_b gate) ----------------------------
xpsi  sae_in saen vdd vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58  $ chain + nand input
xnsi  sae_in saen vss vss sky130_fd_pr__nfet_01v8 w=0.50 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ chain + nand input

* ---- pre_b = !sae_n, own driver ----------------------------------------------
xppb  pre_b saen vdd vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58  $ ~8 fF, precharge off
xnpb  pre_b saen vss vss  sky130_fd_pr__nfet_01v8 w=0.50 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ ~8 fF, precharge on

* ---- eq_b = sae_in & !cal ----------------------------------------------------
xpe1  eqn  sae_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ nand2
xpe2  eqn  calb vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ nand2
xne1  eqn  sae_in ne vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.210 pd=2.58 ps=2.42  $ stack of 2
xne2  ne   calb vss  vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.210 as=0.290 pd=2.42 ps=2.58  $ stack of 2
xpeb  eq_b eqn  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ ~4 fF, equalize off
xneb  eq_b eqn  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ ~4 fF, equalize on

* ---- wln = !(wle & calb) -----------------------------------------------------
xpl1  wln  wle  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ nand2, wl end at wle fall: hold
xpl2  wln  calb vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ nand2
xnl1  wln  wle  nl1  vss  sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.435 as=0.315 pd=3.58 ps=3.42  $ stack of 2, wl start
xnl2  nl1  calb vss  vss  sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.315 as=0.435 pd=3.42 ps=3.58  $ stack of 2

* ---- wl_en = !(wln | (se & web)): se ends a read's wordline in one gate ------
* pull-up: wln in series with (se | web); pull-down: wln, or se and web
xplb  wl_en wln nlp  vdd  sky130_fd_pr__pfet_01v8 w=6.00 l=0.15 ad=1.740 as=1.260 pd=12.58 ps=12.42  $ ~50 fF, wl start, stack of 2
xpls  nlp  se   vdd  vdd  sky130_fd_pr__pfet_01v8 w=6.00 l=0.15 ad=1.260 as=1.740 pd=12.42 ps=12.58  $ stack of 2, on in a read
xplw  nlp  web  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ holds a write's wl over se
xnlb  wl_en wln vss  vss  sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ wl end at wle fall: hold
xnls  wl_en se  nls  vss  sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 ad=0.870 as=0.630 pd=6.58 ps=6.42  $ se ends the read wl: swing
xnlw  nls  web  vss  vss  sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 ad=0.630 as=0.870 pd=6.42 ps=6.58  $ stack of 2, on in a read

* ---- wr_en = we & wle & calb -------------------------------------------------
xpw1  wrn  we   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ nand3
xpw2  wrn  wle  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ nand3
xpw3  wrn  calb vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ nand3
xnw1  wrn  wle  nw1  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.265 pd=3.10 ps=2.94  $ stack of 3
xnw2  nw1  we   nw2  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.265 as=0.265 pd=2.94 ps=2.94  $ stack of 3
xnw3  nw2  calb vss  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.265 as=0.365 pd=2.94 ps=3.10  $ stack of 3
xpwb  wr_en wrn vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ ~10 fF write driver
xnwb  wr_en wrn vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ ~10 fF write driver

* ---- Wire load estimates -----------------------------------------------------
cpre  pre_b vss 2f                                                                                  $ across 2 columns, ~10 um
ceq   eq_b  vss 2f                                                                                  $ across 2 columns, ~10 um
cwl   wl_en vss 5f                                                                                  $ along 16 rows, ~35 um
cwr   wr_en vss 2f                                                                                  $ to write driver, ~15 um
csi   sae_in vss 1f                                                                                 $ to sae_chain, ~10 um

.ends ctrl
