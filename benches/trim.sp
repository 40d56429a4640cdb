residual offset after the start-up search, whole column
* ==============================================================================
* trim.sp: start-up search, then the offset left at the code it chose
* ==============================================================================
* The search runs with every row idle. Once done, the code is held and the
* differential v(bl0) - v(blb0) that flips the decision is found by bisection
* in read-like cycles: each cycle drives the selected bitlines through 500 ohm
* from the precharge level to vdd - 50 mV -/+ half the differential.

.include $ROOT/ip/array.spice
.include $ROOT/ip/column.spice
.include $ROOT/benches/sar_cosim.spice

.param rsrc=500 tedge=100p

* ---- supply ramp -------------------------------------------------------------
vdd vdd 0 pwl(0 0 10n {vdd})

* ---- device under test -------------------------------------------------------
xdut vdd 0 rs0 rs1 rs2 rs3 rs4 rs5 rs6 rs7 rs8 rs9 rs10 rs11 rs12 rs13 rs14
+ rs15 wle csel we din cal tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 hp hn dout
+ bl0 blb0 bl1 blb1 column_core
cdout dout 0 5f

* ---- clock, wle and reset: cycle k starts at 40 + 10k ns ---------------------
vclk  clk_s  0 pulse(0 {vdd} 40n {tedge} {tedge} {5n-tedge} 10n)
rclk  clk_s  clk  {rsrc}
vwle  wle_s  0 pulse(0 {vdd} 40n {tedge} {tedge} {5n-tedge} 10n)
rwle  wle_s  wle  {rsrc}
vrstn rstn_s 0 pwl(0 0 35n 0 {35n+tedge} {vdd})
rrstn rstn_s rstn {rsrc}

* ---- differential source on the selected bitlines ----------------------------
* From the second cycle after done, each cycle's high phase takes the common
* level to vdd - 50 mV; vdp and vdn add -/+ half the differential. The control
* block moves the start from its placeholder at cycle 40 once done has risen.
vinj  injc 0 pulse({vdd} {vdd-0.05} 440.2n {tedge} {tedge} 4.6n 10n)
vdp   injp injc dc 0
vdn   injn injc dc 0
rinjp injp bl0  {rsrc}
rinjn injn blb0 {rsrc}

* ---- idle inputs -------------------------------------------------------------
vlow low 0 0
rrs0  low rs0  {rsrc}
rrs1  low rs1  {rsrc}
rrs2  low rs2  {rsrc}
rrs3  low rs3  {rsrc}
rrs4  low rs4  {rsrc}
rrs5  low rs5  {rsrc}
rrs6  low rs6  {rsrc}
rrs7  low rs7  {rsrc}
rrs8  low rs8  {rsrc}
rrs9  low rs9  {rsrc}
rrs10 low rs10 {rsrc}
rrs11 low rs11 {rsrc}
rrs12 low rs12 {rsrc}
rrs13 low rs13 {rsrc}
rrs14 low rs14 {rsrc}
rrs15 low rs15 {rsrc}
rcsel low csel {rsrc}
rwe   low we   {rsrc}
rdin  low din  {rsrc}

.control
set num_threads=1
save v(vdd) v(dout) v(done) v(tp3) v(tp2) v(tp1) v(tp0) v(tn3) v(tn2) v(tn1) v(tn0)

* ---- search, until done or its 40-cycle limit ----
* The bisection starts on done, not at the limit: the search takes about 11
* of its 40 cycles, and idling to the limit cost half of every run.
stop when v(done) > 0.9
stop when time > 439n
tran 50p 700n
let last = length(time) - 1
let half = v(vdd)[last] / 2
let vsup = v(vdd)[last]
if v(done)[last] lt 0.9
  echo "error: the search had not finished by its 40th cycle"
  quit 1
end
let tdone = time[last]
let first = 40n + 10n * (floor((tdone - 40n) / 10n) + 2)
let vlow = vsup - 0.05
let tinj = first + 0.2n
alter @vinj[pulse] = [ $&vsup $&vlow $&tinj 100p 100p 4.6n 10n ]
delete all
let until = first - 0.5n
stop when time > $&until
resume
let last = length(time) - 1
let code = 8*(v(tn3)[last] gt half) + 4*(v(tn2)[last] gt half) + 2*(v(tn1)[last] gt half) + (v(tn0)[last] gt half)
let code = code - 8*(v(tp3)[last] gt half) - 4*(v(tp2)[last] gt half) - 2*(v(tp1)[last] gt half) - (v(tp0)[last] gt half)
echo "search done at $&tdone s, code $&code, bisection from $&first s"

* ---- bisections, one read-like cycle a step ----
* Pass 0 holds the high phase at vdd - 50 mV, as a read does; pass 1 keeps it
* at vdd, where the search decided. Their difference is the calibration-to-read
* term at the chosen code; what pass 1 leaves is rounding and the rest.
let pass = 0
let start = first
let ok = 1
let flips = vector(2)
while pass lt 2
  if pass eq 1
    let start = first + 11 * 10n
    let tinj = start + 0.2n
    alter @vinj[pulse] = [ $&vsup $&vsup $&tinj 100p 100p 4.6n 10n ]
  end
  let lo = -20m
  let hi = 20m
  let step = 0
  while step lt 11
    let d = (lo + hi) / 2
    let dp = d / 2
    let dn = -d / 2
    alter vdp dc = $&dp
    alter vdn dc = $&dn
    delete all
    let until = start - 0.5n + (step + 1) * 10n
    stop when time > $&until
    resume
    let last = length(time) - 1
    if time[last] lt until
      let ok = 0
    end
    let q = v(dout)[last]
    echo "bisection $&pass step $&step: differential $&d V, dout $&q V"
    if q gt half
      let hi = d
    else
      let lo = d
    end
    let step = step + 1
  end

* a flip point at an end of the range was never bracketed
  if lo le -19.9m
    let ok = 0
  end
  if hi ge 19.9m
    let ok = 0
  end
  let flips[pass] = (lo + hi) / 2 * 1000
  let pass = pass + 1
end

if ok
  let residual = flips[0]
  let residual_cal = flips[1]
  let cm = flips[1] - flips[0]
  echo "residual_mv = $&residual"
  echo "residual_cal_mv = $&residual_cal"
  echo "cm_mv = $&cm"
  echo "code = $&code"
else
  echo "error: a bisection did not bracket the flip point"
  quit 1
end
.endc
.end
