memory: shift of sa_core's flip point with the decision before
* ==============================================================================
* memory.sp: flip point at code 0 after a decision of each sign
* ==============================================================================
* The offset at code 0 is bisected first; memory_mv is then how far the flip
* point moves with the decision before it.

* ---- Trim bias and output latch, schematic ----------------------------------
.include $ROOT/ip/trim_bias.spice
.include $ROOT/ip/outlatch.spice

.param vcm = {vdd-0.05}

* ---- Supply ------------------------------------------------------------------
vsup  vdd   0     {vdd}

* ---- Data lines: common mode vdd - 50 mV, differential split evenly ----------
* The differential steps at 3 ns (used by the memory check only); rcm is
* raised to 1 Mohm there to let the common mode float.
vcm   cm0   0     {vcm}
rcm   cm0   cm    1
vdp   sp    cm    pulse(0 0 3n 100p 100p 1u 2u)
vdn   sn    cm    pulse(0 0 3n 100p 100p 1u 2u)
rsp   sp    dl    2k                                      $ bitline and mux
rsn   sn    dlb   2k                                      $ bitline and mux
cbl   dl    0     40f                                     $ bitline and mux estimate
cblb  dlb   0     40f                                     $ bitline and mux estimate

* ---- Sense enable ------------------------------------------------------------
vse   ses   0     pulse(0 {vdd} 300p 40p 40p 10n 20n)
rse   ses   se    200                                     $ sae_chain last stage

* ---- Trim code lines: code 0 -------------------------------------------------
* Held from the operating point, as sar_trim holds a code a whole cycle.
vtn   tns   0     dc 0
vtp   tps   0     dc 0
vhalf hs    0     dc 0
rtp3  tps   tp3   1k                                      $ logic output
rtp2  tps   tp2   1k                                      $ logic output
rtp1  tps   tp1   1k                                      $ logic output
rtp0  tps   tp0   1k                                      $ logic output
rtn3  tns   tn3   1k                                      $ logic output
rtn2  tns   tn2   1k                                      $ logic output
rtn1  tns   tn1   1k                                      $ logic output
rtn0  tns   tn0   1k                                      $ logic output
rhp   hs    hp    1k                                      $ logic output
rhn   hs    hn    1k                                      $ logic output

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
* Each trial's sign is taken from the outputs at the end of the transient.
* After the search, trials 2 mV either side of the result must give full,
* opposite decisions: else the SA never decided or the offset lies outside the
* bracket.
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
  alter @vdp[pulse] = [ $&half $&half 3n 100p 100p 1u 2u ]
  alter @vdn[pulse] = [ $&nhalf $&nhalf 3n 100p 100p 1u 2u ]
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
      echo "memory: error: no full out decision 2 mV above the offset"
      quit 1
    end
  end
  if trial eq 13
    if dmid gt -swing
      echo "memory: error: no full outb decision 2 mV below the offset"
      quit 1
    end
  end
  let trial = trial + 1
end
let vos = (lo + hi)/2
let vosmv = 1000*vos
let vos0 = vos
echo "memory code 0 vos_mv $&vosmv"

* ---- Memory: flip point at code 0 after a decision of each sign -------------
* As in calibration: common mode at vdd, code 0, two decisions 5 ns apart.
* The first, 50 mV either side of the offset, leaves its state; the flip
* point of the second is bisected. Once with the data lines driven through
* 2 kohm each, once with the common mode floating behind 1 Mohm, as the
* equalized bitlines float in calibration. memory_mv is the larger change of
* the flip point between the two signs of the first decision. Each first
* decision must be full and of its sign, and trials 2 mV either side of each
* flip point must give full, opposite decisions.
alter vcm dc = $&vsup
alter @vse[pulse] = [ 0 $&vsup 300p 40p 40p 2.5n 5n ]
let memory = 0
let net = 0
while net lt 2
  if net eq 0
    alter rcm = 1
  else
    alter rcm = 1e6
  end
  let flip = vector(2)
  let prior = 0
  while prior lt 2
    let first = vos0 + (2*prior - 1)*0.05
    let lo = vos0 - 0.048
    let hi = vos0 + 0.048
    let trial = 0
    while trial lt 14
      let mid = (lo + hi)/2
      if trial eq 12
        let mid = (lo + hi)/2 + 0.002
      end
      if trial eq 13
        let mid = (lo + hi)/2 - 0.002
      end
      let a = first/2
      let na = -a
      let b = mid/2
      let nb = -b
      alter @vdp[pulse] = [ $&a $&b 3n 100p 100p 1u 2u ]
      alter @vdn[pulse] = [ $&na $&nb 3n 100p 100p 1u 2u ]
      tran 5p 6.8n
* -1 marks a measure that failed; a low output may settle a little below 0
      let out1 = -1
      let outb1 = -1
      meas tran out1 find v(out) at=2.7n
      meas tran outb1 find v(outb) at=2.7n
      let final = v(outb)[length(v(outb))-1] - v(out)[length(v(out))-1]
      set result = "$&final"
      set o1 = "$&out1"
      set ob1 = "$&outb1"
      destroy all
      let dmid = $result
      let d1 = $ob1 - $o1
      if $o1 lt -0.5
        echo "memory: error: no output level after the first decision"
        quit 1
      end
      if $ob1 lt -0.5
        echo "memory: error: no output level after the first decision"
        quit 1
      end
      if (2*prior - 1)*d1 lt swing
        echo "memory: error: the first decision was not full or of its sign"
        quit 1
      end
      if trial lt 12
        if dmid gt 0
          let hi = mid
        else
          let lo = mid
        end
      end
      if trial eq 12
        if dmid lt swing
          echo "memory: error: no full out decision 2 mV above the flip point after a decision"
          quit 1
        end
      end
      if trial eq 13
        if dmid gt -swing
          echo "memory: error: no full outb decision 2 mV below the flip point after a decision"
          quit 1
        end
      end
      let trial = trial + 1
    end
    let flip[prior] = 1000*(lo + hi)/2
    let value = flip[prior]
    echo "memory net $&net first $&prior vos_mv $&value"
    let prior = prior + 1
  end
  let change = abs(flip[1] - flip[0])
  if change gt memory
    let memory = change
  end
  let net = net + 1
end
echo "memory_mv = $&memory"
quit 0
.endc

.end
