* ==============================================================================
* outlatch.spice: NAND SR latch holding the SA decision
* ==============================================================================
* out  falling sets   dout = 1 (v(dl) > v(dlb) won)
* outb falling resets dout = 0
* Both inputs idle high (the SA precharges them); each sees one NAND input, so
* the SA's two outputs carry equal load.
* Set path:   out -> q (NAND pull-up) -> qb (NAND pull-down) -> dout: 3 stages.
* Reset path: outb -> qb (NAND pull-up) -> dout: 2 stages.
* Diffusions: contacted 0.29 um long, shared stack node 0.21 um long.

.subckt outlatch out outb dout vdd vss

* ---- Set NAND: q = !(out & qb) ----------------------------------------------
xps1  q    out  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.50 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ set edge, fast rise
xps2  q    qb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ hold only
xns1  q    out  ns   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.176 pd=2.26 ps=2.10  $ stack of 2
xns2  ns   qb   vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.176 as=0.244 pd=2.10 ps=2.26  $ stack of 2

* ---- Reset NAND: qb = !(outb & q) --------------------------------------------
xpr1  qb   outb vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.50 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ mirror of set side
xpr2  qb   q    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ hold only
xnr1  qb   outb nr   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.176 pd=2.26 ps=2.10  $ stack of 2
xnr2  nr   q    vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.176 as=0.244 pd=2.10 ps=2.26  $ set path pull-down

* ---- Balance load on q (matches the buffer on qb) ----------------------------
xpd   qd   q    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ dummy, equal q/qb load
xnd   qd   q    vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ dummy, equal q/qb load

* ---- Output buffer: dout = !qb -----------------------------------------------
xpo   dout qb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ 2x nmos, ~5 fF + logic
xno   dout qb   vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ ~5 fF + logic input

* ---- Wire load estimates -----------------------------------------------------
cq    q    vss  0.5f                                                                              $ latch wire, ~10 um
cqb   qb   vss  0.5f                                                                              $ latch wire, ~10 um

.ends outlatch
