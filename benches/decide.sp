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

* ---- Trim code lines ----------------------------------------------------------
* A code is set 5 ns into the cycle before its first trial, after that read's
* outputs are taken: about 6 ns before the next se.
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
* ipl lowers bl0 (dl, negative split), iplb blb0 (dlb, positive split); one
* pulse a cycle, its window set before the reads start, its height at each
* stop.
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
* step is at most 20 ps. At ss_cold, 125 C the six decision times with
* steps of at most 10, 20 and 50 ps: 517.9 to 525.6, within 0.3 ps of that
* at 20 ps but one (2.6 ps), and 3 to 9 ps shorter at 50 ps.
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
  echo "decide: error: pre_b never rose"
  quit 1
end
if $teqv lt 0
  echo "decide: error: eq_b never rose"
  quit 1
end
if $tse10v lt 0
  echo "decide: error: se never rose"
  quit 1
end
if $tse50v lt 0
  echo "decide: error: se never crossed vdd/2"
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
  echo "decide: error: a pulse top of $&widthps ps between precharge off and se, less than 40"
  quit 1
end
let tstartps = 1e12*tstart
let tse50ps = 1e12*$tse50v
echo "decide pulse start_ps $&tstartps width_ps $&widthps se50_ps $&tse50ps"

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
    echo "decide: error: se never rose, read $&cyc"
    quit 1
  end
  let dsplit = v(xcol.xb.dl) - v(xcol.xb.dlb)
  let split = 1e3
  meas tran split find dsplit at=$&tse10
  if split gt 1
    echo "decide: error: no split read at se, read $&cyc"
    quit 1
  end
  let gauge[run] = split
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

* ---- Each code: its offset, then a decision 50 mV either side ---------------
* Code 0's offset is sought over +/-16 mV, +15's from 20 to 60 mV above it and
* -15's as far below (the span is 32 to 48 mV), each bracket halved six
* times, to 0.625 mV or less: the decision goes with the log of its
* overdrive, so 0.3 mV off 50 mV moves it by under 1%. An offset within 1 mV
* of its bracket's edge may be the edge. The offset is the mean of the splits read at se's 10% point in
* the last trials either side of it. Reads back to back remember the decision
* before by up to the decision_memory row's 0.3 mV, so those two splits may
* stand that far in the wrong order, and no further. A trial's sign is read
* 3 ns after se's 50% point: near the offset the outputs part late and, until
* the buffers switch, stand slightly apart the other way, and at sf_hot the
* losing output dips to half of vdd before it recovers.
let vos = vector(3)*0
let nbis = 6
let pass = 0
while pass lt 3
  let code = 0
  let lvlp = 0
  let lvln = 0
  let edgelo = -0.016
  let edgehi = 0.016
  if pass eq 1
    let code = 15
    let lvln = vsup
    let edgelo = vos[0] + 0.020
    let edgehi = vos[0] + 0.060
  end
  if pass eq 2
    let code = -15
    let lvlp = vsup
    let edgelo = vos[0] - 0.060
    let edgehi = vos[0] - 0.020
  end
  alter vtn dc = $&lvln
  alter vtp dc = $&lvlp
  let lo = edgelo
  let hi = edgehi
  let slo = 0
  let shi = 0
  let trial = 0
  let ntrial = nbis
  let sign = 0
  let attempt = 0
  let aim = 0
  let split = 0
  let prior = 0
  let cond = 0
  let tap = 0
  let tan = 0
  while trial lt ntrial
    let mid = (lo + hi)/2
    let cond = 0
    if trial ge nbis
      let mid = aim
      let cond = prior ne -sign
      if cond
        let mid = vos[pass] - sign*0.05
      end
    end
    let ap = (mid - s0)/kp*(mid gt s0)
    let an = (s0 - mid)/kn*(mid lt s0)
    if trial ge nbis
      if cond eq 0
        if attempt gt 0
          let ap = tap
          let an = tan
        end
      end
    end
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
      echo "decide: error: se never rose, code $&code"
      quit 1
    end
    if tse50 lt 0
      echo "decide: error: se never crossed vdd/2, code $&code"
      quit 1
    end
    let tread = tse50 + tcap
    if tread gt t1
      echo "decide: error: se's 50% point leaves less than 3 ns before the read stops, code $&code"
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
      echo "decide: error: no split read at se, code $&code"
      quit 1
    end
    if vo gt 100
      echo "decide: error: outputs not read, code $&code"
      quit 1
    end
    if vob gt 100
      echo "decide: error: outputs not read, code $&code"
      quit 1
    end
    if vse lt lvl90
      echo "decide: error: se fell before the outputs were read, code $&code"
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

* After the last halving: the offset, then the decisions. Each timed read
* follows a full decision the other way, as a read after a read of the
* opposite bit; where the read before was not one, a read 50 mV the other
* way comes first. A measure that fails keeps the value set before it, so -1
* marks a miss. The split reached must come within 0.5 mV of the one asked
* for; the current is corrected by the split's error over the gauge's slope
* and the read run again, at most four timed reads for each sign.
    if cond
      if sign*dmid gt -swing
        echo "decide: error: no full decision 50 mV the other way, code $&code"
        quit 1
      end
    end
    if trial ge nbis
      if cond eq 0
        let tfall = -1
        if sign gt 0
          meas tran tfall when v(xcol.xb.out)=$&swing fall=1 from=$&t0 to=$&t1
        else
          meas tran tfall when v(xcol.xb.outb)=$&swing fall=1 from=$&t0 to=$&t1
        end
        let miss = 1000*abs(split - aim)
        let splitmv = 1000*split
        let attempt = attempt + 1
        if miss gt 0.5
          if attempt ge 4
            echo "decide: error: split $&splitmv mV is more than 0.5 mV off its aim, code $&code"
            quit 1
          end
          let tap = ap + (aim - split)/kp*(ap gt 0)
          let tan = an + (split - aim)/kn*(an gt 0)
        else
          if tfall lt 0
            echo "decide: error: the output never fell, code $&code"
            quit 1
          end
          if sign*dmid lt swing
            echo "decide: error: wrong or partial decision, code $&code"
            quit 1
          end
          let delay = 1e12*(tfall - tse50)
          if delay le 0
            echo "decide: error: output fell before se, code $&code"
            quit 1
          end
          echo "decide code $&code split_mv $&splitmv"
          echo "decision_ps = $&delay"
          let attempt = 0
          let sign = sign - 2
        end
      end
    end
    let prior = (dmid ge swing) - (dmid le -swing)
    let trial = trial + 1
    if trial eq nbis
      let found = (lo + hi)/2
      if found - edgelo lt 0.001
        echo "decide: error: offset within 1 mV of its bracket's lower edge, code $&code"
        quit 1
      end
      if edgehi - found lt 0.001
        echo "decide: error: offset within 1 mV of its bracket's upper edge, code $&code"
        quit 1
      end
      if shi lt slo - 0.0003
        echo "decide: error: split read at se does not rise with the current, code $&code"
        quit 1
      end
      let vos[pass] = (slo + shi)/2
      let vosmv = 1000*vos[pass]
      echo "decide code $&code vos_mv $&vosmv"
      let sign = 1
    end
    if trial ge nbis
      if sign gt -2
        let aim = vos[pass] + sign*0.05
        let ntrial = trial + 1
      end
    end
  end
  let pass = pass + 1
end
echo "decide reads $&cyc"
quit 0
.endc

.end
