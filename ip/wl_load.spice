* ==============================================================================
* wl_load.spice: one row of fifteen more columns, lumped
* ==============================================================================
* Each side is the pass device and the holding latch device of 15 cells in
* parallel, all storing 0 (q low, qb high). The lbl side discharges its
* precharged bitline as a half-selected row does; the lblb side sits at vdd.
* Neither side has a path from vdd to vss while the wordline is high.

.subckt wl_load wl lbl lblb vdd vss

* ---- access, 15 columns ------------------------------------------------------
* mult sets the mismatch draw of 15 devices; m repeats the kit device
xpass_q   lbl   wl   q    vss  sky130_fd_pr__special_nfet_pass
+ w=0.14 l=0.15  ad=0.020 as=0.028 pd=0.42 ps=0.54  mult=15 m=15
xpass_qb  lblb  wl   qb   vss  sky130_fd_pr__special_nfet_pass
+ w=0.14 l=0.15  ad=0.020 as=0.028 pd=0.42 ps=0.54  mult=15 m=15

* ---- stored data, 15 columns -------------------------------------------------
* on pull-down holds q low
xdown_q   q     vdd  vss  vss  sky130_fd_pr__special_nfet_latch
+ w=0.21 l=0.15  ad=0.053 as=0.030 pd=0.72 ps=0.50  mult=15 m=15
* on pull-up holds qb high
xup_qb    qb    vss  vdd  vdd  sky130_fd_pr__special_pfet_latch
+ w=0.14 l=0.15  ad=0.035 as=0.020 pd=0.64 ps=0.42  mult=15 m=15

* ---- wire load ---------------------------------------------------------------
* 15 cells x 1.2 um of wordline at about 0.2 fF/um
cwire_wl  wl    vss  3.6f

.ends wl_load
