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
* The trials are reads back to back at 100 MHz, one 10 ns cycle of wle each,
* in one transient that stops inside every cycle to set the next one.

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

* ---- Trim code lines ----------------------------------------------------------
* A code is set 5 ns into the cycle before its first trial, after that read's
* outputs are taken: about 6 ns before the next se. sar_trim gives a code a
* whole cycle before it fires; the units' steering nodes take longer than
* 280 ps.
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
* ipl lowers bl0 (dl, negative split), iplb blb0 (dlb, positive split); one
* pulse a cycle, its window and height set while the transient is stopped.
ipl   bl0   0     pulse(0 0 400p 20p 20p 200p 10n)
iplb  blb0  0     pulse(0 0 400p 20p 20p 200p 10n)

.control
set num_threads=1
option noinit

* One transient holds the reads: it stops 5 ns into each 10 ns cycle, after
* the read's outputs are taken and before wle falls, and resumes once the
* next cycle's current and code are set. A new analysis for each read would
* not do: ngspice scales the junction capacitance of the kit's BSIM3v3.2
* devices (the bit cells') by 1 + tcj (T - tnom) in place at the start of
* every analysis, so at 125 C the bitlines' cell junctions grew 7.5% a
* transient and the split a current makes drifted from one trial to the
* next. A resumed transient is the same analysis, and a reset rebuilds the
* circuit from this deck (dropping what save and alter set). The reads'
* step is at most 20 ps: the solver's error control weighs a node's error
* against its level, not against the few mV between dl and dlb, and at 50 ps
* the table at tt read 3% wider (code +10 at 29.27 mV against 28.40 mV).
let tcyc = 10e-9
let tlook = 5e-9
let tcap = 3e-9

* ---- Window of the cell current ------------------------------------------------
* A first read, without current, gives the window: from 20 ps after pre_b and
* eq_b are both past 90% to 20 ps before se's 10% point, edges included (a
* pulse's width is its top, between its 20 ps edges). Every cycle repeats it.
* Two traps of the solver's steps: a pulse still falling at se's 10% point
* made the split read there hang on where the steps fell (by up to 0.6 mV at
* 50 ps steps); and a source's edges are the solver's breakpoints only if its
* timing is set when the analysis starts (altered during it, the edges were
* stepped over and the split moved by tenths of a mV from read to read). So
* the pulses take their timing before the reads' transient starts; their
* height may change at any stop.
save v(vdd) v(xcol.xb.se) v(xcol.xb.pre_b) v(xcol.xb.eq_b)
tran 20p $&tlook 0 20p
let vsup  = v(vdd)[0]
let swing = vsup/2
let lvl10 = 0.1*vsup
let lvl50 = 0.5*vsup
let lvl90 = 0.9*vsup
let tpre = -1
let teq = -1
let tse10 = -1
let tse50 = -1
meas tran tpre when v(xcol.xb.pre_b)=$&lvl90 rise=1
meas tran teq when v(xcol.xb.eq_b)=$&lvl90 rise=1
meas tran tse10 when v(xcol.xb.se)=$&lvl10 rise=1
meas tran tse50 when v(xcol.xb.se)=$&lvl50 rise=1
set tprev = "$&tpre"
set teqv = "$&teq"
set tse10v = "$&tse10"
set tse50v = "$&tse50"
set vsupv = "$&vsup"
destroy all
let vsup = $vsupv
let swing = vsup/2
let lvl10 = 0.1*vsup
let lvl50 = 0.5*vsup
let lvl90 = 0.9*vsup
if $tprev lt 0
  echo "dac: error: pre_b never rose"
  quit 1
end
if $teqv lt 0
  echo "dac: error: eq_b never rose"
  quit 1
end
if $tse10v lt 0
  echo "dac: error: se never rose"
  quit 1
end
if $tse50v lt 0
  echo "dac: error: se never crossed vdd/2"
  quit 1
end
let tstart = $tprev
if $teqv gt tstart
  let tstart = $teqv
end
let tstart = tstart + 20e-12
let width = $tse10v - 20e-12 - tstart - 40e-12
let widthps = 1e12*width
if width lt 40e-12
  echo "dac: error: a pulse top of $&widthps ps between precharge off and se, less than 40"
  quit 1
end
let tstartps = 1e12*tstart
let tse50ps = 1e12*$tse50v
echo "dac pulse start_ps $&tstartps width_ps $&widthps se50_ps $&tse50ps"

* ---- The reads' transient ----------------------------------------------------
reset
save v(vdd) v(xcol.xb.out) v(xcol.xb.outb) v(xcol.xb.se) v(xcol.xb.dl) v(xcol.xb.dlb)
alter @ipl[pulse]  = [ 0 0 $&tstart 20p 20p $&width 10n ]
alter @iplb[pulse] = [ 0 0 $&tstart 20p 20p $&width 10n ]
let cyc = 0
let t0 = 0
let t1 = tlook
stop when time > $&t1
tran 20p 20u 0 20p

* ---- Split per unit of current -----------------------------------------------
* The split at se's 10% point is s0 + kp*a for a current a on blb0 and
* s0 - kn*a for a on bl0: read 1 without current, reads 2 and 3 with 1.5 fC
* in the window (about 75 mV on a 20 fF bitline).
let aref = 1.5e-15/width
let gauge = vector(3)
let run = 0
while run lt 3
  let ap = aref*(run eq 1)
  let an = aref*(run eq 2)
  alter @ipl[pulse]  = [ 0 $&an $&tstart 20p 20p $&width 10n ]
  alter @iplb[pulse] = [ 0 $&ap $&tstart 20p 20p $&width 10n ]
  let cyc = cyc + 1
  let t0 = cyc*tcyc
  let t1 = t0 + tlook
  delete all
  stop when time > $&t1
  resume
  let tse10 = -1
  meas tran tse10 when v(xcol.xb.se)=$&lvl10 rise=1 from=$&t0 to=$&t1
  if tse10 lt 0
    echo "dac: error: se never rose, read $&cyc"
    quit 1
  end
  let dsplit = v(xcol.xb.dl) - v(xcol.xb.dlb)
  let split = 1e3
  meas tran split find dsplit at=$&tse10
  if split gt 1
    echo "dac: error: no split read at se, read $&cyc"
    quit 1
  end
  let gauge[run] = split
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
* Code 0 first, over +/-16 mV; then up to +15, then down to -15; then hp and
* hn alone, 8 mV either side of code 0. Codes +1 and -1 are sought from 4 mV
* on code 0's side to 12 mV beyond it (a step is 2 to 5 mV); every further
* code within 2 mV of its neighbour plus the neighbour's own step, and again
* over the wide bracket if it lands within 0.25 mV of that narrow one's edge.
* Each bracket halves to 0.125 mV. The current for a split comes from the
* gauge, and the offset is the mean of the splits read at se's 10% point in
* the last trials either side of it. Reads back to back remember the decision
* before by up to the decision_memory row's 0.3 mV, so near the offset a
* larger split can lose where a smaller one won: the last splits either side
* may stand that far in the wrong order, and no further.
* A trial's sign is read 3 ns after se's 50% point: near the offset the
* outputs part late and, until the buffers switch, stand slightly apart the
* other way (at ss, -40 C the drawn core parted 1.2 ns after se at 2 mV from
* the offset), and at sf_hot the losing output dips to half of vdd before it
* recovers. Among an entry's trials each side needs one full decision (the
* outputs vdd/2 apart); a side without one gets a trial 2 mV beyond the
* offset, and that must decide fully, else the SA never decided.
let vos = vector(33)*0
let step = 0
let wide = 0
while step lt 33
  let entry = 15
  let base = 0
  let below = 0.016
  let above = 0.016
  let nbis = 8
  let narrow = 0
  if step ge 1
    if step le 15
      let entry = 15 + step
      let base = vos[entry - 1]
      let below = 0.004
      let above = 0.012
      let nbis = 7
      if step ge 2
        if wide eq 0
          let base = 2*vos[entry - 1] - vos[entry - 2]
          let below = 0.002
          let above = 0.002
          let nbis = 5
          let narrow = 1
        end
      end
    end
  end
  if step ge 16
    if step le 30
      let entry = 30 - step
      let base = vos[entry + 1]
      let below = 0.012
      let above = 0.004
      let nbis = 7
      if step ge 17
        if wide eq 0
          let base = 2*vos[entry + 1] - vos[entry + 2]
          let below = 0.002
          let above = 0.002
          let nbis = 5
          let narrow = 1
        end
      end
    end
  end
  if step ge 31
    let entry = step
    let base = vos[15]
    let below = 0.008
    let above = 0.008
    let nbis = 7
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
  let lvl = vsup*(floor(neg/8) - 2*floor(neg/16))
  alter vtp3 dc = $&lvl
  let lvl = vsup*(floor(neg/4) - 2*floor(neg/8))
  alter vtp2 dc = $&lvl
  let lvl = vsup*(floor(neg/2) - 2*floor(neg/4))
  alter vtp1 dc = $&lvl
  let lvl = vsup*(neg - 2*floor(neg/2))
  alter vtp0 dc = $&lvl
  let lvl = vsup*(floor(pos/8) - 2*floor(pos/16))
  alter vtn3 dc = $&lvl
  let lvl = vsup*(floor(pos/4) - 2*floor(pos/8))
  alter vtn2 dc = $&lvl
  let lvl = vsup*(floor(pos/2) - 2*floor(pos/4))
  alter vtn1 dc = $&lvl
  let lvl = vsup*(pos - 2*floor(pos/2))
  alter vtn0 dc = $&lvl
  let lvl = vsup*hpon
  alter vhp dc = $&lvl
  let lvl = vsup*hnon
  alter vhn dc = $&lvl

  let edgelo = base - below
  let edgehi = base + above
  let lo = edgelo
  let hi = edgehi
  let slo = 0
  let shi = 0
  let fullhi = 0
  let fulllo = 0
  let trial = 0
  let ntrial = nbis
  while trial lt ntrial
    let mid = (lo + hi)/2
    if trial ge nbis
      let mid = (lo + hi)/2 + 0.002*(fullhi eq 0) - 0.002*(fullhi ne 0)
    end
    let ap = (mid - s0)/kp*(mid gt s0)
    let an = (s0 - mid)/kn*(mid lt s0)
    alter @ipl[pulse]  = [ 0 $&an $&tstart 20p 20p $&width 10n ]
    alter @iplb[pulse] = [ 0 $&ap $&tstart 20p 20p $&width 10n ]
    let cyc = cyc + 1
    let t0 = cyc*tcyc
    let t1 = t0 + tlook
    delete all
    stop when time > $&t1
    resume
    let tse10 = -1
    let tse50 = -1
    meas tran tse10 when v(xcol.xb.se)=$&lvl10 rise=1 from=$&t0 to=$&t1
    meas tran tse50 when v(xcol.xb.se)=$&lvl50 rise=1 from=$&t0 to=$&t1
    if tse10 lt 0
      echo "dac: error: se never rose, entry $&entry"
      quit 1
    end
    if tse50 lt 0
      echo "dac: error: se never crossed vdd/2, entry $&entry"
      quit 1
    end
    let tread = tse50 + tcap
    if tread gt t1
      echo "dac: error: se's 50% point leaves less than 3 ns before the read stops, entry $&entry"
      quit 1
    end
    let dsplit = v(xcol.xb.dl) - v(xcol.xb.dlb)
    let split = 1e3
    let vo = 1e3
    let vob = 1e3
    let vse = 1e3
    meas tran split find dsplit at=$&tse10
    meas tran vo find v(xcol.xb.out) at=$&tread
    meas tran vob find v(xcol.xb.outb) at=$&tread
    meas tran vse find v(xcol.xb.se) at=$&tread
    if split gt 1
      echo "dac: error: no split read at se, entry $&entry"
      quit 1
    end
    if vo gt 100
      echo "dac: error: outputs not read, entry $&entry"
      quit 1
    end
    if vob gt 100
      echo "dac: error: outputs not read, entry $&entry"
      quit 1
    end
    if vse lt lvl90
      echo "dac: error: se fell before the outputs were read, entry $&entry"
      quit 1
    end
    let dmid = vob - vo
    if trial lt nbis
      if dmid gt 0
        let hi = mid
        let shi = split
      else
        let lo = mid
        let slo = split
      end
    end
    if dmid ge swing
      let fullhi = 1
    end
    if dmid le -swing
      let fulllo = 1
    end
    let trial = trial + 1
    if trial eq ntrial
      if fullhi*fulllo eq 0
        let ntrial = ntrial + 1
        if ntrial gt nbis + 2
          echo "dac: error: no full decision 2 mV from the offset, entry $&entry"
          quit 1
        end
      end
    end
  end
  let found = (lo + hi)/2
  let retry = 0
  if narrow
    if found - edgelo lt 0.00025
      let retry = 1
    end
    if edgehi - found lt 0.00025
      let retry = 1
    end
  end
  if retry
    echo "dac: entry $&entry outside its narrow bracket, sought again over the wide one"
    let wide = 1
  else
    if narrow eq 0
      if found - edgelo lt 0.001
        echo "dac: error: offset within 1 mV of its bracket's lower edge, entry $&entry"
        quit 1
      end
      if edgehi - found lt 0.001
        echo "dac: error: offset within 1 mV of its bracket's upper edge, entry $&entry"
        quit 1
      end
    end
    if shi lt slo - 0.0003
      echo "dac: error: split read at se does not rise with the current, entry $&entry"
      quit 1
    end
    let vos[entry] = (slo + shi)/2
    let value = 1000*vos[entry]
    echo "dac read entry $&entry code $&code hp $&hpon hn $&hnon vos_mv $&value"
    let wide = 0
    let step = step + 1
  end
end
echo "dac reads $&cyc"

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
