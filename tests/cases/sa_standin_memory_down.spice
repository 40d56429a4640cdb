* ==============================================================================
* sa_standin_memory_down.spice: sa_core stand-in with a memory of -1.3 mV
* ==============================================================================
* Offset 7.3 mV plus 2.9 mV a code unit; tn3 weighs 1.0 mV more than 8 units,
* so the largest step (3.9 mV) is between codes +7 and +8. hn weighs half a
* unit (1.45 mV), hp 0.4 unit (1.16 mV). While se is above vdd/2 the output of
* the winning side falls with a time constant of 100 ps (out) or 150 ps (outb):
* 69.3 ps and 104.0 ps from se at 50% to the output at 50%.
* Memory: while se is high, mem follows (v(outb) - v(out))/vdd with a 100 ps
* time constant; while se is low, memh follows mem. The offset moves by -1.3 mV
* times memh, so a decision for out (mem = +1) moves the next flip point up
* by -1.3 mV and one for outb down by -1.3 mV: memory_mv = 2.6.

.subckt sa_core dl dlb se out outb tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 hp hn vbt vdd vss
bshift shift vss v = 7.3m + 2.9m*(8*u(v(tn3)-v(vdd)/2) + 4*u(v(tn2)-v(vdd)/2)
+ + 2*u(v(tn1)-v(vdd)/2) + u(v(tn0)-v(vdd)/2) - 8*u(v(tp3)-v(vdd)/2)
+ - 4*u(v(tp2)-v(vdd)/2) - 2*u(v(tp1)-v(vdd)/2) - u(v(tp0)-v(vdd)/2)
+ + 0.5*u(v(hn)-v(vdd)/2) - 0.4*u(v(hp)-v(vdd)/2)) + 1.0m*u(v(tn3)-v(vdd)/2)
+ + -1.3*1m*v(memh)
bout  outs  vss v = v(vdd)*(1 - u(v(se)-v(vdd)/2)*u(v(dl)-v(dlb)-v(shift)))
boutb outbs vss v = v(vdd)*(1 - u(v(se)-v(vdd)/2)*u(v(dlb)-v(dl)+v(shift)))
ro    outs  out   1k
rob   outbs outb  1k
co    out   vss   100f
cob   outb  vss   150f
bmem  vss   mem   i = u(v(se)-v(vdd)/2)*((v(outb)-v(out))/v(vdd) - v(mem))*1e-3
cmem  mem   vss   100f
rmem  mem   vss   1e12
bmemh vss   memh  i = (1-u(v(se)-v(vdd)/2))*(v(mem) - v(memh))*1e-3
cmemh memh  vss   100f
rmemh memh  vss   1e12
.ends sa_core
