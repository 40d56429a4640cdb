* ==============================================================================
* sa_core.spice: current-latched sense amplifier with offset trim
* ==============================================================================
* Trim cells hang from an internal node to the tail, so they conduct only while
* se is high. Current device above, code switch below: the internal node sees
* the same device capacitance at every code, since a capacitance difference of
* 1 fF between the internal nodes moves the offset by about 25 mV.
* Diffusions: contacted 0.29 um long, shared stack node 0.21 um long.

* ---- Trim unit: two current devices, each its own mismatch draw --------------
.subckt sa_core_unit node tail bit vbt vss
xc1   node vbt  mid  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=1.26  $ short: no transit lag; sigma(Vt) 58 mV
xc2   node vbt  mid  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=1.26  $ short: no transit lag; sigma(Vt) 58 mV
xs    mid  bit  tail vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.088 as=0.122 pd=1.26 ps=1.42  $ minimum switch
.ends sa_core_unit

* ---- Trim half unit: one current device --------------------------------------
.subckt sa_core_half node tail bit vbt vss
xc1   node vbt  mid  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=1.26  $ one of the unit's two devices
xs    mid  bit  tail vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.088 as=0.122 pd=1.26 ps=1.42  $ minimum switch
.ends sa_core_half

.subckt sa_core dl dlb se out outb tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 hp hn vdd vss

* ---- Precharge ---------------------------------------------------------------
xpc1  sa   se   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ off in evaluation: speed only
xpc2  sab  se   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ off in evaluation: speed only

* ---- Latch -------------------------------------------------------------------
xpl1  sa   sab  vdd  vdd  sky130_fd_pr__pfet_01v8     w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ 9.5 mV, conducts only after split
xpl2  sab  sa   vdd  vdd  sky130_fd_pr__pfet_01v8     w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ 9.5 mV, conducts only after split
xnl1  sa   sab  x    vss  sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ widened: 10 mV, cut by input gain
xnl2  sab  sa   xb   vss  sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ widened: 10 mV, cut by input gain

* ---- Input pair and tail -----------------------------------------------------
xin1  x    dl   tail vss  sky130_fd_pr__nfet_01v8     w=1.40 l=0.70 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ long: sigma(Vt) 4.7 mV, I var ~ W/L^3, 9 fF
xin2  xb   dlb  tail vss  sky130_fd_pr__nfet_01v8     w=1.40 l=0.70 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ long: sigma(Vt) 4.7 mV, I var ~ W/L^3, 9 fF
xtl   tail se   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58  $ common mode: speed only

* ---- Output buffers ----------------------------------------------------------
* Both latch nodes dip together before they part. The first stage switches
* near 0.7 V, below that dip, and keeps the output latch's Miller kick, which
* depends on the state it holds, off the latch nodes: unbuffered, it moved the
* offset by more than 20 mV with the held state.
xbn1  sai  sa   vss  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ equal to pmos: low threshold
xbp1  sai  sa   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ threshold ~0.7 V, below the dip
xbn2  sabi sab  vss  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ equal to pmos: low threshold
xbp2  sabi sab  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ threshold ~0.7 V, below the dip
xbn3  out  sai  vss  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ drives one NAND input
xbp3  out  sai  vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10  $ drives one NAND input
xbn4  outb sabi vss  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ drives one NAND input
xbp4  outb sabi vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10  $ drives one NAND input

* ---- Trim bias ---------------------------------------------------------------
xr1   vdd  r1   vss       sky130_fd_pr__res_high_po   w=0.35 l=80.0                                   $ 4 x 80 um: ~330 kohm, ~3 uA
xr2   r1   r2   vss       sky130_fd_pr__res_high_po   w=0.35 l=80.0                                   $ 4 x 80 um: ~330 kohm, ~3 uA
xr3   r2   r3   vss       sky130_fd_pr__res_high_po   w=0.35 l=80.0                                   $ 4 x 80 um: ~330 kohm, ~3 uA
xr4   r3   vbt  vss       sky130_fd_pr__res_high_po   w=0.35 l=80.0                                   $ 4 x 80 um: ~330 kohm, ~3 uA
xrep  vbt  vbt  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ diode replica of the unit
xdec  vss  vbt  vss  vss  sky130_fd_pr__nfet_01v8     w=10.0 l=10.0 ad=2.900 as=2.900 pd=20.6 ps=20.6  $ ~0.9 pF, holds vbt in evaluation

* ---- Trim array, dl side, moves the offset down ------------------------------
xtp0   x    tail tp0  vbt  vss  sa_core_unit
xtp1a  x    tail tp1  vbt  vss  sa_core_unit
xtp1b  x    tail tp1  vbt  vss  sa_core_unit
xtp2a  x    tail tp2  vbt  vss  sa_core_unit
xtp2b  x    tail tp2  vbt  vss  sa_core_unit
xtp2c  x    tail tp2  vbt  vss  sa_core_unit
xtp2d  x    tail tp2  vbt  vss  sa_core_unit
xtp3a  x    tail tp3  vbt  vss  sa_core_unit
xtp3b  x    tail tp3  vbt  vss  sa_core_unit
xtp3c  x    tail tp3  vbt  vss  sa_core_unit
xtp3d  x    tail tp3  vbt  vss  sa_core_unit
xtp3e  x    tail tp3  vbt  vss  sa_core_unit
xtp3f  x    tail tp3  vbt  vss  sa_core_unit
xtp3g  x    tail tp3  vbt  vss  sa_core_unit
xtp3h  x    tail tp3  vbt  vss  sa_core_unit
xhp    x    tail hp  vbt  vss  sa_core_half

* ---- Trim array, dlb side, moves the offset up -------------------------------
xtn0   xb   tail tn0  vbt  vss  sa_core_unit
xtn1a  xb   tail tn1  vbt  vss  sa_core_unit
xtn1b  xb   tail tn1  vbt  vss  sa_core_unit
xtn2a  xb   tail tn2  vbt  vss  sa_core_unit
xtn2b  xb   tail tn2  vbt  vss  sa_core_unit
xtn2c  xb   tail tn2  vbt  vss  sa_core_unit
xtn2d  xb   tail tn2  vbt  vss  sa_core_unit
xtn3a  xb   tail tn3  vbt  vss  sa_core_unit
xtn3b  xb   tail tn3  vbt  vss  sa_core_unit
xtn3c  xb   tail tn3  vbt  vss  sa_core_unit
xtn3d  xb   tail tn3  vbt  vss  sa_core_unit
xtn3e  xb   tail tn3  vbt  vss  sa_core_unit
xtn3f  xb   tail tn3  vbt  vss  sa_core_unit
xtn3g  xb   tail tn3  vbt  vss  sa_core_unit
xtn3h  xb   tail tn3  vbt  vss  sa_core_unit
xhn    xb   tail hn  vbt  vss  sa_core_half

* ---- Wire load estimates -----------------------------------------------------
cwa   sa   vss  0.5f  $ latch node, ~5 um
cwab  sab  vss  0.5f  $ latch node, ~5 um
cwo   out  vss  2f    $ to outlatch, ~20 um
cwob  outb vss  2f    $ to outlatch, ~20 um
cwx   x    vss  1f    $ trim array strap, ~10 um
cwxb  xb   vss  1f    $ trim array strap, ~10 um
cwt   tail vss  1f    $ trim array strap, ~10 um

.ends sa_core
