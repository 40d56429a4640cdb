* ==============================================================================
* sae_chain.spice: sense-enable delay from sae_in to se
* ==============================================================================
* Six inverters; only the rising edge of se times the read. Stages 1, 3 and 5
* pull down through a long NMOS into a gate load, so that edge's delay is set
* by NMOS current, as the cell's bitline discharge is: the margin tracks fs/sf.
* Stages 2, 4 and 6 rise fast through wide PMOS, and the falling edge of se
* (SA reset) passes the slow stages through their PMOS, about twice as fast.
* Delay: 3 slow falls of C_load x vdd/2 / I_dly, C_load (next gate, cap NMOS,
* junctions) ~4 fF, I_dly of a 0.42/0.25 NMOS: ~0.08 ns each, plus 3 fast
* rises: ~0.35 ns from sae_in to se at tt. That leaves 200 mV of bitline
* differential at fs_hot and keeps the wordline, which se ends, short enough
* for the supply current.
* Tune with ldly (all delay stages), wcap (extra gate load), or by adding pairs.

.subckt sae_chain in se vdd vss
.param ldly = 0.25  wcap = 1.0

* ---- Stage 1: slow fall ------------------------------------------------------
xp1   n1   in   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15   ad=0.244 as=0.244 pd=2.26 ps=2.26  $ fast reset
xn1   n1   in   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l={ldly} ad=0.122 as=0.122 pd=1.42 ps=1.42  $ delay current
xc1   vss  n1   vss  vss  sky130_fd_pr__nfet_01v8 w={wcap} l=0.50   ad={wcap*0.29} as={wcap*0.29} pd={2*wcap+0.58} ps={2*wcap+0.58}  $ gate load

* ---- Stage 2: fast rise ------------------------------------------------------
xp2   n2   n1   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15   ad=0.244 as=0.244 pd=2.26 ps=2.26  $ fast rise
xn2   n2   n1   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15   ad=0.122 as=0.122 pd=1.42 ps=1.42  $ reset path

* ---- Stage 3: slow fall ------------------------------------------------------
xp3   n3   n2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15   ad=0.244 as=0.244 pd=2.26 ps=2.26  $ fast reset
xn3   n3   n2   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l={ldly} ad=0.122 as=0.122 pd=1.42 ps=1.42  $ delay current
xc3   vss  n3   vss  vss  sky130_fd_pr__nfet_01v8 w={wcap} l=0.50   ad={wcap*0.29} as={wcap*0.29} pd={2*wcap+0.58} ps={2*wcap+0.58}  $ gate load

* ---- Stage 4: fast rise ------------------------------------------------------
xp4   n4   n3   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15   ad=0.244 as=0.244 pd=2.26 ps=2.26  $ fast rise
xn4   n4   n3   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15   ad=0.122 as=0.122 pd=1.42 ps=1.42  $ reset path

* ---- Stage 5: slow fall ------------------------------------------------------
xp5   n5   n4   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15   ad=0.365 as=0.365 pd=3.10 ps=3.10  $ fast reset
xn5   n5   n4   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l={ldly} ad=0.122 as=0.122 pd=1.42 ps=1.42  $ delay current
xc5   vss  n5   vss  vss  sky130_fd_pr__nfet_01v8 w={wcap} l=0.50   ad={wcap*0.29} as={wcap*0.29} pd={2*wcap+0.58} ps={2*wcap+0.58}  $ gate load

* ---- Stage 6: driver of the SA tail gate (~5 fF) and ctrl --------------------
xp6   se   n5   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15   ad=0.580 as=0.580 pd=4.58 ps=4.58  $ sharp se rise
xn6   se   n5   vss  vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15   ad=0.290 as=0.290 pd=2.58 ps=2.58  $ SA reset edge

* ---- Wire load estimates -----------------------------------------------------
cse   se   vss  2f                                                                                   $ se to SA and ctrl, ~40 um

.ends sae_chain
