* ==============================================================================
* sa_core.spice: current-latched sense amplifier with offset trim
* ==============================================================================
* Trim current must reach x/xb as current, not as channel charge: a current
* device that turns on at se gives up part of its channel charge through its
* drain, which lifts the node it should pull down. With units of ~0.3 uA that
* charge outweighs the current unless the channel transit time is a few ps.
* Nor may a code change turn a current device on or off: its gate charge then
* moves vbt, which settles in ~10 ns, longer than the search gives it. So every
* current device conducts all the time, and its bit only steers it between the
* two sides (cascode switches: either side sees the same capacitance at every
* code). A step moves one unit from one side to the other: 2 x I_unit.
* The steered current lands on ma/mb, which a cascode holds (below).
* Diffusions: contacted 0.29 um long, shared stack node 0.21 um long.

* ---- Trim unit: current device, steered to own side when bit is high --------
.subckt sa_core_unit own other bit bitb vbt vss
xc    d     vbt  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2.00 ad=0.088 as=0.122 pd=1.26 ps=1.42  $ always on: sigma(Vt) 6.2 mV, I ~11%
xso   own   bit  d    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=1.26  $ steer, cascode: own side
xsx   other bitb d    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=1.26  $ steer, cascode: other side
.ends sa_core_unit

* ---- Trim half unit: one device of twice the length --------------------------
.subckt sa_core_half own other bit bitb vbt vss
xc    d     vbt  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4.00 ad=0.088 as=0.122 pd=1.26 ps=1.42  $ half the unit current
xso   own   bit  d    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=1.26  $ steer, cascode: own side
xsx   other bitb d    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=1.26  $ steer, cascode: other side
.ends sa_core_half

.subckt sa_core dl dlb se out outb tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 hp hn vbt vdd vss

* ---- Precharge ---------------------------------------------------------------
* x/xb are reset too: left where the last decision put them, they biased the
* next decision by ~1 mV each way (2 mV change in the flip point).
xpc1  sa   se   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ off in evaluation: speed only
xpc2  sab  se   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ off in evaluation: speed only
xpx1  x    se   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ resets x and feeds ka in precharge; 0.42 left x 25 mV low after 2.2 ns: memory
xpx2  xb   se   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ resets xb and feeds kb in precharge; 0.42 left xb 25 mV low after 2.2 ns: memory

* ---- Latch -------------------------------------------------------------------
xpl1  sa   sab  vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58  $ 13 mV x 0.07: conducts only after split; 2 um slowed the common-mode fall
xpl2  sab  sa   vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58  $ 13 mV x 0.07: conducts only after split; 2 um slowed the common-mode fall
xnl1  sa   sab  x    vss  sky130_fd_pr__nfet_01v8_lvt w=8.00 l=0.20 ad=2.320 as=2.320 pd=16.6 ps=16.6  $ area at short length: sigma(Vt) 4.3 mV against 5.5 at 4/0.25, more current in regeneration
xnl2  sab  sa   xb   vss  sky130_fd_pr__nfet_01v8_lvt w=8.00 l=0.20 ad=2.320 as=2.320 pd=16.6 ps=16.6  $ area at short length: sigma(Vt) 4.3 mV against 5.5 at 4/0.25, more current in regeneration

* ---- Input pair and tail -----------------------------------------------------
xin1  x    dl   tail vss  sky130_fd_pr__nfet_01v8     w=2.60 l=0.70 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ L 0.7: at 1.0 the channel charge it takes from the floating data lines at se cut a 50 mV split to 34 mV (ss, 125 C: 690 against 516 ps)
xin2  xb   dlb  tail vss  sky130_fd_pr__nfet_01v8     w=2.60 l=0.70 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ L 0.7: at 1.0 the channel charge it takes from the floating data lines at se cut a 50 mV split to 34 mV (ss, 125 C: 690 against 516 ps)
xpt   tail se   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ tail to vdd in precharge: floating, it rose to another level after 5 ns than after 1 us
xtl   tail se   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=16.0 l=0.15 ad=4.640 as=4.640 pd=32.6 ps=32.6  $ common mode: speed only; 4 um was about 50 ps slower drawn at ss_cold, 125 C

* ---- Output buffers ----------------------------------------------------------
* Both latch nodes dip together before they part. The first stage switches
* near 0.7 V, below that dip, and keeps the output latch's Miller kick, which
* depends on the state it holds, off the latch nodes: unbuffered, it moved the
* offset by more than 20 mV with the held state.
xbn1  sai  sa   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ lvt: same low threshold as 1.6 um regular, less load on sa
xbp1  sai  sa   vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.60 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78  $ threshold ~0.7 V, below the dip
xbn2  sabi sab  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ lvt: same low threshold as 1.6 um regular, less load on sa
xbp2  sabi sab  vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.60 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78  $ threshold ~0.7 V, below the dip
xbn3  out  sai  vss  vss  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10  $ skewed: drives the measured falling edge
xbp3  out  sai  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ skewed: rises in precharge, time to spare
xbn4  outb sabi vss  vss  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10  $ skewed: drives the measured falling edge
xbp4  outb sabi vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ skewed: rises in precharge, time to spare

* ---- Trim summing nodes: held by a cascode a side ----------------------------
* ma/mb carry the 32 steering drains of a side and their wiring (~25 fF). An
* always-on cascode holds them near vdd - Vgs, so the trim reaches x as
* current and ma's charge stays off x. Only the small node ka moves with x.
* Once either latch node has fallen (sai or sabi high), ka is fed from vdd
* instead of x: with the feed left on, x's fall to ground cut it off and ma
* drooped by ~160 mV in every decision, and its slow recovery (~0.5 ns time
* constant at the units' current) became memory.
xea   ka   dn   x    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ feed from x: minimum, carries only the trim current
xeb   kb   dn   xb   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ feed from xb: minimum, carries only the trim current
xca   ka   dnb  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ feed from vdd after the decision: minimum
xcb   kb   dnb  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ feed from vdd after the decision: minimum
xka   ka   vdd  ma   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ cascode: its Vt moves ma's level only
xkb   kb   vdd  mb   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ cascode: its Vt moves mb's level only

* ---- Decision made: NOR of the first buffer outputs --------------------------
xdn1  dnb  sai  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ nor: minimum load on sai
xdn2  dnb  sabi vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ nor: minimum load on sabi
xdp1  dnp  sai  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.140 pd=2.26 ps=1.34  $ nor
xdp2  dnb  sabi dnp  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.140 pd=2.26 ps=1.34  $ nor
xdi1  dn   dnb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ inverter
xdi2  dn   dnb  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ inverter

* ---- Code complements --------------------------------------------------------
xitp0n tp0b tp0  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ complement
xitp0p tp0b tp0  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ complement
xitp1n tp1b tp1  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ complement
xitp1p tp1b tp1  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ complement
xitp2n tp2b tp2  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ complement
xitp2p tp2b tp2  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ complement
xitp3n tp3b tp3  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ complement
xitp3p tp3b tp3  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ complement
xitn0n tn0b tn0  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ complement
xitn0p tn0b tn0  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ complement
xitn1n tn1b tn1  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ complement
xitn1p tn1b tn1  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ complement
xitn2n tn2b tn2  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ complement
xitn2p tn2b tn2  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ complement
xitn3n tn3b tn3  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ complement
xitn3p tn3b tn3  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ complement
xihpn  hpb  hp   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ complement
xihpp  hpb  hp   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ complement
xihnn  hnb  hn   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ complement
xihnp  hnb  hn   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ complement

* ---- Trim array, dl side, moves the offset down ------------------------------
xtp0   ma   mb   tp0  tp0b  vbt  vss  sa_core_unit
xtp1a  ma   mb   tp1  tp1b  vbt  vss  sa_core_unit
xtp1b  ma   mb   tp1  tp1b  vbt  vss  sa_core_unit
xtp2a  ma   mb   tp2  tp2b  vbt  vss  sa_core_unit
xtp2b  ma   mb   tp2  tp2b  vbt  vss  sa_core_unit
xtp2c  ma   mb   tp2  tp2b  vbt  vss  sa_core_unit
xtp2d  ma   mb   tp2  tp2b  vbt  vss  sa_core_unit
xtp3a  ma   mb   tp3  tp3b  vbt  vss  sa_core_unit
xtp3b  ma   mb   tp3  tp3b  vbt  vss  sa_core_unit
xtp3c  ma   mb   tp3  tp3b  vbt  vss  sa_core_unit
xtp3d  ma   mb   tp3  tp3b  vbt  vss  sa_core_unit
xtp3e  ma   mb   tp3  tp3b  vbt  vss  sa_core_unit
xtp3f  ma   mb   tp3  tp3b  vbt  vss  sa_core_unit
xtp3g  ma   mb   tp3  tp3b  vbt  vss  sa_core_unit
xtp3h  ma   mb   tp3  tp3b  vbt  vss  sa_core_unit
xhp    ma   mb   hp   hpb   vbt  vss  sa_core_half

* ---- Trim array, dlb side, moves the offset up -------------------------------
xtn0   mb   ma   tn0  tn0b  vbt  vss  sa_core_unit
xtn1a  mb   ma   tn1  tn1b  vbt  vss  sa_core_unit
xtn1b  mb   ma   tn1  tn1b  vbt  vss  sa_core_unit
xtn2a  mb   ma   tn2  tn2b  vbt  vss  sa_core_unit
xtn2b  mb   ma   tn2  tn2b  vbt  vss  sa_core_unit
xtn2c  mb   ma   tn2  tn2b  vbt  vss  sa_core_unit
xtn2d  mb   ma   tn2  tn2b  vbt  vss  sa_core_unit
xtn3a  mb   ma   tn3  tn3b  vbt  vss  sa_core_unit
xtn3b  mb   ma   tn3  tn3b  vbt  vss  sa_core_unit
xtn3c  mb   ma   tn3  tn3b  vbt  vss  sa_core_unit
xtn3d  mb   ma   tn3  tn3b  vbt  vss  sa_core_unit
xtn3e  mb   ma   tn3  tn3b  vbt  vss  sa_core_unit
xtn3f  mb   ma   tn3  tn3b  vbt  vss  sa_core_unit
xtn3g  mb   ma   tn3  tn3b  vbt  vss  sa_core_unit
xtn3h  mb   ma   tn3  tn3b  vbt  vss  sa_core_unit
xhn    mb   ma   hn   hnb   vbt  vss  sa_core_half

* ---- Wiring ------------------------------------------------------------------
* None here: every bench simulates the drawn core's extracted netlist
* (build/layout/sa_core.gds), which carries its wiring (caps bench: about 5 fF
* on x and sa, 8.8 fF on ma). The wire to the output latch is the column's.

.ends sa_core
