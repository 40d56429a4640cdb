* ==============================================================================
* wldrv.spice: wordline driver, NAND2 and inverter
* ==============================================================================

.subckt wldrv rs wl_en wl vdd vss

* ---- NAND2 -------------------------------------------------------------------
* stacked pull-down widened: its fall starts the wordline rise
xnand_a   wlb   wl_en  mid   vss  sky130_fd_pr__nfet_01v8
+ w=1.00 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_b   mid   rs     vss   vss  sky130_fd_pr__nfet_01v8
+ w=1.00 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_pa  wlb   wl_en  vdd   vdd  sky130_fd_pr__pfet_01v8
+ w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26
xnand_pb  wlb   rs     vdd   vdd  sky130_fd_pr__pfet_01v8
+ w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- wordline inverter -------------------------------------------------------
* pull-up: 32 pass gates and 40 um of wire, about 20 fF, in
* 120 ps from wl_en at ss_cold
xout_p    wl    wlb    vdd   vdd  sky130_fd_pr__pfet_01v8
+ w=3.00 l=0.15  ad=0.87 as=0.87 pd=6.58 ps=6.58
* pull-down: the wordline's fall ends the bitlines' swing
xout_n    wl    wlb    vss   vss  sky130_fd_pr__nfet_01v8
+ w=2.00 l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends wldrv
