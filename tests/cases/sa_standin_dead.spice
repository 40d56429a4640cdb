* ==============================================================================
* sa_standin_dead.spice: sa_core stand-in that never decides
* ==============================================================================

.subckt sa_core dl dlb se out outb tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 hp hn vbt vdd vss
ro    vdd   out   1k
rob   vdd   outb  1k
rdl   dl    vss   1g
rdlb  dlb   vss   1g
.ends sa_core
