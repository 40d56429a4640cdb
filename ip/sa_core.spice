* ==============================================================================
* sa_core.spice: current-latched sense amplifier with offset trim
* ==============================================================================
* Trim cells hang from an internal node to the tail, so they conduct only while
* se is high. Current device above, code switch below: the internal node sees
* the same device capacitance at every code.
* Diffusions: contacted 0.29 um long, shared stack node 0.21 um long.

* ---- Trim unit: one current cell ---------------------------------------------
.subckt sa_core_unit node tail bit vbt vss
xc    node vbt  mid  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=1.26  $ short: carries current within the decision
xs    mid  bit  tail vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.088 as=0.122 pd=1.26 ps=1.42  $ minimum switch
.ends sa_core_unit

* ---- Trim half unit: two current devices in series ---------------------------
.subckt sa_core_half node tail bit vbt vss
xc1   node vbt  mid1 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=1.26  $ stack of 2: half the unit
xc2   mid1 vbt  mid2 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.088 as=0.088 pd=1.26 ps=1.26  $ stack of 2: half the unit
xs    mid2 bit  tail vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.088 as=0.122 pd=1.26 ps=1.42  $ minimum switch
.ends sa_core_half

.subckt sa_core dl dlb se out outb tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 hp hn vdd vss

* ---- Precharge ---------------------------------------------------------------
xpc1  out  se   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ off in evaluation, speed only
xpc2  outb se   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ off in evaluation, speed only

* ---- Latch -------------------------------------------------------------------
xpl1  out  outb vdd  vdd  sky130_fd_pr__pfet_01v8     w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ sigma(Vt) 10.7 mV, on only late
xpl2  outb out  vdd  vdd  sky130_fd_pr__pfet_01v8     w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ sigma(Vt) 10.7 mV, on only late
xnl1  out  outb x    vss  sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ widened: sigma(Vt) 10 mV
xnl2  outb out  xb   vss  sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ widened: sigma(Vt) 10 mV

* ---- Input pair and tail -----------------------------------------------------
xin1  x    dl   tail vss  sky130_fd_pr__nfet_01v8     w=1.40 l=0.70 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ long: sigma(Vt) 3.4 mV, ~9 fF gate
xin2  xb   dlb  tail vss  sky130_fd_pr__nfet_01v8     w=1.40 l=0.70 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ long: sigma(Vt) 3.4 mV, ~9 fF gate
xtl   tail se   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58  $ common mode, sets speed

* ---- Trim bias ---------------------------------------------------------------
xr1   vdd  r1   vss       sky130_fd_pr__res_high_po   w=0.35 l=60.0                                   $ sets replica current
xr2   r1   r2   vss       sky130_fd_pr__res_high_po   w=0.35 l=60.0                                   $ sets replica current
xr3   r2   r3   vss       sky130_fd_pr__res_high_po   w=0.35 l=60.0                                   $ sets replica current
xr4   r3   vbt  vss       sky130_fd_pr__res_high_po   w=0.35 l=60.0                                   $ sets replica current
xrep1  vbt  vbt  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ diode replica of the unit
xrep2  vbt  vbt  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ diode replica of the unit
xrep3  vbt  vbt  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ diode replica of the unit
xrep4  vbt  vbt  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ diode replica of the unit
xdec  vss  vbt  vss  vss  sky130_fd_pr__nfet_01v8     w=4.00 l=4.00 ad=1.160 as=1.160 pd=8.58 ps=8.58  $ ~140 fF, holds vbt in evaluation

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
cwo   out  vss  2f    $ latch to outlatch, ~20 um
cwob  outb vss  2f    $ latch to outlatch, ~20 um
cwx   x    vss  1f    $ trim array strap, ~10 um
cwxb  xb   vss  1f    $ trim array strap, ~10 um
cwt   tail vss  1f    $ trim array strap, ~10 um

.ends sa_core
