* ==============================================================================
* sa_standin_outlatch.spice: outlatch stand-in, no load on its inputs
* ==============================================================================

.subckt outlatch out outb dout vdd vss
rin   out   vss   1g
rinb  outb  vss   1g
rout  dout  vss   1g
rq    q     vss   1g                                      $ latch nodes the decks hold
rqb   qb    vss   1g
.ends outlatch
