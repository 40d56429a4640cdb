* ==============================================================================
* precharge.spice: bitline precharge and equalize
* ==============================================================================

.subckt precharge bl blb pre_b eq_b vdd

* ---- precharge ---------------------------------------------------------------
* a written 40 fF line to within 50 mV of vdd in about 2 ns at ss_cold, well
* inside the 5 ns low half cycle
xpre_bl   bl    pre_b  vdd   vdd  sky130_fd_pr__pfet_01v8
+ w=0.60 l=0.15  ad=0.17 as=0.17 pd=1.78 ps=1.78
xpre_blb  blb   pre_b  vdd   vdd  sky130_fd_pr__pfet_01v8
+ w=0.60 l=0.15  ad=0.17 as=0.17 pd=1.78 ps=1.78

* ---- equalize ----------------------------------------------------------------
* half width: it only evens out what the precharge leaves
xeq       bl    eq_b   blb   vdd  sky130_fd_pr__pfet_01v8
+ w=0.50 l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends precharge
