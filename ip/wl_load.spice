* ==============================================================================
* wl_load.spice: one row's access gates of fifteen more columns
* ==============================================================================
* A wordline load only, as the specification defines the other columns: the
* pass devices of 15 cells on each side, their bitline and storage nodes at
* vss. The wordline sees their full channel capacitance once they invert,
* more than a real half-selected cell gives, and no current flows.

.subckt wl_load wl vss

* ---- access gates, 15 columns ------------------------------------------------
* mult sets the mismatch draw of 15 devices; m repeats the kit device
xpass_q   vss   wl   vss  vss  sky130_fd_pr__special_nfet_pass
+ w=0.14 l=0.15  ad=0.020 as=0.028 pd=0.42 ps=0.54  mult=15 m=15
xpass_qb  vss   wl   vss  vss  sky130_fd_pr__special_nfet_pass
+ w=0.14 l=0.15  ad=0.020 as=0.028 pd=0.42 ps=0.54  mult=15 m=15

* ---- wire load ---------------------------------------------------------------
* 15 cells x 1.2 um of wordline at about 0.2 fF/um
cwire_wl  wl    vss  3.6f

.ends wl_load
