* ==============================================================================
* sa_standin_bias.spice: trim_bias stand-in, bias line held low
* ==============================================================================

.subckt trim_bias vbt vdd vss
rvbt  vbt   vss   1meg
.ends trim_bias
