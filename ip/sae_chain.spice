* ==============================================================================
* sae_chain.spice: sense-enable delay from sae_in to se
* ==============================================================================
* Six inverters; only the rising edge of se times the read. Stages 1, 3 and 5
* pull down through a long NMOS into the next gate alone, so that edge's delay
* is set by NMOS current, as the cell's bitline discharge is: the margin tracks
* fs/sf. Stages 2, 4 and 6 rise through a PMOS and reset through a weak, long
* NMOS: while their input crawls down, that NMOS bounds the current through
* both devices, which was most of the chain's supply current with plain
* inverters. The falling edge of se (SA reset) has the 5 ns low half cycle.
* Delay: 3 slow falls of C_node x vdd/2 / I_dly, C_node (next gate and
* junctions) ~4 fF, I_dly of a 0.42 um NMOS ldly long, plus 3 fast rises.
* Tune with ldly (all delay stages) or by adding pairs.

.subckt sae_chain in se vdd vss
.param ldly = 0.47  lrst = 0.30

* ---- Stage 1: slow fall ------------------------------------------------------
xp1   n1   in   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15   ad=0.244 as=0.244 pd=2.26 ps=2.26  $ fast reset
xn1   n1   in   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l={ldly} ad=0.122 as=0.122 pd=1.42 ps=1.42  $ delay current

* ---- Stage 2: fast rise ------------------------------------------------------
xp2   n2   n1   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15   ad=0.244 as=0.244 pd=2.26 ps=2.26  $ fast rise
xn2   n2   n1   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l={lrst} ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak: bounds crowbar

* ---- Stage 3: slow fall ------------------------------------------------------
xp3   n3   n2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15   ad=0.244 as=0.244 pd=2.26 ps=2.26  $ fast reset
xn3   n3   n2   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l={ldly} ad=0.122 as=0.122 pd=1.42 ps=1.42  $ delay current

* ---- Stage 4: fast rise ------------------------------------------------------
xp4   n4   n3   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15   ad=0.244 as=0.244 pd=2.26 ps=2.26  $ fast rise
xn4   n4   n3   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l={lrst} ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak: bounds crowbar

* ---- Stage 5: slow fall ------------------------------------------------------
xp5   n5   n4   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15   ad=0.244 as=0.244 pd=2.26 ps=2.26  $ fast reset
xn5   n5   n4   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l={ldly} ad=0.122 as=0.122 pd=1.42 ps=1.42  $ delay current

* ---- Stage 6: driver of the SA's se gates (~38 fF) and ctrl's (~8 fF) --------
xp6   se   n5   vdd  vdd  sky130_fd_pr__pfet_01v8 w=6.00 l=0.15   ad=1.740 as=1.740 pd=12.6 ps=12.6  $ sharp se rise; 3 um with the 16 um tail let the bitline swing 1.69 V
xn6   se   n5   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l={lrst} ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak: SA reset has 5 ns

* ---- Wire load estimates -----------------------------------------------------
cse   se   vss  2f                                                                                   $ se to SA and ctrl, ~40 um

.ends sae_chain
