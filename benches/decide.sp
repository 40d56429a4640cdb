decide: sa_core decision time in the column's read path, codes 0, +15 and -15
* ==============================================================================
* decide.sp: decision time 50 mV either side of the offset, as in a read
* ==============================================================================
* The column's own blocks feed the amplifier: no row is selected, the bitlines
* are precharged, released by pre_b and left floating, and a current pulse on
* one bitline of column 0 makes the split before se, as a cell does. se comes
* from ctrl and sae_chain. The split is read at se's 10% point. At each code
* the offset is bisected in that split; then the split is set 50 mV above and
* below it, and the time runs from se at 50% to the falling output at 50%.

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

* ---- Stored data: checkerboard, eight 0s on each bitline ---------------------
* Held through the operating point: left free, a cell may settle half-way and
* pull its bitline, and the result then hangs on the solver's path.
.ic v(xcol.xb.xarr.xc0_0.q)=0 v(xcol.xb.xarr.xc0_0.qb)={vdd} v(xcol.xb.xarr.xc0_1.q)={vdd} v(xcol.xb.xarr.xc0_1.qb)=0
.ic v(xcol.xb.xarr.xc1_0.q)={vdd} v(xcol.xb.xarr.xc1_0.qb)=0 v(xcol.xb.xarr.xc1_1.q)=0 v(xcol.xb.xarr.xc1_1.qb)={vdd}
.ic v(xcol.xb.xarr.xc2_0.q)=0 v(xcol.xb.xarr.xc2_0.qb)={vdd} v(xcol.xb.xarr.xc2_1.q)={vdd} v(xcol.xb.xarr.xc2_1.qb)=0
.ic v(xcol.xb.xarr.xc3_0.q)={vdd} v(xcol.xb.xarr.xc3_0.qb)=0 v(xcol.xb.xarr.xc3_1.q)=0 v(xcol.xb.xarr.xc3_1.qb)={vdd}
.ic v(xcol.xb.xarr.xc4_0.q)=0 v(xcol.xb.xarr.xc4_0.qb)={vdd} v(xcol.xb.xarr.xc4_1.q)={vdd} v(xcol.xb.xarr.xc4_1.qb)=0
.ic v(xcol.xb.xarr.xc5_0.q)={vdd} v(xcol.xb.xarr.xc5_0.qb)=0 v(xcol.xb.xarr.xc5_1.q)=0 v(xcol.xb.xarr.xc5_1.qb)={vdd}
.ic v(xcol.xb.xarr.xc6_0.q)=0 v(xcol.xb.xarr.xc6_0.qb)={vdd} v(xcol.xb.xarr.xc6_1.q)={vdd} v(xcol.xb.xarr.xc6_1.qb)=0
.ic v(xcol.xb.xarr.xc7_0.q)={vdd} v(xcol.xb.xarr.xc7_0.qb)=0 v(xcol.xb.xarr.xc7_1.q)=0 v(xcol.xb.xarr.xc7_1.qb)={vdd}
.ic v(xcol.xb.xarr.xc8_0.q)=0 v(xcol.xb.xarr.xc8_0.qb)={vdd} v(xcol.xb.xarr.xc8_1.q)={vdd} v(xcol.xb.xarr.xc8_1.qb)=0
.ic v(xcol.xb.xarr.xc9_0.q)={vdd} v(xcol.xb.xarr.xc9_0.qb)=0 v(xcol.xb.xarr.xc9_1.q)=0 v(xcol.xb.xarr.xc9_1.qb)={vdd}
.ic v(xcol.xb.xarr.xc10_0.q)=0 v(xcol.xb.xarr.xc10_0.qb)={vdd} v(xcol.xb.xarr.xc10_1.q)={vdd} v(xcol.xb.xarr.xc10_1.qb)=0
.ic v(xcol.xb.xarr.xc11_0.q)={vdd} v(xcol.xb.xarr.xc11_0.qb)=0 v(xcol.xb.xarr.xc11_1.q)=0 v(xcol.xb.xarr.xc11_1.qb)={vdd}
.ic v(xcol.xb.xarr.xc12_0.q)=0 v(xcol.xb.xarr.xc12_0.qb)={vdd} v(xcol.xb.xarr.xc12_1.q)={vdd} v(xcol.xb.xarr.xc12_1.qb)=0
.ic v(xcol.xb.xarr.xc13_0.q)={vdd} v(xcol.xb.xarr.xc13_0.qb)=0 v(xcol.xb.xarr.xc13_1.q)=0 v(xcol.xb.xarr.xc13_1.qb)={vdd}
.ic v(xcol.xb.xarr.xc14_0.q)=0 v(xcol.xb.xarr.xc14_0.qb)={vdd} v(xcol.xb.xarr.xc14_1.q)={vdd} v(xcol.xb.xarr.xc14_1.qb)=0
.ic v(xcol.xb.xarr.xc15_0.q)={vdd} v(xcol.xb.xarr.xc15_0.qb)=0 v(xcol.xb.xarr.xc15_1.q)=0 v(xcol.xb.xarr.xc15_1.qb)={vdd}
.ic v(xcol.xb.xlat.q)={vdd} v(xcol.xb.xlat.qb)=0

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
vtn   tns   0     dc 0
vtp   tps   0     dc 0
vhalf hs    0     dc 0
rtp3  tps   tp3   {rsrc}
rtp2  tps   tp2   {rsrc}
rtp1  tps   tp1   {rsrc}
rtp0  tps   tp0   {rsrc}
rtn3  tns   tn3   {rsrc}
rtn2  tns   tn2   {rsrc}
rtn1  tns   tn1   {rsrc}
rtn0  tns   tn0   {rsrc}
rhp   hs    hp    {rsrc}
rhn   hs    hn    {rsrc}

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
* reset, which rebuilds the circuit from this deck and drops what alter,
* save and stop set: each run sets its sources, saves and stops again.
* Vectors live in the const plot; each analysis's own plot is destroyed after
* its result has been copied out through a variable.
save v(vdd) v(xcol.xb.out) v(xcol.xb.outb) v(xcol.xb.se) v(xcol.xb.pre_b) v(xcol.xb.eq_b) v(xcol.xb.dl) v(xcol.xb.dlb)
op
let vnow = v(vdd)
set supply = "$&vnow"
destroy all
let vsup  = $supply
let swing = vsup/2
let lvl10 = 0.1*vsup
let lvl90 = 0.9*vsup

* ---- Window of the cell current ----------------------------------------------
* From 20 ps after pre_b and eq_b are both past 90% to 20 ps before se's 10%
* point, so the precharge is off and the split is complete at se.
reset
save v(vdd) v(xcol.xb.out) v(xcol.xb.outb) v(xcol.xb.se) v(xcol.xb.pre_b) v(xcol.xb.eq_b) v(xcol.xb.dl) v(xcol.xb.dlb)
tran 5p 2.5n
let tpre = -1
let teq = -1
let tse10 = -1
let tse50 = -1
meas tran tpre when v(xcol.xb.pre_b)=$&lvl90 rise=1
meas tran teq when v(xcol.xb.eq_b)=$&lvl90 rise=1
meas tran tse10 when v(xcol.xb.se)=$&lvl10 rise=1
meas tran tse50 when v(xcol.xb.se)=$&swing rise=1
set tprev = "$&tpre"
set teqv = "$&teq"
set tsev = "$&tse10"
set tsehalf = "$&tse50"
destroy all
if $tprev lt 0
  echo "decide: error: pre_b never rose"
  quit 1
end
if $teqv lt 0
  echo "decide: error: eq_b never rose"
  quit 1
end
if $tsev lt 0
  echo "decide: error: se never rose"
  quit 1
end
if $tsehalf lt 0
  echo "decide: error: se never reached vdd/2"
  quit 1
end
let tstart = $tprev
if $teqv gt tstart
  let tstart = $teqv
end
let tstart = tstart + 20e-12
let width = $tsev - 20e-12 - tstart - 20e-12
let widthps = 1e12*width
if width lt 40e-12
  echo "decide: error: $&widthps ps between precharge off and se, less than 40"
  quit 1
end
let tgauge = $tsehalf + 50e-12
let tend = $tsehalf + 3e-9
let lvl25 = 0.25*vsup
let tstartps = 1e12*tstart
echo "decide pulse start_ps $&tstartps width_ps $&widthps"

* ---- Split per unit of current ------------------------------------------------
* The split at se's 10% point is s0 + kp*a for a current a on blb0 and
* s0 - kn*a for a on bl0; one run each with 1.5 fC in the window (about 75 mV
* on a 20 fF bitline), and one with none.
let aref = 1.5e-15/width
let gauge = vector(3)
let run = 0
while run lt 3
  let ap = aref*(run eq 1)
  let an = aref*(run eq 2)
  reset
  save v(xcol.xb.out) v(xcol.xb.outb) v(xcol.xb.se) v(xcol.xb.dl) v(xcol.xb.dlb)
  alter @ipl[pulse]  = [ 0 $&an $&tstart 20p 20p $&width 20n ]
  alter @iplb[pulse] = [ 0 $&ap $&tstart 20p 20p $&width 20n ]
  tran 5p $&tgauge
  let tse10 = -1
  let split = 0
  meas tran tse10 when v(xcol.xb.se)=$&lvl10 rise=1
  set tsev = "$&tse10"
  let atse = $tsev
  let dsplit = v(xcol.xb.dl) - v(xcol.xb.dlb)
  meas tran split find dsplit at=$&atse
  set splitv = "$&split"
  destroy all
  if $tsev lt 0
    echo "decide: error: se never rose"
    quit 1
  end
  let gauge[run] = $splitv
  let run = run + 1
end
let s0 = gauge[0]
let kp = (gauge[1] - s0)/aref
let kn = (s0 - gauge[2])/aref
if kp le 0
  echo "decide: error: current on blb0 gave no positive split"
  quit 1
end
if kn le 0
  echo "decide: error: current on bl0 gave no negative split"
  quit 1
end
let s0mv = 1000*s0
let kpmv = 1e-3*kp
let knmv = 1e-3*kn
echo "decide split s0_mv $&s0mv mv_per_ua $&kpmv $&knmv"

let pass = 0
while pass lt 3
  let code = 0
  let lvlp = 0
  let lvln = 0
  if pass eq 1
    let code = 15
    let lvln = vsup
  end
  if pass eq 2
    let code = -15
    let lvlp = vsup
  end

* ---- Offset at this code -----------------------------------------------------
* A trial ends once either output is below a quarter of vdd, or 3 ns after
* se's 50% point, and its sign is read there. Near the offset the outputs part
* late and stand slightly apart the other way until the buffers switch, so an
* end fixed in time can read the wrong sign. After the search, trials 2 mV
* either side of the result must give full, opposite decisions: else the SA
* never decided or the offset lies outside the bracket. These two, and the
* decisions at 50 mV, run to the end: the losing output can dip to half of
* vdd before it recovers, so a full decision is judged once both settle.
  let lo = -0.128
  let hi = 0.128
  let trial = 0
  while trial lt 14
    let mid = (lo + hi)/2
    if trial eq 12
      let mid = (lo + hi)/2 + 0.002
    end
    if trial eq 13
      let mid = (lo + hi)/2 - 0.002
    end
    let ap = (mid - s0)/kp*(mid gt s0)
    let an = (s0 - mid)/kn*(mid lt s0)
    reset
    delete all
    save v(xcol.xb.out) v(xcol.xb.outb) v(xcol.xb.se) v(xcol.xb.dl) v(xcol.xb.dlb)
    if trial lt 12
      stop when v(xcol.xb.out) < $&lvl25
      stop when v(xcol.xb.outb) < $&lvl25
    end
    alter vtn dc = $&lvln
    alter vtp dc = $&lvlp
    alter @ipl[pulse]  = [ 0 $&an $&tstart 20p 20p $&width 20n ]
    alter @iplb[pulse] = [ 0 $&ap $&tstart 20p 20p $&width 20n ]
    tran 5p $&tend
    let final = v(xcol.xb.outb)[length(v(xcol.xb.outb))-1] - v(xcol.xb.out)[length(v(xcol.xb.out))-1]
    set result = "$&final"
    destroy all
    let dmid = $result
    if trial lt 12
      if dmid gt 0
        let hi = mid
      else
        let lo = mid
      end
    end
    if trial eq 12
      if dmid lt swing
        echo "decide: error: no full out decision 2 mV above the offset, code $&code"
        quit 1
      end
    end
    if trial eq 13
      if dmid gt -swing
        echo "decide: error: no full outb decision 2 mV below the offset, code $&code"
        quit 1
      end
    end
    let trial = trial + 1
  end
  let vos = (lo + hi)/2
  let vosmv = 1000*vos
  echo "decide code $&code vos_mv $&vosmv"

* ---- Decision time, 50 mV above then below the offset ------------------------
* A measure that fails keeps the value set before it, so -1 marks a miss. The
* split reached at se's 10% point must come within 0.5 mV of the one asked
* for; the current is corrected by the split's error over the gauge's slope
* and the read run again, at most four reads in all.
  let sign = 1
  while sign gt -2
    let mid = vos + sign*0.05
    let ap = (mid - s0)/kp*(mid gt s0)
    let an = (s0 - mid)/kn*(mid lt s0)
    let attempt = 0
    while attempt lt 4
      reset
      delete all
      save v(xcol.xb.out) v(xcol.xb.outb) v(xcol.xb.se) v(xcol.xb.dl) v(xcol.xb.dlb)
      alter vtn dc = $&lvln
      alter vtp dc = $&lvlp
      alter @ipl[pulse]  = [ 0 $&an $&tstart 20p 20p $&width 20n ]
      alter @iplb[pulse] = [ 0 $&ap $&tstart 20p 20p $&width 20n ]
      tran 2p $&tend
      let tse = -1
      let tse10 = -1
      let tfall = -1
      let final = v(xcol.xb.outb)[length(v(xcol.xb.outb))-1] - v(xcol.xb.out)[length(v(xcol.xb.out))-1]
      meas tran tse when v(xcol.xb.se)=$&swing rise=1
      meas tran tse10 when v(xcol.xb.se)=$&lvl10 rise=1
      if sign gt 0
        meas tran tfall when v(xcol.xb.out)=$&swing fall=1
      else
        meas tran tfall when v(xcol.xb.outb)=$&swing fall=1
      end
      set tse10value = "$&tse10"
      let atse = $tse10value
      let split = -1
      let dsplit = v(xcol.xb.dl) - v(xcol.xb.dlb)
      meas tran split find dsplit at=$&atse
      let delay = 1e12*(tfall - tse)
      set result = "$&delay"
      set decided = "$&final"
      set tsevalue = "$&tse"
      set tfallvalue = "$&tfall"
      set splitvalue = "$&split"
      destroy all
      if $tsevalue lt 0
        echo "decide: error: se never crossed vdd/2, code $&code"
        quit 1
      end
      if $tse10value lt 0
        echo "decide: error: se never crossed 10%, code $&code"
        quit 1
      end
      let split = $splitvalue
      let miss = 1000*abs(split - mid)
      let splitmv = 1000*split
      let attempt = attempt + 1
      if miss le 0.5
        let attempt = 5
      else
        let ap = ap + (mid - split)/kp*(ap gt 0)
        let an = an + (split - mid)/kn*(an gt 0)
      end
    end
    if attempt eq 4
      echo "decide: error: split $&splitmv mV is more than 0.5 mV off its aim, code $&code"
      quit 1
    end
    if $tfallvalue lt 0
      echo "decide: error: the output never fell, code $&code"
      quit 1
    end
    if sign*$decided lt swing
      echo "decide: error: wrong or partial decision, code $&code"
      quit 1
    end
    if $result le 0
      echo "decide: error: output fell before se, code $&code"
      quit 1
    end
    echo "decide code $&code split_mv $&splitmv"
    echo "decision_ps = $result"
    let sign = sign - 2
  end
  let pass = pass + 1
end
quit 0
.endc

.end
