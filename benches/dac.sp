dac: sa_core offset against trim code in the column's read path
* ==============================================================================
* dac.sp: offset of sa_core at every trim code, as a read feeds it
* ==============================================================================
* As in decide.sp, the column's own blocks feed the amplifier: no row is
* selected, the bitlines are precharged, released by pre_b and left floating,
* and a current pulse on one bitline of column 0 makes the split before se, as
* a cell does. The split is read at se's 10% point, and each entry's offset is
* bisected in that split. Entries 0..30 are codes -15..+15, entry 31 is hp
* alone and entry 32 hn alone. The calibration table (inputs at vdd, floating
* behind the equalizer) is dac_cal.sp's: the column cannot hold it.

.include $ROOT/ip/bitcell.spice
.include $ROOT/ip/wl_load.spice
.include $ROOT/ip/wldrv.spice
.include $ROOT/ip/precharge.spice
.include $ROOT/ip/colmux.spice
.include $ROOT/ip/trim_bias.spice
.include $ROOT/ip/outlatch.spice
.include $ROOT/ip/sae_chain.spice
.include $ROOT/ip/ctrl.spice
.include $ROOT/ip/array.spice
.include $ROOT/ip/column.spice

.param rsrc = 500 tedge = 100p

* ---- Supply ------------------------------------------------------------------
vsup  vdd   0     {vdd}

* ---- Device under test -------------------------------------------------------
xcol  vdd 0 rs0 rs1 rs2 rs3 rs4 rs5 rs6 rs7 rs8 rs9 rs10 rs11 rs12 rs13 rs14
+ rs15 wle csel we din cal tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 hp hn dout
+ bl0 blb0 bl1 blb1 column_core
cdout dout  0     5f                                      $ search logic input and wire

* ---- One read: wle high at 0.2 ns --------------------------------------------
vwle  wles  0     pulse(0 {vdd} 200p {tedge} {tedge} 4.9n 10n)
rwle  wles  wle   {rsrc}

* ---- Idle inputs: no row, column 0, no write, no calibration -----------------
vlow  low   0     0
rrs0  low   rs0   {rsrc}
rrs1  low   rs1   {rsrc}
rrs2  low   rs2   {rsrc}
rrs3  low   rs3   {rsrc}
rrs4  low   rs4   {rsrc}
rrs5  low   rs5   {rsrc}
rrs6  low   rs6   {rsrc}
rrs7  low   rs7   {rsrc}
rrs8  low   rs8   {rsrc}
rrs9  low   rs9   {rsrc}
rrs10 low   rs10  {rsrc}
rrs11 low   rs11  {rsrc}
rrs12 low   rs12  {rsrc}
rrs13 low   rs13  {rsrc}
rrs14 low   rs14  {rsrc}
rrs15 low   rs15  {rsrc}
rcsel low   csel  {rsrc}
rwe   low   we    {rsrc}
rdin  low   din   {rsrc}
rcal  low   cal   {rsrc}

* ---- Trim code lines: held from the operating point --------------------------
* sar_trim gives each code a whole cycle to settle before the next fire; the
* units' steering nodes take longer than 280 ps.
vtp3  tp3s  0     dc 0
vtp2  tp2s  0     dc 0
vtp1  tp1s  0     dc 0
vtp0  tp0s  0     dc 0
vtn3  tn3s  0     dc 0
vtn2  tn2s  0     dc 0
vtn1  tn1s  0     dc 0
vtn0  tn0s  0     dc 0
vhp   hps   0     dc 0
vhn   hns   0     dc 0
rtp3  tp3s  tp3   {rsrc}
rtp2  tp2s  tp2   {rsrc}
rtp1  tp1s  tp1   {rsrc}
rtp0  tp0s  tp0   {rsrc}
rtn3  tn3s  tn3   {rsrc}
rtn2  tn2s  tn2   {rsrc}
rtn1  tn1s  tn1   {rsrc}
rtn0  tn0s  tn0   {rsrc}
rhp   hps   hp    {rsrc}
rhn   hns   hn    {rsrc}

* ---- Cell current: one bitline pulled down before se -------------------------
* ipl lowers bl0 (dl, negative split), iplb blb0 (dlb, positive split).
ipl   bl0   0     pulse(0 0 400p 20p 20p 200p 20n)
iplb  blb0  0     pulse(0 0 400p 20p 20p 200p 20n)

.control
set num_threads=1
option noinit

* ngspice scales the junction capacitance of the kit's BSIM3v3.2 devices (the
* bit cells') by 1 + tcj (T - tnom) in place at every analysis: at 125 C the
* bitlines' cell junctions grow 7.5% a transient, and the split a current
* makes drifts from one trial to the next. So every transient starts from a
* reset, which rebuilds the circuit from this deck and drops what alter and
* save set: each run sets its sources and saves again.
* Vectors live in the const plot; each analysis's own plot is destroyed after
* its result has been copied out through a variable.
op
let vnow = v(vdd)
set supply = "$&vnow"
destroy all
let vsup  = $supply
let swing = vsup/2
let lvl10 = 0.1*vsup
let lvl50 = 0.5*vsup
let lvl90 = 0.9*vsup

* ---- Window of the cell current and split per unit of current ----------------
* Run 0, without current, gives the window: from 20 ps after pre_b and eq_b
* are both past 90% to 20 ps before se's 10% point. The split at se's 10%
* point is s0 + kp*a for a current a on blb0 and s0 - kn*a for a on bl0;
* runs 1 and 2 put 1.5 fC in the window (about 75 mV on a 20 fF bitline) and
* end just past se's 50% point.
let tstop = 2.5e-9
let tstart = 400e-12
let width = 200e-12
let aref = 0
let gauge = vector(3)
let run = 0
while run lt 3
  reset
  delete all
  save v(xcol.xb.se) v(xcol.xb.pre_b) v(xcol.xb.eq_b) v(xcol.xb.dl) v(xcol.xb.dlb)
  let ap = aref*(run eq 1)
  let an = aref*(run eq 2)
  alter @ipl[pulse]  = [ 0 $&an $&tstart 20p 20p $&width 20n ]
  alter @iplb[pulse] = [ 0 $&ap $&tstart 20p 20p $&width 20n ]
  tran 5p $&tstop
  let tpre = -1
  let teq = -1
  let tse10 = -1
  let tse50 = -1
  let split = 0
  meas tran tpre when v(xcol.xb.pre_b)=$&lvl90 rise=1
  meas tran teq when v(xcol.xb.eq_b)=$&lvl90 rise=1
  meas tran tse10 when v(xcol.xb.se)=$&lvl10 rise=1
  meas tran tse50 when v(xcol.xb.se)=$&lvl50 rise=1
  set tprev = "$&tpre"
  set teqv = "$&teq"
  set tsev = "$&tse10"
  set tse50v = "$&tse50"
  let atse = $tsev
  let dsplit = v(xcol.xb.dl) - v(xcol.xb.dlb)
  meas tran split find dsplit at=$&atse
  set splitv = "$&split"
  destroy all
  if $tprev lt 0
    echo "dac: error: pre_b never rose"
    quit 1
  end
  if $teqv lt 0
    echo "dac: error: eq_b never rose"
    quit 1
  end
  if $tsev lt 0
    echo "dac: error: se never rose"
    quit 1
  end
  if $tse50v lt 0
    echo "dac: error: se never crossed vdd/2"
    quit 1
  end
  if run eq 0
    let tstart = $tprev
    if $teqv gt tstart
      let tstart = $teqv
    end
    let tstart = tstart + 20e-12
    let width = $tsev - 20e-12 - tstart - 20e-12
    let widthps = 1e12*width
    if width lt 40e-12
      echo "dac: error: $&widthps ps between precharge off and se, less than 40"
      quit 1
    end
    let aref = 1.5e-15/width
    let tsehalf = $tse50v
    let tstop = tsehalf + 50e-12
    let tstartps = 1e12*tstart
    let widthps = 1e12*width
    let tse50ps = 1e12*tsehalf
    echo "dac pulse start_ps $&tstartps width_ps $&widthps se50_ps $&tse50ps"
  end
  let gauge[run] = $splitv
  let run = run + 1
end
let s0 = gauge[0]
let kp = (gauge[1] - s0)/aref
let kn = (s0 - gauge[2])/aref
if kp le 0
  echo "dac: error: current on blb0 gave no positive split"
  quit 1
end
if kn le 0
  echo "dac: error: current on bl0 gave no negative split"
  quit 1
end
let s0mv = 1000*s0
let kpmv = 1e-3*kp
let knmv = 1e-3*kn
echo "dac split s0_mv $&s0mv mv_per_ua $&kpmv $&knmv"

* ---- Bisection of every entry ------------------------------------------------
* A trial ends once either output is below a quarter of vdd (a stop
* condition), or tcap after se's 50% point. Near the offset the decision
* takes long, and until the buffers switch the outputs stand slightly apart
* the other way: at ss, -40 C (drawn core) the outputs part 1.2 ns after se's
* 50% point at 2 mV from the offset and 1.4 ns at 0.5 mV, and an end fixed at
* 1.1 ns read the wrong sign there. The two trials 2 mV either side run to
* the end: at sf_hot the losing output dips to half of vdd before it recovers,
* so a full decision can only be judged once both have settled.
let tcap = 3e-9
let tend = tsehalf + tcap
let lvl25 = 0.25*vsup

* Code 0 first, over +/-64 mV; then up to +15, each code from the one below
* over 4 mV below to 12 mV above it (a step is 2 to 5 mV); then down to -15,
* mirrored; then hp and hn alone, 8 mV either side of code 0. Each bracket
* halves to 0.0625 mV. The current for a split comes from the gauge, and the
* offset is the mean of the splits read at se's 10% point in the last trials
* either side of it.
let vos = vector(33)*0
let step = 0
while step lt 33
  let entry = 15
  let base = 0
  let below = 0.064
  let above = 0.064
  let nbis = 11
  if step ge 1
    let entry = 15 + step
    let below = 0.004
    let above = 0.012
    let nbis = 8
  end
  if step ge 16
    let entry = 30 - step
    let below = 0.012
    let above = 0.004
  end
  if step ge 31
    let entry = step
    let below = 0.008
    let above = 0.008
  end
  if entry gt 15
    if entry le 30
      let base = vos[entry - 1]
    end
  end
  if entry lt 15
    let base = vos[entry + 1]
  end
  if entry gt 30
    let base = vos[15]
  end
  let code = entry - 15
  let hpon = 0
  let hnon = 0
  if entry gt 30
    let code = 0
    let hpon = entry eq 31
    let hnon = entry eq 32
  end
  let pos  = code*(code gt 0)
  let neg  = -code*(code lt 0)
  let ltp3 = vsup*(floor(neg/8) - 2*floor(neg/16))
  let ltp2 = vsup*(floor(neg/4) - 2*floor(neg/8))
  let ltp1 = vsup*(floor(neg/2) - 2*floor(neg/4))
  let ltp0 = vsup*(neg - 2*floor(neg/2))
  let ltn3 = vsup*(floor(pos/8) - 2*floor(pos/16))
  let ltn2 = vsup*(floor(pos/4) - 2*floor(pos/8))
  let ltn1 = vsup*(floor(pos/2) - 2*floor(pos/4))
  let ltn0 = vsup*(pos - 2*floor(pos/2))
  let lhp  = vsup*hpon
  let lhn  = vsup*hnon

* Each trial's sign is taken from the outputs at the end of the transient.
* After the search, trials 2 mV either side of the result must give full,
* opposite decisions: else the SA never decided or the offset lies outside the
* bracket; and a result within 1 mV of the bracket's edge may be the edge.
  let edgelo = base - below
  let edgehi = base + above
  let lo = edgelo
  let hi = edgehi
  let slo = 0
  let shi = 0
  let trial = 0
  while trial lt (nbis + 2)
    let mid = (lo + hi)/2
    if trial eq nbis
      let mid = (lo + hi)/2 + 0.002
    end
    if trial eq (nbis + 1)
      let mid = (lo + hi)/2 - 0.002
    end
    let ap = (mid - s0)/kp*(mid gt s0)
    let an = (s0 - mid)/kn*(mid lt s0)
    reset
    delete all
    save v(xcol.xb.out) v(xcol.xb.outb) v(xcol.xb.se) v(xcol.xb.dl) v(xcol.xb.dlb)
    if trial lt nbis
      stop when v(xcol.xb.out) < $&lvl25
      stop when v(xcol.xb.outb) < $&lvl25
    end
    alter vtp3 dc = $&ltp3
    alter vtp2 dc = $&ltp2
    alter vtp1 dc = $&ltp1
    alter vtp0 dc = $&ltp0
    alter vtn3 dc = $&ltn3
    alter vtn2 dc = $&ltn2
    alter vtn1 dc = $&ltn1
    alter vtn0 dc = $&ltn0
    alter vhp dc = $&lhp
    alter vhn dc = $&lhn
    alter @ipl[pulse]  = [ 0 $&an $&tstart 20p 20p $&width 20n ]
    alter @iplb[pulse] = [ 0 $&ap $&tstart 20p 20p $&width 20n ]
    tran 5p $&tend
    let final = v(xcol.xb.outb)[length(v(xcol.xb.outb))-1] - v(xcol.xb.out)[length(v(xcol.xb.out))-1]
    let tse10 = -1
    let split = 0
    meas tran tse10 when v(xcol.xb.se)=$&lvl10 rise=1
    set tsev = "$&tse10"
    let atse = $tsev
    let dsplit = v(xcol.xb.dl) - v(xcol.xb.dlb)
    meas tran split find dsplit at=$&atse
    set result = "$&final"
    set splitv = "$&split"
    destroy all
    if $tsev lt 0
      echo "dac: error: se never rose, entry $&entry"
      quit 1
    end
    let dmid = $result
    if trial lt nbis
      if dmid gt 0
        let hi = mid
        let shi = $splitv
      else
        let lo = mid
        let slo = $splitv
      end
    end
    if trial eq nbis
      if dmid lt swing
        echo "dac: error: no full out decision 2 mV above the offset, entry $&entry"
        quit 1
      end
    end
    if trial eq (nbis + 1)
      if dmid gt -swing
        echo "dac: error: no full outb decision 2 mV below the offset, entry $&entry"
        quit 1
      end
    end
    let trial = trial + 1
  end
  let found = (lo + hi)/2
  if found - edgelo lt 0.001
    echo "dac: error: offset within 1 mV of its bracket's lower edge, entry $&entry"
    quit 1
  end
  if edgehi - found lt 0.001
    echo "dac: error: offset within 1 mV of its bracket's upper edge, entry $&entry"
    quit 1
  end
  if shi le slo
    echo "dac: error: split read at se does not rise with the current, entry $&entry"
    quit 1
  end
  let vos[entry] = (slo + shi)/2
  let value = 1000*vos[entry]
  echo "dac read entry $&entry code $&code hp $&hpon hn $&hnon vos_mv $&value"
  let step = step + 1
end

* ---- Figures -------------------------------------------------------------------
* step_min_mv with step_max_mv gives the step's spread over corners.
let stepmax = 0
let stepmin = 1e3
let entry = 1
while entry lt 31
  let delta = 1000*abs(vos[entry] - vos[entry - 1])
  if delta gt stepmax
    let stepmax = delta
  end
  if delta lt stepmin
    let stepmin = delta
  end
  let entry = entry + 1
end
let vos0    = 1000*vos[15]
let spanpos = 1000*(vos[30] - vos[15])
let spanneg = 1000*(vos[0] - vos[15])
let halfpos = 1000*(vos[32] - vos[15])
let halfneg = 1000*(vos[31] - vos[15])
echo "vos0_mv = $&vos0"
echo "span_pos_mv = $&spanpos"
echo "span_neg_mv = $&spanneg"
echo "step_max_mv = $&stepmax"
echo "step_min_mv = $&stepmin"
echo "half_pos_mv = $&halfpos"
echo "half_neg_mv = $&halfneg"
quit 0
.endc

.end
