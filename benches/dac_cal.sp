dac_cal: sa_core offset against trim code, as in calibration
* ==============================================================================
* dac_cal.sp: offset of sa_core at every trim code, inputs as in calibration
* ==============================================================================
* One bisection of v(dl)-v(dlb) per code, each trial one short transient from
* precharge through one evaluation. Entries 0..30 are codes -15..+15, entry 31
* is hp alone and entry 32 hn alone. The inputs sit at vdd and float behind
* 1 Mohm, as the equalized bitlines float while the start-up search runs; the
* equalizer is on in calibration, so the column cannot split its lines, and
* sa_core is fed alone. The read table is dac.sp's.

.param vcm = {vdd}

* ---- Supply ------------------------------------------------------------------
vsup  vdd   0     {vdd}

* ---- Data lines: common mode at vdd, floating; differential split evenly ------
vcm   cm0   0     {vcm}
rcm   cm0   cm    1meg                                    $ floating, as behind the equalizer
vdp   sp    cm    dc 0
vdn   sn    cm    dc 0
rsp   sp    dl    2k                                      $ bitline and mux
rsn   sn    dlb   2k                                      $ bitline and mux
cbl   dl    0     40f                                     $ bitline and mux estimate
cblb  dlb   0     40f                                     $ bitline and mux estimate

* ---- Sense enable ------------------------------------------------------------
vse   ses   0     pulse(0 {vdd} 300p 40p 40p 10n 20n)
rse   ses   se    200                                     $ sae_chain last stage

* ---- Trim code lines: held from the operating point --------------------------
* sar_trim gives each code a whole cycle to settle before the next fire; the
* units' steering nodes take longer than 280 ps (a few fF moved by a unit's
* 0.3 uA). A code switched 280 ps before se (the dac bench's first form) left
* them unsettled and shrank the span.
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
rtp3  tp3s  tp3   1k                                      $ logic output
rtp2  tp2s  tp2   1k                                      $ logic output
rtp1  tp1s  tp1   1k                                      $ logic output
rtp0  tp0s  tp0   1k                                      $ logic output
rtn3  tn3s  tn3   1k                                      $ logic output
rtn2  tn2s  tn2   1k                                      $ logic output
rtn1  tn1s  tn1   1k                                      $ logic output
rtn0  tn0s  tn0   1k                                      $ logic output
rhp   hps   hp    1k                                      $ logic output
rhn   hns   hn    1k                                      $ logic output

* ---- Device under test and its load ------------------------------------------
xsa   dl dlb se out outb tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 hp hn vbt vdd 0 sa_core
xbias vbt vdd 0 trim_bias
xlat  out outb dout vdd 0 outlatch
cwo   out   0     2f                                      $ wire to the output latch, ~20 um, not drawn
cwob  outb  0     2f                                      $ wire to the output latch, ~20 um, not drawn

.control
set num_threads=1
option noinit
save v(out) v(outb) v(vdd)

* Vectors live in the const plot; each analysis's own plot is destroyed after
* its result has been copied out through a variable.
op
let vnow = v(vdd)
set supply = "$&vnow"
destroy all
let vsup  = $supply
let swing = vsup/2

* ---- Bisection of every entry -----------------------------------------------
* Code 0 first, over +/-32 mV; then up to +15, then down to -15; then hp and
* hn alone, 8 mV either side of code 0. Codes +1 and -1 are sought from 4 mV
* on code 0's side to 12 mV beyond it (a step is 2 to 5 mV); every further
* code within 2 mV of its neighbour plus the neighbour's own step, and again
* over the wide bracket if it lands within 0.25 mV of that narrow one's edge.
* Each bracket halves to 0.0625 mV.
let vos = vector(33)*0
let step = 0
let wide = 0
while step lt 33
  let entry = 15
  let base = 0
  let below = 0.032
  let above = 0.032
  let nbis = 10
  let narrow = 0
  if step ge 1
    if step le 15
      let entry = 15 + step
      let base = vos[entry - 1]
      let below = 0.004
      let above = 0.012
      let nbis = 8
      if step ge 2
        if wide eq 0
          let base = 2*vos[entry - 1] - vos[entry - 2]
          let below = 0.002
          let above = 0.002
          let nbis = 6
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
      let nbis = 8
      if step ge 17
        if wide eq 0
          let base = 2*vos[entry + 1] - vos[entry + 2]
          let below = 0.002
          let above = 0.002
          let nbis = 6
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
    let nbis = 8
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

* Each trial's sign is taken from the outputs at the end of the transient,
* even if not yet fully apart. After the search, trials 2 mV either side of
* the result must give full, opposite decisions: else the SA never decided or
* the offset lies outside the bracket; and a result within 1 mV of a wide
* bracket's edge may be the edge.
  let edgelo = base - below
  let edgehi = base + above
  let lo = edgelo
  let hi = edgehi
  let trial = 0
  while trial lt (nbis + 2)
    let mid = (lo + hi)/2
    if trial eq nbis
      let mid = (lo + hi)/2 + 0.002
    end
    if trial eq (nbis + 1)
      let mid = (lo + hi)/2 - 0.002
    end
    let half = mid/2
    let nhalf = -half
    alter vdp dc = $&half
    alter vdn dc = $&nhalf
    tran 5p 1.5n
    let final = v(outb)[length(v(outb))-1] - v(out)[length(v(out))-1]
    set result = "$&final"
    destroy all
    let dmid = $result
    if trial lt nbis
      if dmid gt 0
        let hi = mid
      else
        let lo = mid
      end
    end
    if trial eq nbis
      if dmid lt swing
        echo "dac_cal: error: no full out decision 2 mV above the offset, entry $&entry"
        quit 1
      end
    end
    if trial eq (nbis + 1)
      if dmid gt -swing
        echo "dac_cal: error: no full outb decision 2 mV below the offset, entry $&entry"
        quit 1
      end
    end
    let trial = trial + 1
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
    echo "dac_cal: entry $&entry outside its narrow bracket, sought again over the wide one"
    let wide = 1
  else
    if narrow eq 0
      if found - edgelo lt 0.001
        echo "dac_cal: error: offset within 1 mV of its bracket's lower edge, entry $&entry"
        quit 1
      end
      if edgehi - found lt 0.001
        echo "dac_cal: error: offset within 1 mV of its bracket's upper edge, entry $&entry"
        quit 1
      end
    end
    let vos[entry] = found
    let value = 1000*found
    echo "dac cal entry $&entry code $&code hp $&hpon hn $&hnon vos_mv $&value"
    let wide = 0
    let step = step + 1
  end
end
let vos = 1000*vos

* ---- Figures -------------------------------------------------------------------
let stepmax = 0
let stepmin = 1e3
let entry = 1
while entry lt 31
  let delta = abs(vos[entry] - vos[entry - 1])
  if delta gt stepmax
    let stepmax = delta
  end
  if delta lt stepmin
    let stepmin = delta
  end
  let entry = entry + 1
end
let vos0    = vos[15]
let spanpos = vos[30] - vos[15]
let spanneg = vos[0] - vos[15]
let halfpos = vos[32] - vos[15]
let halfneg = vos[31] - vos[15]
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
