budget: sa_core offset budget by matched group, threshold sensitivity
* ==============================================================================
* budget.sp: offset sigma of each matched group of sa_core
* ==============================================================================
* Nominal devices, code 0, in the offset bench's two conditions: as in a read
* (common mode vdd - 50 mV, driven) and as in calibration (common mode at vdd,
* floating behind 1 Mohm, as the equalized bitlines float). In each, the
* offset is bisected once as is, then once with each listed device's
* threshold raised by dvt (its BSIM4 delvto); the shift over dvt is the
* device's weight at the input in that condition. budget_post.py turns
* weights into each group's sigma in both conditions and the group's
* common-mode weight, which the real-number model takes. Devices are named as
* in the schematic; budget_map.py finds each one's instances (an extracted
* core's renumbered fingers) in the netlist of the run, cells.spice.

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

op
let vnow = v(vdd)
set supply = "$&vnow"
destroy all
let vsup  = $supply
let swing = vsup/2
let dvt   = 0.01

* ---- Devices: instance, group, units it stands for ---------------------------
* Groups: 1 input pair, 2 nmos latch, 3 pmos latch, 4 x/xb reset, 5 sa/sab
* precharge, 6 trim units, 7 trim feeds and cascodes, 8 output buffers,
* 9 tail. At code 0 every tp unit steers to mb and every tn unit to ma, so one
* unit stands for its side's 15 (a half unit for itself). The decision NOR, its
* inverter and the code complements switch after the decision or not at all
* and are left out. The post script reads each device's fingers, kind and size
* from the map and prints each group's sigma.
set devs = ( xin1 xin2 xnl1 xnl2 xpl1 xpl2 xpx1 xpx2 xpc1 xpc2 xtp0.xc xtn0.xc xhp.xc xhn.xc xtp0.xsx xtn0.xsx xca xcb xea xeb xka xkb xbn1 xbp1 xbn2 xbp2 xbn3 xbp3 xbn4 xbp4 xtl )
compose group values 0 1 1 2 2 3 3 4 4 5 5 6 6 6 6 6 6 7 7 7 7 7 7 8 8 8 8 8 8 8 8 9
compose units values 0 1 1 1 1 1 1 1 1 1 1 15 15 1 1 15 15 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
shell python3 $ROOT/benches/budget_map.py $ROOT/ip/sa_core.spice cells.spice budget_map.ngs budget_map.txt $devs
source budget_map.ngs
if $?budget_fingers eq 0
  echo "budget: error: no device map"
  quit 1
end
if budget_owner[length(budget_owner)-1] ne length(group) - 1
  echo "budget: error: groups and device map differ"
  quit 1
end
let vos0  = 0
let vos   = 0
let nominal = vector(2)*0

* cond 0: read, cond 1: calibration
let cond = 0
while cond lt 2
  if cond eq 1
    alter vcm dc = $&vsup
    alter rcm = 1e6
    set condname = cal
  else
    set condname = read
  end
* index 0 is the nominal run; device k (from 1) is the k-th of devs
  let index = 0
  foreach dev none $devs
    let j = 0
    foreach finger $budget_fingers
      if budget_owner[j] eq index
        alter m.xsa.$finger delvto = $&dvt
        let shift = 0
        let shift = @m.xsa.{$finger}[delvto]
        if abs(shift - dvt) gt 1e-6
          echo "budget: error: delvto of $finger not set"
          quit 1
        end
      end
      let j = j + 1
    end

* Bisection about the nominal offset; trials 2 mV either side of the result
* must give full, opposite decisions.
    let lo = vos0 - 0.064
    let hi = vos0 + 0.064
    if index eq 0
      let lo = -0.128
      let hi = 0.128
    end
    let trial = 0
    while trial lt 16
      let mid = (lo + hi)/2
      if trial eq 14
        let mid = (lo + hi)/2 + 0.002
      end
      if trial eq 15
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
      if trial lt 14
        if dmid gt 0
          let hi = mid
        else
          let lo = mid
        end
      end
      if trial eq 14
        if dmid lt swing
          echo "budget: error: no full out decision 2 mV above the offset, $dev, $condname"
          quit 1
        end
      end
      if trial eq 15
        if dmid gt -swing
          echo "budget: error: no full outb decision 2 mV below the offset, $dev, $condname"
          quit 1
        end
      end
      let trial = trial + 1
    end
    let vos = (lo + hi)/2
    if index eq 0
      let vos0 = vos
      let vos0mv = 1000*vos0
      echo "budget nominal $condname vos_mv $&vos0mv"
      let nominal[cond] = vos0mv
    else
      let j = 0
      foreach finger $budget_fingers
        if budget_owner[j] eq index
          alter m.xsa.$finger delvto = 0
        end
        let j = j + 1
      end
      let weight = (vos - vos0)/dvt
      let g = group[index]
      let u = units[index]
      echo "budget device $dev $condname group $&g units $&u weight $&weight"
    end
    let index = index + 1
  end
  let cond = cond + 1
end
let vos0mv = nominal[0]
let vos0calmv = nominal[1]
echo "vos_nominal_mv = $&vos0mv"
echo "vos_nominal_cal_mv = $&vos0calmv"
quit 0
.endc

.end
