* ==============================================================================
* cell_standins.spice: behavioural stand-ins for the cell bench's tests
* ==============================================================================
* Resistive cells with known answers, so the bench's measurements can be
* checked by hand. Access conductance is linear in the wordline; each inverter
* switches at vm with a 10 mV wide tanh.

* ---- bit cell ----------------------------------------------------------------
.subckt bitcell bl blb wl vdd vss
+ racc_q=18k racc_qb=18k rdown=1k rup=40k vm=0.9 cnode=20f cbit=5f
bacc_q   bl   q    i = v(wl,vss)/v(vdd,vss)*v(bl,q)/racc_q
bacc_qb  blb  qb   i = v(wl,vss)/v(vdd,vss)*v(blb,qb)/racc_qb
bdown_q  q    vss  i = v(q,vss)/rdown*0.5*(1+tanh((v(qb,vss)-vm)/0.01))
bup_q    vdd  q    i = v(vdd,q)/rup*0.5*(1-tanh((v(qb,vss)-vm)/0.01))
bdown_qb qb   vss  i = v(qb,vss)/rdown*0.5*(1+tanh((v(q,vss)-vm)/0.01))
bup_qb   vdd  qb   i = v(vdd,qb)/rup*0.5*(1-tanh((v(q,vss)-vm)/0.01))
cq       q    vss  {cnode}
cqb      qb   vss  {cnode}
cbl      bl   vss  {cbit}
cblb     blb  vss  {cbit}
.ends bitcell

* ---- wordline load -----------------------------------------------------------
.subckt wl_load wl vss
cwl      wl   vss  10f
.ends wl_load

* ---- wordline driver: 100 ps delay line, ideal output ------------------------
.subckt wldrv rs wl_en wl vdd vss
bbuf     in   vss  v = v(wl_en,vss)
rsrc     in   line 50
tdelay   line vss  far vss z0=50 td=100p
rend     far  vss  50
bwl      wl   vss  v = v(vdd,vss)*0.5*(1+tanh((2*v(far,vss)-v(vdd,vss)/2)/0.02))
+                     *0.5*(1+tanh((v(rs,vss)-v(vdd,vss)/2)/0.02))
.ends wldrv

* ---- precharge: resistors switched by pre_b, no equalize ---------------------
.subckt precharge bl blb pre_b eq_b vdd
+ rpre_bl=5k rpre_blb=5k
bpre_bl  vdd  bl   i = v(vdd,bl)/rpre_bl*0.5*(1-tanh((v(pre_b)-v(vdd)/2)/0.02))
bpre_blb vdd  blb  i = v(vdd,blb)/rpre_blb*0.5*(1-tanh((v(pre_b)-v(vdd)/2)/0.02))
.ends precharge

* ---- column mux and write driver ---------------------------------------------
.subckt colmux bl0 blb0 bl1 blb1 dl dlb csel wr_en din vdd vss
+ rgate=200 rdrive=100
btg0     bl0  dl   i = v(bl0,dl)/rgate*0.5*(1-tanh((v(csel,vss)-v(vdd,vss)/2)/0.02))
btgb0    blb0 dlb  i = v(blb0,dlb)/rgate*0.5*(1-tanh((v(csel,vss)-v(vdd,vss)/2)/0.02))
btg1     bl1  dl   i = v(bl1,dl)/rgate*0.5*(1+tanh((v(csel,vss)-v(vdd,vss)/2)/0.02))
btgb1    blb1 dlb  i = v(blb1,dlb)/rgate*0.5*(1+tanh((v(csel,vss)-v(vdd,vss)/2)/0.02))
bwr_dl   dl   vss  i = v(dl,vss)/rdrive*0.5*(1+tanh((v(wr_en,vss)-v(vdd,vss)/2)/0.02))
+                     *0.5*(1-tanh((v(din,vss)-v(vdd,vss)/2)/0.02))
bwr_dlb  dlb  vss  i = v(dlb,vss)/rdrive*0.5*(1+tanh((v(wr_en,vss)-v(vdd,vss)/2)/0.02))
+                     *0.5*(1+tanh((v(din,vss)-v(vdd,vss)/2)/0.02))
.ends colmux
