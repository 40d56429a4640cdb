logic_cells: ctrl truth table, sae_chain and outlatch delays
* ==============================================================================
* logic_cells.sp: ctrl + sae_chain + outlatch in one short transient
* ==============================================================================
* Part A: ctrl alone (se from a source), all 32 input states, 2 ns each,
*         sampled at 1.6 ns into each state and compared with its equations.
* Part B: ctrl + sae_chain in their loop, se loaded by sa_core, the other
*         outputs by estimates: a calibration decision, two reads and a write;
*         delays of sae_in, se, wl_en, pre_b, eq_b.
* Part C: outlatch set and reset by SA-like edges, 5 fF load.
* Prints ctrl_errors, chain_rise_ps, chain_fall_ps, chain_cal_ps, wle_se_ps, wle_wl_en_ps,
* se_wl_off_ps, wle_pre_ps, wle_eq_ps, latch_set_ps, latch_reset_ps.

vdd   vdd  0  {vdd}
vss   vss  0  0

* ---- Part A: truth table of ctrl ---------------------------------------------
* state k in [2k, 2k+2) ns: se = bit0, we = bit1, cal = bit2, wle = bit4; bit3
* drives nothing (ctrl takes no fire), so each state is met twice
vase  sase 0  pulse(0 {vdd} 2n  50p 50p 1.95n  4n)
vawe  sawe 0  pulse(0 {vdd} 4n  50p 50p 3.95n  8n)
vaca  saca 0  pulse(0 {vdd} 8n  50p 50p 7.95n  16n)
vawl  sawl 0  pulse(0 {vdd} 32n 50p 50p 31.95n 64n)
rase  sase ase  500
rawe  sawe awe  500
raca  saca aca  500
rawl  sawl awl  500
xa    awl aca awe ase awl_en awr_en asae_in apre_b aeq_b vdd vss ctrl
* loads: pre_b 17 x 2 PMOS, eq_b 17 PMOS, wl_en 16 NAND inputs, wr_en write drv
xalp  vdd apre_b vdd vdd sky130_fd_pr__pfet_01v8 w=34 l=0.15 ad=0 as=0 pd=0 ps=0
xale  vdd aeq_b  vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=0.15 ad=0 as=0 pd=0 ps=0
xalw  vss awl_en vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=0 as=0 pd=0 ps=0
xalv  vdd awl_en vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=0 as=0 pd=0 ps=0
xalr  vss awr_en vss vss sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=0 as=0 pd=0 ps=0
calsi asae_in 0 2f

* ---- Part B: ctrl + sae_chain loop -------------------------------------------
* cal high with one 5 ns wle pulse, as sar_trim's fire cycle, then reads at 22
* and 42 ns, write at 32 ns
vbca  sbca 0  pwl(0 {vdd} 19n {vdd} 19.05n 0)
vbwe  sbwe 0  pwl(0 0 29n 0 29.05n {vdd} 39n {vdd} 39.05n 0)
vbwl  sbwl 0  pwl(0 0 2n 0 2.05n {vdd} 7n {vdd} 7.05n 0 22n 0 22.05n {vdd} 27n {vdd} 27.05n 0
+               32n 0 32.05n {vdd} 37n {vdd} 37.05n 0 42n 0 42.05n {vdd} 47n {vdd} 47.05n 0)
rbca  sbca bca  500
rbwe  sbwe bwe  500
rbwl  sbwl bwl  500
xb    bwl bca bwe bse bwl_en bwr_en bsae_in bpre_b beq_b vdd vss ctrl
xbc   bsae_in bse vdd vss sae_chain
xblp  vdd bpre_b vdd vdd sky130_fd_pr__pfet_01v8 w=34 l=0.15 ad=0 as=0 pd=0 ps=0
xble  vdd beq_b  vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=0.15 ad=0 as=0 pd=0 ps=0
xblw  vss bwl_en vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=0 as=0 pd=0 ps=0
xblv  vdd bwl_en vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=0 as=0 pd=0 ps=0
xblr  vss bwr_en vss vss sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=0 as=0 pd=0 ps=0
* se's next stage: the amplifier itself (its tail, x resets, precharges and
* tail precharge) with its trim bias, held as in a read: code 0, data lines at
* vdd - 50 mV split 100 mV, outputs on their wire to the latch. The se wire
* is in sae_chain.
vbdl  bdl    0  {vdd}
vbdlb bdlb   0  {vdd-0.1}
vbcd  bcode  0  0
xbsa  bdl bdlb bse bout boutb bcode bcode bcode bcode bcode bcode bcode bcode
+     bcode bcode bvbt vdd vss sa_core
xbtb  bvbt vdd vss trim_bias
cbo   bout  0  2f
cbob  boutb 0  2f

* ---- Part C: outlatch --------------------------------------------------------
* SA outputs: 100 ps falls through 200 ohm; set at 5 ns, reset at 15 ns, set at 25 ns
vcs   scs  0  pwl(0 {vdd} 5n {vdd} 5.1n 0 7n 0 7.1n {vdd} 25n {vdd} 25.1n 0 27n 0 27.1n {vdd})
vcr   scr  0  pwl(0 {vdd} 15n {vdd} 15.1n 0 17n 0 17.1n {vdd})
rcs   scs  cout  200
rcr   scr  coutb 200
xc    cout coutb cdout vdd vss outlatch
ccl   cdout 0 5f

.ic v(xc.q)=0 v(xc.qb)={vdd}

.control
set num_threads=1
save asae_in apre_b aeq_b awl_en awr_en ase awe aca awl
+ bwl bsae_in bse bwl_en bpre_b beq_b bwr_en cout coutb cdout vdd
tran 5p 64n
* uniform 5 ps grid: state k sits at index (2k + 1.6) ns / 5 ps
linearize asae_in apre_b aeq_b awl_en awr_en ase awe aca awl
+ bwl bsae_in bse bwl_en bpre_b beq_b bwr_en cout coutb cdout vdd
let tstep = 5p
let vh = vdd[0]/2
* ---- Part B and C: delays (a failed meas keeps the -1 set before it) --------
let chain_rise = -1
let chain_fall = -1
let chain_cal  = -1
let wle_se     = -1
let wle_wl     = -1
let se_wl_off  = -1
let wle_pre    = -1
let wle_eq     = -1
let lat_set    = -1
let lat_reset  = -1
meas tran chain_cal  trig v(bsae_in) val=$&vh rise=1        targ v(bse)    val=$&vh rise=1
meas tran chain_rise trig v(bsae_in) val=$&vh td=20n rise=1 targ v(bse)    val=$&vh td=20n rise=1
meas tran chain_fall trig v(bsae_in) val=$&vh td=20n fall=1 targ v(bse)    val=$&vh td=20n fall=1
meas tran wle_se     trig v(bwl)     val=$&vh td=20n rise=1 targ v(bse)    val=$&vh td=20n rise=1
meas tran wle_wl     trig v(bwl)     val=$&vh td=20n rise=1 targ v(bwl_en) val=$&vh td=20n rise=1
meas tran se_wl_off  trig v(bse)     val=$&vh td=20n rise=1 targ v(bwl_en) val=$&vh td=20n fall=1
meas tran wle_pre    trig v(bwl)     val=$&vh td=20n rise=1 targ v(bpre_b) val=$&vh td=20n rise=1
meas tran wle_eq     trig v(bwl)     val=$&vh td=20n rise=1 targ v(beq_b)  val=$&vh td=20n rise=1
meas tran lat_set    trig v(cout)    val=$&vh fall=1        targ v(cdout)  val=$&vh rise=1
meas tran lat_reset  trig v(coutb)   val=$&vh fall=1        targ v(cdout)  val=$&vh fall=1
let ok = (chain_rise gt 0) and (chain_fall gt 0) and (chain_cal gt 0) and (wle_se gt 0)
let ok = ok and (wle_wl gt 0) and (se_wl_off gt 0) and (wle_pre gt 0) and (wle_eq gt 0)
let ok = ok and (lat_set gt 0) and (lat_reset gt 0)

* ---- Part A: compare each state with the equations --------------------------
let err = 0
let k = 0
while k < 32
  let i = floor((k*2n + 1.6n)/tstep + 0.5)
  let b = k
  let se_  = b - 2*floor(b/2)
  let b = floor(b/2)
  let we_  = b - 2*floor(b/2)
  let b = floor(b/2)
  let cal_ = b - 2*floor(b/2)
  let b = floor(b/2)
  let b = floor(b/2)
  let wle_ = b - 2*floor(b/2)
  let e_sae = wle_
  let e_eq  = e_sae * (1 - cal_)
  let e_wl  = wle_ * (1 - cal_) * ((we_ + 1 - se_) gt 0)
  let e_wr  = we_ * wle_ * (1 - cal_)
  let err = err + abs(e_sae - (asae_in[i] gt vh)) + abs(e_sae - (apre_b[i] gt vh))
  let err = err + abs(e_eq - (aeq_b[i] gt vh)) + abs(e_wl - (awl_en[i] gt vh))
  let err = err + abs(e_wr - (awr_en[i] gt vh))
  let k = k + 1
end

* ---- Part B and C: levels at fixed times ------------------------------------
* 5 ns calibration decision: precharge off, equalize on, no wordline, no write
let i = floor(5n/tstep + 0.5)
let err = err + (bpre_b[i] lt vh) + (beq_b[i] gt vh) + (bwl_en[i] gt vh) + (bwr_en[i] gt vh)
* 26.5 ns read after se: wordline ended, no write
let i = floor(26.5n/tstep + 0.5)
let err = err + (bse[i] lt vh) + (bwl_en[i] gt vh) + (bwr_en[i] gt vh)
* 36.5 ns write after se: wordline and write driver still on
let i = floor(36.5n/tstep + 0.5)
let err = err + (bse[i] lt vh) + (bwl_en[i] lt vh) + (bwr_en[i] lt vh)
* 39 ns idle: precharge and equalize on
let i = floor(39n/tstep + 0.5)
let err = err + (bpre_b[i] gt vh) + (beq_b[i] gt vh) + (bwl_en[i] gt vh) + (bse[i] gt vh)
* latch holds: 1 at 12 ns, 0 at 22 ns, 1 at 32 ns
let err = err + (cdout[floor(12n/tstep + 0.5)] lt vh) + (cdout[floor(22n/tstep + 0.5)] gt vh)
let err = err + (cdout[floor(32n/tstep + 0.5)] lt vh)

if ok
  echo "ctrl_errors = $&err"
  let x = chain_rise*1e12
  echo "chain_rise_ps = $&x"
  let x = chain_fall*1e12
  echo "chain_fall_ps = $&x"
  let x = chain_cal*1e12
  echo "chain_cal_ps = $&x"
  let x = wle_se*1e12
  echo "wle_se_ps = $&x"
  let x = wle_wl*1e12
  echo "wle_wl_en_ps = $&x"
  let x = se_wl_off*1e12
  echo "se_wl_off_ps = $&x"
  let x = wle_pre*1e12
  echo "wle_pre_ps = $&x"
  let x = wle_eq*1e12
  echo "wle_eq_ps = $&x"
  let x = lat_set*1e12
  echo "latch_set_ps = $&x"
  let x = lat_reset*1e12
  echo "latch_reset_ps = $&x"
else
  echo "error: a delay measure failed"
end
.endc
.end
