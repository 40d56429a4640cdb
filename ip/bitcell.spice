* ==============================================================================
* bitcell.spice: six-transistor SRAM cell on the kit's SRAM devices
* ==============================================================================
* Storage node q sits on the bl side: q = 1 stores a 1 and reads v(bl) > v(blb).
* Every width is the single bin of its SRAM device. The pull-ups use
* special_pfet_latch, as the kit's own SRAM macros do.

.subckt bitcell bl blb wl vdd vss

* ---- access ------------------------------------------------------------------
* bitline contact shared with the mirrored row: half of it counted here
xpass_q   bl   wl  q    vss  sky130_fd_pr__special_nfet_pass
+ w=0.14 l=0.15  ad=0.020 as=0.028 pd=0.42 ps=0.54
xpass_qb  blb  wl  qb   vss  sky130_fd_pr__special_nfet_pass
+ w=0.14 l=0.15  ad=0.020 as=0.028 pd=0.42 ps=0.54

* ---- latch -------------------------------------------------------------------
* pull-down 1.5x the pass device: read stability
xdown_q   q    qb  vss  vss  sky130_fd_pr__special_nfet_latch
+ w=0.21 l=0.15  ad=0.053 as=0.030 pd=0.72 ps=0.50
xdown_qb  qb   q   vss  vss  sky130_fd_pr__special_nfet_latch
+ w=0.21 l=0.15  ad=0.053 as=0.030 pd=0.72 ps=0.50

* weakest device of the cell: writability
xup_q     q    qb  vdd  vdd  sky130_fd_pr__special_pfet_latch
+ w=0.14 l=0.15  ad=0.035 as=0.020 pd=0.64 ps=0.42
xup_qb    qb   q   vdd  vdd  sky130_fd_pr__special_pfet_latch
+ w=0.14 l=0.15  ad=0.035 as=0.020 pd=0.64 ps=0.42

* ---- wire load ---------------------------------------------------------------
* cell 1.2 um wide x 1.58 um tall, about 0.2 fF/um of metal
cwire_bl  bl   vss  0.32f
cwire_blb blb  vss  0.32f
cwire_wl  wl   vss  0.24f

.ends bitcell
