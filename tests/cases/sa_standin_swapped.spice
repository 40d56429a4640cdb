* ==============================================================================
* sa_standin_swapped.spice: sa_core stand-in with its outputs swapped
* ==============================================================================
* out falls when v(dl) < v(dlb): a wiring slip the benches must reject.

.subckt sa_core dl dlb se out outb tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 hp hn vbt vdd vss
boutb outbs vss v = v(vdd)*(1 - u(v(se)-v(vdd)/2)*u(v(dl)-v(dlb)))
bout  outs  vss v = v(vdd)*(1 - u(v(se)-v(vdd)/2)*u(v(dlb)-v(dl)))
ro    outs  out   1k
rob   outbs outb  1k
co    out   vss   100f
cob   outb  vss   100f
.ends sa_core
