* ==============================================================================
* sar_sa_stuck1.spice: broken sense amplifier, dout stuck at 1
* ==============================================================================
* Test stand-in, not IP: the search must end at code +15, not pass silently.

.subckt sar_sa_model dl dlb fire tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 hp hn dout vdd vss
rout  dout vdd 1k
.ends sar_sa_model
