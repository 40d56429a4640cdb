* ==============================================================================
* sa_standin_pos.spice: sa_core stand-in, offset +7.3 mV, slow out side
* ==============================================================================
* Offset 7.3 mV plus 2.9 mV a code unit; tn3 weighs 1.0 mV more than 8 units,
* so the largest step (3.9 mV) is between codes +7 and +8. hn weighs half a
* unit (1.45 mV), hp 0.4 unit (1.16 mV). The winning side's output source
* follows se down (vdd - v(se)), with no step that the solver must find, and
* the output follows it through 1 kohm into 100 fF (out) or 150 fF (outb):
* after a step of se that is 69.3 ps and 104.0 ps from se at 50% to the
* output at 50%, after a ramp somewhat more.
* With the inputs at vdd, as in calibration, the offset moves by +1.6 mV from
* its value at vdd - 50 mV (linear in the inputs' common mode).

.subckt sa_core dl dlb se out outb tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 hp hn vbt vdd vss
bshift shift vss v = 7.3m + 2.9m*(8*u(v(tn3)-v(vdd)/2) + 4*u(v(tn2)-v(vdd)/2)
+ + 2*u(v(tn1)-v(vdd)/2) + u(v(tn0)-v(vdd)/2) - 8*u(v(tp3)-v(vdd)/2)
+ - 4*u(v(tp2)-v(vdd)/2) - 2*u(v(tp1)-v(vdd)/2) - u(v(tp0)-v(vdd)/2)
+ + 0.5*u(v(hn)-v(vdd)/2) - 0.4*u(v(hp)-v(vdd)/2)) + 1.0m*u(v(tn3)-v(vdd)/2)
+ + 32m*((v(dl) + v(dlb))/2 - v(vdd) + 0.05)
bout  outs  vss v = v(vdd)*(1 - min(max(v(se)/v(vdd), 0), 1)*u(v(dl)-v(dlb)-v(shift)))
boutb outbs vss v = v(vdd)*(1 - min(max(v(se)/v(vdd), 0), 1)*u(v(dlb)-v(dl)+v(shift)))
ro    outs  out   1k
rob   outbs outb  1k
co    out   vss   100f
cob   outb  vss   150f
.ends sa_core
