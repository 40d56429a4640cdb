* ==============================================================================
* precharge.spice: bitline precharge and equalize
* ==============================================================================

.subckt precharge bl blb pre_b eq_b vdd

* ---- precharge ---------------------------------------------------------------
* a written 40 fF line to within 50 mV of vdd in about 1.2 ns at ss_cold
xpre_bl   bl    pre_b  vdd   vdd  sky130_fd_pr__pfet_01v8
+ w=1.00 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_blb  blb   pre_b  vdd   vdd  sky130_fd_pr__pfet_01v8
+ w=1.00 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- equalize ----------------------------------------------------------------
* half width: it only evens out what the precharge leaves
xeq       bl    eq_b   blb   vdd  sky130_fd_pr__pfet_01v8
+ w=0.50 l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends precharge
