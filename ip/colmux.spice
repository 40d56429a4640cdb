* ==============================================================================
* colmux.spice: 2:1 transmission-gate column mux and write driver
* ==============================================================================
* csel = 0 passes column 0 to dl/dlb. With wr_en high, din = 1 pulls dlb low
* (the cell's q goes to 1) and din = 0 pulls dl low.

.subckt colmux bl0 blb0 bl1 blb1 dl dlb csel wr_en din vdd vss

* ---- select and data inverters -----------------------------------------------
xsel_p    csel_b  csel   vdd   vdd  sky130_fd_pr__pfet_01v8
+ w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26
xsel_n    csel_b  csel   vss   vss  sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42
xdin_p    din_b   din    vdd   vdd  sky130_fd_pr__pfet_01v8
+ w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26
xdin_n    din_b   din    vss   vss  sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- column 0 gates ----------------------------------------------------------
* PMOS passes the read near vdd, NMOS the write near 0 V
xtg0_n    bl0   csel_b  dl    vss  sky130_fd_pr__nfet_01v8
+ w=1.00 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_p    bl0   csel    dl    vdd  sky130_fd_pr__pfet_01v8
+ w=1.00 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgb0_n   blb0  csel_b  dlb   vss  sky130_fd_pr__nfet_01v8
+ w=1.00 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgb0_p   blb0  csel    dlb   vdd  sky130_fd_pr__pfet_01v8
+ w=1.00 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- column 1 gates ----------------------------------------------------------
xtg1_n    bl1   csel    dl    vss  sky130_fd_pr__nfet_01v8
+ w=1.00 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg1_p    bl1   csel_b  dl    vdd  sky130_fd_pr__pfet_01v8
+ w=1.00 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgb1_n   blb1  csel    dlb   vss  sky130_fd_pr__nfet_01v8
+ w=1.00 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgb1_p   blb1  csel_b  dlb   vdd  sky130_fd_pr__pfet_01v8
+ w=1.00 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- write driver ------------------------------------------------------------
* stacks at 2x the gate: the cell flips within 150 ps of the wordline at
* fs_hot, 1.62 V
xwr_dl    dl    wr_en  mid_dl   vss  sky130_fd_pr__nfet_01v8
+ w=2.00 l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xwd_dl    mid_dl  din_b  vss    vss  sky130_fd_pr__nfet_01v8
+ w=2.00 l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xwr_dlb   dlb   wr_en  mid_dlb  vss  sky130_fd_pr__nfet_01v8
+ w=2.00 l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xwd_dlb   mid_dlb din  vss    vss  sky130_fd_pr__nfet_01v8
+ w=2.00 l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends colmux
