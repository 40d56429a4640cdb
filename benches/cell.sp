Bit cell write, read disturb and read current through the column mux
* ==============================================================================
* cell.sp: bit cell write, read disturb and read current
* ==============================================================================
* Row 0 of column 0 (xcell) is written 1, read, written 0 and read, through
* the column mux and write driver, one 10 ns cycle each from 10 ns. Its 15
* idle rows store 0, so a read of 1 sees the worst bitline leakage. Beside it,
* static cells give the write trip, the read trip and the read current.

.param rsrc=500 tedge=100p

* ---- supply ------------------------------------------------------------------
vdd   vdd   0      {vdd}
* column 0 precharge supply, its charge gives the bitline capacitance
vpre0 vdd   vpre0n 0

* ---- selected row ------------------------------------------------------------
xdrv   rs wl_en wl vdd 0 wldrv
xcell  bl0 blb0 wl vdd 0 bitcell
xhalf  bl1 blb1 wl vdd 0 bitcell
xload  wl 0 wl_load
* route from the driver to the array, about 20 um
cwl_route wl 0 4f

* ---- idle rows of column 0 ---------------------------------------------------
xidle1  bl0 blb0 0 vdd 0 bitcell
xidle2  bl0 blb0 0 vdd 0 bitcell
xidle3  bl0 blb0 0 vdd 0 bitcell
xidle4  bl0 blb0 0 vdd 0 bitcell
xidle5  bl0 blb0 0 vdd 0 bitcell
xidle6  bl0 blb0 0 vdd 0 bitcell
xidle7  bl0 blb0 0 vdd 0 bitcell
xidle8  bl0 blb0 0 vdd 0 bitcell
xidle9  bl0 blb0 0 vdd 0 bitcell
xidle10 bl0 blb0 0 vdd 0 bitcell
xidle11 bl0 blb0 0 vdd 0 bitcell
xidle12 bl0 blb0 0 vdd 0 bitcell
xidle13 bl0 blb0 0 vdd 0 bitcell
xidle14 bl0 blb0 0 vdd 0 bitcell
xidle15 bl0 blb0 0 vdd 0 bitcell

* ---- idle rows of column 1, lumped -------------------------------------------
* 15 cells x (0.32 fF wire + about 0.1 fF pass junction and overlap)
cbl1  bl1  0 6.3f
cblb1 blb1 0 6.3f

* ---- precharge, mux and write driver -----------------------------------------
xpre0 bl0 blb0 pre_b eq_b vpre0n precharge
xpre1 bl1 blb1 pre_b eq_b vdd    precharge
xmux  bl0 blb0 bl1 blb1 dl dlb csel wr_en din vdd 0 colmux
* sense amplifier input gate and wire, estimate
cdl  dl  0 10f
cdlb dlb 0 10f

* ---- inputs through the driver's resistance ----------------------------------
* wl_en, pre_b and eq_b high for the first half of cycles 1 to 4
vph ph_s 0 pwl(0 0 10n 0 {10n+tedge} {vdd} 15n {vdd} {15n+tedge} 0
+ 20n 0 {20n+tedge} {vdd} 25n {vdd} {25n+tedge} 0
+ 30n 0 {30n+tedge} {vdd} 35n {vdd} {35n+tedge} 0
+ 40n 0 {40n+tedge} {vdd} 45n {vdd} {45n+tedge} 0)
ren   ph_s wl_en {rsrc}
rpre  ph_s pre_b {rsrc}
req   ph_s eq_b  {rsrc}
* wr_en in cycles 1 and 3, din 1 then 0
vwr wr_s 0 pwl(0 0 10n 0 {10n+tedge} {vdd} 15n {vdd} {15n+tedge} 0
+ 30n 0 {30n+tedge} {vdd} 35n {vdd} {35n+tedge} 0)
rwr   wr_s wr_en {rsrc}
vdin din_s 0 pwl(0 0 9.5n 0 {9.5n+tedge} {vdd} 29.5n {vdd} {29.5n+tedge} 0)
rdin  din_s din {rsrc}
vrs rs_s 0 pwl(0 0 9.5n 0 {9.5n+tedge} {vdd})
rrs   rs_s rs {rsrc}
vlow low 0 0
rcsel low csel {rsrc}

* ---- static cells ------------------------------------------------------------
* read current: bitlines held at vdd through ammeters, one cell a value
vrbl0  vdd rbl0  0
vrblb0 vdd rblb0 0
xrd0   rbl0 rblb0 vdd vdd 0 bitcell
vrbl1  vdd rbl1  0
vrblb1 vdd rblb1 0
xrd1   rbl1 rblb1 vdd vdd 0 bitcell

* write trip: the bitline on the 1 side falls slowly with the wordline high
vramp ramp 0 pwl(0 {vdd} 5n {vdd} 45n 0)
xw0   ramp vdd  vdd vdd 0 bitcell
xw1   vdd  ramp vdd vdd 0 bitcell

* read trip: one storage node forced up slowly under read bias
vtq  xtq.q   0 pwl(0 0 5n 0 45n {vdd})
vtqb xtqb.qb 0 pwl(0 0 5n 0 45n {vdd})
xtq   vdd vdd vdd vdd 0 bitcell
xtqb  vdd vdd vdd vdd 0 bitcell

* ---- stored data -------------------------------------------------------------
* column 0 starts discharged: cycle 0 measures its precharge charge
.ic v(bl0)=0 v(blb0)=0 v(dl)=0 v(dlb)=0
.ic v(xcell.q)=0   v(xcell.qb)={vdd} v(xhalf.q)=0 v(xhalf.qb)={vdd}
.ic v(xrd0.q)=0    v(xrd0.qb)={vdd}  v(xrd1.q)={vdd} v(xrd1.qb)=0
.ic v(xw0.q)={vdd} v(xw0.qb)=0       v(xw1.q)=0   v(xw1.qb)={vdd}
.ic v(xidle1.q)=0  v(xidle2.q)=0  v(xidle3.q)=0  v(xidle4.q)=0  v(xidle5.q)=0
.ic v(xidle6.q)=0  v(xidle7.q)=0  v(xidle8.q)=0  v(xidle9.q)=0  v(xidle10.q)=0
.ic v(xidle11.q)=0 v(xidle12.q)=0 v(xidle13.q)=0 v(xidle14.q)=0 v(xidle15.q)=0

.control
set num_threads=1
save v(vdd) v(wl_en) v(wl) v(pre_b) v(bl0) v(blb0) v(dl) v(dlb)
+ v(xcell.q) v(xcell.qb) i(vpre0) i(vrbl0) i(vrblb0) i(vrbl1) i(vrblb1)
+ v(ramp) v(xw0.q) v(xw0.qb) v(xw1.q) v(xw1.qb)
+ v(xtq.q) v(xtq.qb) v(xtqb.q) v(xtqb.qb)
tran 5p 50n

* ---- measurements ------------------------------------------------------------
* Each starts from a sentinel, because a failed meas keeps the old value.
let sup  = v(vdd)[0]
let half = sup/2
let near = sup - 0.05
foreach name t_en2 t_wl1 t_wl2 t_wl3 t_wl4 t_flip1 t_flip0 t_pre1 t_pre3
+ t_rec1 t_rec3 dl2 dlb2 dl4 dlb4 bump1 bump0 q1 qb1 q2 qb2 q3 qb3 q4 qb4
+ trip_w0 trip_w1 trip_q trip_qb i_rbl0 i_rblb0 i_rbl1 i_rblb1 q_pre
  let $name = -1e3
end

meas tran t_en2 when v(wl_en)=$&half rise=1 from=19n to=25n
meas tran t_wl1 when v(wl)=$&half rise=1 from=9n  to=15n
meas tran t_wl2 when v(wl)=$&half rise=1 from=19n to=25n
meas tran t_wl3 when v(wl)=$&half rise=1 from=29n to=35n
meas tran t_wl4 when v(wl)=$&half rise=1 from=39n to=45n

* write: storage nodes cross
meas tran t_flip1 when v(xcell.q)=v(xcell.qb) cross=1 from=10n to=16n
meas tran t_flip0 when v(xcell.q)=v(xcell.qb) cross=1 from=30n to=36n

* state at the end of each cycle
meas tran q1  find v(xcell.q)  at=19.5n
meas tran qb1 find v(xcell.qb) at=19.5n
meas tran q2  find v(xcell.q)  at=29.5n
meas tran qb2 find v(xcell.qb) at=29.5n
meas tran q3  find v(xcell.q)  at=39.5n
meas tran qb3 find v(xcell.qb) at=39.5n
meas tran q4  find v(xcell.q)  at=49.5n
meas tran qb4 find v(xcell.qb) at=49.5n

* read: data line differential 0.5 ns after the wordline, storage node bump
let t_read2 = t_wl2 + 0.5e-9
let t_read4 = t_wl4 + 0.5e-9
meas tran dl2  find v(dl)  at=$&t_read2
meas tran dlb2 find v(dlb) at=$&t_read2
meas tran dl4  find v(dl)  at=$&t_read4
meas tran dlb4 find v(dlb) at=$&t_read4
meas tran bump1 max v(xcell.qb) from=20n to=25n
meas tran bump0 max v(xcell.q)  from=40n to=45n

* precharge recovery after each write
meas tran t_pre1 when v(pre_b)=$&half fall=1 from=14n to=20n
meas tran t_pre3 when v(pre_b)=$&half fall=1 from=34n to=40n
meas tran t_rec1 when v(blb0)=$&near rise=1 from=15n to=20n
meas tran t_rec3 when v(bl0)=$&near  rise=1 from=35n to=40n

* precharge charge in cycle 0, both lines of column 0 rising from 0 V
meas tran q_pre integ i(vpre0) from=0 to=9n

* static cells
meas tran trip_w0 find v(ramp) when v(xw0.q)=v(xw0.qb) cross=1
meas tran trip_w1 find v(ramp) when v(xw1.q)=v(xw1.qb) cross=1
meas tran trip_q  find v(xtq.q)   when v(xtq.q)=v(xtq.qb) cross=1
meas tran trip_qb find v(xtqb.qb) when v(xtqb.q)=v(xtqb.qb) cross=1
meas tran i_rbl0  avg i(vrbl0)  from=2n to=8n
meas tran i_rblb0 avg i(vrblb0) from=2n to=8n
meas tran i_rbl1  avg i(vrbl1)  from=2n to=8n
meas tran i_rblb1 avg i(vrblb1) from=2n to=8n

* ---- checks ------------------------------------------------------------------
let failed = 0
foreach name t_en2 t_wl1 t_wl2 t_wl3 t_wl4 t_flip1 t_flip0 t_pre1 t_pre3
+ t_rec1 t_rec3 dl2 dlb2 dl4 dlb4 bump1 bump0 q1 qb1 q2 qb2 q3 qb3 q4 qb4
+ trip_w0 trip_w1 trip_q trip_qb i_rbl0 i_rblb0 i_rbl1 i_rblb1 q_pre
  if $name < -999
    echo "error: measurement $name failed"
    let failed = failed + 1
  end
end

* a stored bit is right when its nodes are apart by half the supply
let errors = 0
if q1 - qb1 < half
  let errors = errors + 1
end
if q2 - qb2 < half
  let errors = errors + 1
end
if qb3 - q3 < half
  let errors = errors + 1
end
if qb4 - q4 < half
  let errors = errors + 1
end
echo "errors = $&errors"
if failed > 0
  echo "error: $&failed measurements failed"
  quit 1
end

* ---- figures -----------------------------------------------------------------
let wl_rise_ps = (t_wl2 - t_en2)*1e12
let write_ps = (t_flip1 - t_wl1)*1e12
if (t_flip0 - t_wl3)*1e12 > write_ps
  let write_ps = (t_flip0 - t_wl3)*1e12
end
let write_trip_v = trip_w0
if trip_w1 < write_trip_v
  let write_trip_v = trip_w1
end
let disturb_mv = bump1*1e3
if bump0 > bump1
  let disturb_mv = bump0*1e3
end
* the bump on qb is held against the trip with qb forced, on q likewise
let read_margin_mv = (trip_qb - bump1)*1e3
if (trip_q - bump0)*1e3 < read_margin_mv
  let read_margin_mv = (trip_q - bump0)*1e3
end
let read_diff_mv = (dl2 - dlb2)*1e3
if (dlb4 - dl4)*1e3 < read_diff_mv
  let read_diff_mv = (dlb4 - dl4)*1e3
end
* a cell that flips under the held bitlines reads negative
let read_ua = (i_rbl0 - i_rblb0)*1e6
if (i_rblb1 - i_rbl1)*1e6 < read_ua
  let read_ua = (i_rblb1 - i_rbl1)*1e6
end
let recover_ps = (t_rec1 - t_pre1)*1e12
if (t_rec3 - t_pre3)*1e12 > recover_ps
  let recover_ps = (t_rec3 - t_pre3)*1e12
end
let cbl_ff = q_pre/(2*sup)*1e15

echo "wl_rise_ps = $&wl_rise_ps"
echo "write_ps = $&write_ps"
echo "write_trip_v = $&write_trip_v"
echo "disturb_mv = $&disturb_mv"
echo "read_margin_mv = $&read_margin_mv"
echo "read_diff_mv = $&read_diff_mv"
echo "read_ua = $&read_ua"
echo "recover_ps = $&recover_ps"
echo "cbl_ff = $&cbl_ff"
.endc
.end
