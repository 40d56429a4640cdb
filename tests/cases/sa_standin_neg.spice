* ==============================================================================
* sa_standin_neg.spice: sa_core stand-in, offset -4.1 mV, slow outb side
* ==============================================================================
* Offset -4.1 mV plus 2.9 mV a code unit; tp3 weighs 1.6 mV more than 8 units,
* so the largest step (4.5 mV) is between codes -7 and -8. hp weighs half a
* unit (1.45 mV), hn 0.4 unit (1.16 mV). Output time constants are swapped
* against the other stand-in: 150 ps (out), 100 ps (outb); the winning side's
* output source follows se down, as in the other.
* With the inputs at vdd, as in calibration, the offset moves by -0.8 mV from
* its value at vdd - 50 mV (linear in the inputs' common mode).

.subckt sa_core dl dlb se out outb tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 hp hn vbt vdd vss
bshift shift vss v = -4.1m + 2.9m*(8*u(v(tn3)-v(vdd)/2) + 4*u(v(tn2)-v(vdd)/2)
+ + 2*u(v(tn1)-v(vdd)/2) + u(v(tn0)-v(vdd)/2) - 8*u(v(tp3)-v(vdd)/2)
+ - 4*u(v(tp2)-v(vdd)/2) - 2*u(v(tp1)-v(vdd)/2) - u(v(tp0)-v(vdd)/2)
+ + 0.4*u(v(hn)-v(vdd)/2) - 0.5*u(v(hp)-v(vdd)/2)) - 1.6m*u(v(tp3)-v(vdd)/2)
+ + -16m*((v(dl) + v(dlb))/2 - v(vdd) + 0.05)
bout  outs  vss v = v(vdd)*(1 - min(max(v(se)/v(vdd), 0), 1)*u(v(dl)-v(dlb)-v(shift)))
boutb outbs vss v = v(vdd)*(1 - min(max(v(se)/v(vdd), 0), 1)*u(v(dlb)-v(dl)+v(shift)))
ro    outs  out   1k
rob   outbs outb  1k
co    out   vss   150f
cob   outb  vss   100f
.ends sa_core
