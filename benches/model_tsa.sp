model_tsa: sa_core decision time at 50, 100 and 200 mV beyond its offset
* ==============================================================================
* model_tsa.sp: the model's t_sa(dV) points, code 0
* ==============================================================================
* The decide bench's method at code 0: the offset found by bisection, then the
* input set dV above and below it for dV = 50, 100 and 200 mV; the time runs
* from se at 50% to the falling output at 50%, and tsa_<dV>_ps is the slower
* of the two signs. The cells come from the netlist the model bench includes.
* For the timing points the data lines float as the column's precharged
* bitlines do in a read: the higher at vdd, the lower dV below it, each on
* C_bl behind 1 Mohm. Driven through 2 kohm, they took back the kick of se
* through the input pair that the column keeps (dl fell 0.45 V at se in the
* read bench at tt), and t_sa read 85 ps short (doc/failures.md).

.param vcm = {vdd-0.05}
.param cdata = 24f                                        $ the model bench sets the cell bench's C_bl

* ---- Supply ------------------------------------------------------------------
vsup  vdd   0     {vdd}

* ---- Data lines: common mode vdd - 50 mV, differential split evenly ----------
* The timing points raise rsp and rsn to 1 Mohm and the common mode to
* vdd - dV/2.
vcm   cm0   0     {vcm}
rcm   cm0   cm    1
vdp   sp    cm    dc 0
vdn   sn    cm    dc 0
rsp   sp    dl    2k                                      $ source for the bisection
rsn   sn    dlb   2k                                      $ source for the bisection
cbl   dl    0     {cdata}                                 $ bitline, mux and data line
cblb  dlb   0     {cdata}                                 $ bitline, mux and data line

* ---- Sense enable ------------------------------------------------------------
vse   ses   0     pulse(0 {vdd} 300p 40p 40p 10n 20n)
rse   ses   se    200                                     $ sae_chain last stage

* ---- Trim code lines: code 0, held from the operating point ------------------
vcode codes 0     dc 0
rtp3  codes tp3   1k                                      $ logic output
rtp2  codes tp2   1k                                      $ logic output
rtp1  codes tp1   1k                                      $ logic output
rtp0  codes tp0   1k                                      $ logic output
rtn3  codes tn3   1k                                      $ logic output
rtn2  codes tn2   1k                                      $ logic output
rtn1  codes tn1   1k                                      $ logic output
rtn0  codes tn0   1k                                      $ logic output
rhp   codes hp    1k                                      $ logic output
rhn   codes hn    1k                                      $ logic output

* ---- Device under test and its load ------------------------------------------
xsa   dl dlb se out outb tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 hp hn vbt vdd 0 sa_core
xbias vbt vdd 0 trim_bias
xlat  out outb dout vdd 0 outlatch
cwo   out   0     2f                                      $ wire to the output latch, ~20 um, not drawn
cwob  outb  0     2f                                      $ wire to the output latch, ~20 um, not drawn

.control
set num_threads=1
option noinit
save v(out) v(outb) v(se) v(vdd)

* Vectors live in the const plot; each analysis's own plot is destroyed after
* its result has been copied out through a variable.
op
let vnow = v(vdd)
set supply = "$&vnow"
destroy all
let vsup  = $supply
let swing = vsup/2

* ---- Offset at code 0 --------------------------------------------------------
* Trials 2 mV either side of the result must give full, opposite decisions.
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
  let half = mid/2
  let nhalf = -half
  alter vdp dc = $&half
  alter vdn dc = $&nhalf
  tran 5p 1.5n
  let final = v(outb)[length(v(outb))-1] - v(out)[length(v(out))-1]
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
      echo "model_tsa: error: no full out decision 2 mV above the offset"
      quit 1
    end
  end
  if trial eq 13
    if dmid gt -swing
      echo "model_tsa: error: no full outb decision 2 mV below the offset"
      quit 1
    end
  end
  let trial = trial + 1
end
let vos = (lo + hi)/2
let vosmv = 1000*vos
echo "model_tsa vos_mv $&vosmv"

* ---- Decision time dV above and below the offset -----------------------------
* A measure that fails keeps the value set before it, so -1 marks a miss.
alter rsp = 1e6
alter rsn = 1e6
let steps = vector(3)
let steps[0] = 0.05
let steps[1] = 0.1
let steps[2] = 0.2
let point = 0
while point lt 3
  let dv = steps[point]
  let level = vsup - dv/2
  alter vcm dc = $&level
  let slower = 0
  let sign = 1
  while sign gt -2
    let mid = vos + sign*dv
    let half = mid/2
    let nhalf = -half
    alter vdp dc = $&half
    alter vdn dc = $&nhalf
    tran 2p 1.5n
    let tse = -1
    let tfall = -1
    let final = v(outb)[length(v(outb))-1] - v(out)[length(v(out))-1]
    meas tran tse when v(se)=$&swing rise=1
    if sign gt 0
      meas tran tfall when v(out)=$&swing fall=1
    else
      meas tran tfall when v(outb)=$&swing fall=1
    end
    let delay = 1e12*(tfall - tse)
    set result = "$&delay"
    set decided = "$&final"
    set tsevalue = "$&tse"
    set tfallvalue = "$&tfall"
    destroy all
    if $tsevalue lt 0
      echo "model_tsa: error: se never crossed vdd/2"
      quit 1
    end
    if $tfallvalue lt 0
      echo "model_tsa: error: the output never fell"
      quit 1
    end
    if sign*$decided lt swing
      echo "model_tsa: error: wrong or partial decision"
      quit 1
    end
    if $result le 0
      echo "model_tsa: error: output fell before se"
      quit 1
    end
    let mvdv = 1000*dv*sign
    echo "model_tsa dv_mv $&mvdv ps $result"
    if $result gt slower
      let slower = $result
    end
    let sign = sign - 2
  end
  if point eq 0
    echo "tsa_50_ps = $&slower"
  end
  if point eq 1
    echo "tsa_100_ps = $&slower"
  end
  if point eq 2
    echo "tsa_200_ps = $&slower"
  end
  let point = point + 1
end
quit 0
.endc

.end
