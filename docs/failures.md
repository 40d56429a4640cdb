# Design failures

Each entry records what failed, its cause and the fix. Figures are from
schematic simulations at the corner named.

## 1. Bit cell and array

**Bitline capacitance read 30.6 fF at tt and 34.8 fF at fs_hot.** The charge
was integrated during recovery after a write of 0, while the falling wordline,
the still-on write driver and the flipping cell overlapped the precharge.
Both lines of the cell bench now start at 0 V with the wordline and driver off,
and the precharge charge is divided by 2 vdd: 23.5 to 24.5 fF at every corner.

**Read current taken from one cell holding one value.** A mismatch draw that is
weak on the other side was missed. Two static cells, one for each value, are
simulated and the smaller current is reported.

**Destructive read not exercised by the cell bench's test.** The first stand-in
used a weak pull-down that settled symmetric and lost no data. The test now
uses a strong access device on one side, which really flips the stand-in.

## 2. Sense amplifier and trim

**Trim moved the offset the wrong way.** With 0.5 um current devices and little
current, the cells' capacitance and channel charge outweighed their current.
The current devices were made short and given more current.

**Trim switch on the internal node.** Its switched capacitance moved the offset
by about 12 mV a unit, the wrong way, since 1 fF of imbalance between the
internal nodes is worth about 25 mV. The current device now sits on the node
and the switch at the tail.

**Output latch kickback.** Both latch nodes dip to about 1 V before they part,
so the NAND latch's Miller kick depended on the state it held: more than 20 mV
of hysteresis. Two inverters now buffer each latch node, the first switching
near 0.7 V.

**Slow decision, about 450 ps at tt.** A 1/1 um input pair and 0.3 to 0.5 um
latch lengths. The input pair became 1.4/0.7 um (about the same area) and the
latch devices 0.15 um long.

**Trim span and step missed over corners** (dac bench, nominal): span +/-29.9 mV
at tt and +/-9.8 mV at ss_cold, step 6.2 mV at ff_hot. The unit current was
subthreshold with its source at the tail while its replica's source was at
ground, so it did not track the input pair's transconductance, and the bias
node drooped as cells switched on.

**Start-up search walked to code -15 in the whole column** (trim bench, tt,
nominal: residual -11.7 mV). With the inputs equalized, consecutive decisions
at code 0 alternated 0, 1, 0, 1: each decision biased the next. The internal
nodes under the latch recharge only through the latch devices in subthreshold,
so the last winner's node starts the next decision low.

## 3. Control, timing and logic

**Output latch set path 163 ps at tt.** Three stages and a 1 um NAND pull-up.
Widening the set and reset PMOS to 1.5 um gave 146 ps, still over the 100 ps
budget at tt; the slow-corner budget of 250 ps is met (210 ps at ss_cold).

**Sense-enable chain 826 ps at tt.** The delay NMOS was too long; 0.65 um gives
618 ps.

**Search outputs 1 ns late.** The co-simulation element has its own delay,
1 ns by default; it is set to 300 ps.

## 4. Benches

**Read bench took 75 s a corner.** A 2 ps print step also caps ngspice's time
step. With 20 ps the adaptive step does the work, the figures move by 2 ps and
the run takes 6 s.

**Comparisons in `.control` wrote files.** `>` and `<` in `let` and `if` are
output redirections in ngspice's control language; `gt`, `lt`, `ge` and `le`
are used.

**Measures anchored on an edge count caught the calibration edge.** `rise=1`
counts every earlier edge; the logic deck's measures are anchored with `td`.
