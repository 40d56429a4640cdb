offset: input-referred offset of sa_core at trim code 0
* ==============================================================================
* offset.sp: sa_core offset at code 0, transient bisection
* ==============================================================================
* Bisected twice: as in a read (common mode vdd - 50 mV, driven), which gives
* offset_mv, then as in calibration (common mode at vdd, floating behind
* 1 Mohm, as the equalized bitlines float). cm_mv is the second less the
* first: the part of the offset that the start-up search sees and a read
* does not.

* ---- Trim bias and output latch, schematic ----------------------------------
.include $ROOT/ip/trim_bias.spice
.include $ROOT/ip/outlatch.spice

.param vcm = {vdd-0.05}

* ---- Supply ------------------------------------------------------------------
vsup  vdd   0     {vdd}

* ---- Data lines: common mode vdd - 50 mV, differential split evenly ----------
vcm   cm0   0     {vcm}
rcm   cm0   cm    1
vdp   sp    cm    dc 0
vdn   sn    cm    dc 0
rsp   sp    dl    2k                                      $ bitline and mux
rsn   sn    dlb   2k                                      $ bitline and mux
cbl   dl    0     40f                                     $ bitline and mux estimate
cblb  dlb   0     40f                                     $ bitline and mux estimate

* ---- Sense enable ------------------------------------------------------------
vse   ses   0     pulse(0 {vdd} 300p 40p 40p 10n 20n)
rse   ses   se    200                                     $ sae_chain last stage

* ---- Trim code 0 -------------------------------------------------------------
vcode code  0     dc 0
rtp3  code  tp3   1k                                      $ logic output
rtp2  code  tp2   1k                                      $ logic output
rtp1  code  tp1   1k                                      $ logic output
rtp0  code  tp0   1k                                      $ logic output
rtn3  code  tn3   1k                                      $ logic output
rtn2  code  tn2   1k                                      $ logic output
rtn1  code  tn1   1k                                      $ logic output
rtn0  code  tn0   1k                                      $ logic output
rhp   code  hp    1k                                      $ logic output
rhn   code  hn    1k                                      $ logic output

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

* ---- Bisection, read then calibration ----------------------------------------
* Each trial's sign is taken from the outputs at the end of the transient,
* even if not yet fully apart. After the search, trials 2 mV either side of
* the result must give full, opposite decisions: else the SA never decided or
* the offset lies outside the bracket.
let found = vector(2)*0
let cond = 0
while cond lt 2
  if cond eq 1
    alter vcm dc = $&vsup
    alter rcm = 1e6
  end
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
        echo "offset: error: no full out decision 2 mV above the offset, condition $&cond"
        quit 1
      end
    end
    if trial eq 13
      if dmid gt -swing
        echo "offset: error: no full outb decision 2 mV below the offset, condition $&cond"
        quit 1
      end
    end
    let trial = trial + 1
  end
  let found[cond] = 1000*(lo + hi)/2
  let cond = cond + 1
end

* ---- Figures -----------------------------------------------------------------
let offset = found[0]
let calibration = found[1]
let cm = found[1] - found[0]
echo "offset_mv = $&offset"
echo "cal_offset_mv = $&calibration"
echo "cm_mv = $&cm"
quit 0
.endc

.end
