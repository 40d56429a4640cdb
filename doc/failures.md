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

**Decisions alternated at equal inputs.** The internal nodes x and xb were not
reset, so each decision biased the next by about 1 mV each way, and the search
walked to code -15. PMOS precharge of x and xb to vdd, gated by se, fixed it:
the decide bench's memory check reads 0 mV at tt and ss_cold.

**Switched trim units had the wrong sign, and the step halved after a code
change.** Units that turn on at se give part of their channel charge to the
internal node, more than their current removes in the decision; switching a
unit also moved its gate charge onto the bias node, which took about 10 ns to
settle. The current devices now conduct all the time and the code only steers
each one to its own side or the other.

**Steps did not track over corners.** A bias that follows the input device
alone (its current goes as vdd squared) gave steps 2:1 apart over the corners,
low at ss_cold; one Vt across a resistor alone gave 2.2:1, high at fs_hot. The
two legs are summed into one mirror: 1.7:1, and every corner's span and step
are met nominally (dac bench), with 0.3 mV of margin on the span at ss_cold.

**Offset sigma rose to 12.5 mV at tt** (limit 10) after the internal nodes were
precharged: the low-threshold latch devices stay off until x falls by their
Vt, so their spread reaches the input at about 0.7 of its value.

Widening the latch devices was tried against it (offset bench, 30 seeds at
tt): 4/0.3 um gave 10.4 mV, 6/0.3 um 10.0 mV and 8/0.3 um 9.87 mV, but the
last made the decision 602 ps at ss_cold and 125 C and took the span at ff_hot
down to 32.4 mV with the half units near zero. One seed at -26 mV dominates the
spread in every variant. The 2/0.15 um latch is kept, and the row stays open.

**Supply current rose to 91 uA at tt** (limit 80) with the steered trim array,
which draws about 11.5 uA all the time, and its bias of 5.1 uA.

**Residual offset -5.19 mV at ss_cold** (trim bench, seed 2). The search
settled at code -8 where a read-like bisection puts the flip point: the offset
seen with the inputs equalized at vdd differs from the one at vdd - 50 mV by
several millivolts at 1.62 V and -40 C, far above the 1 mV budgeted for it.

**Equalizing x with xb raised the offset** (offset bench, 30 seeds, tt,
schematic: 16.8 mV against 13.7). After the operating point the equalized
nodes float near vdd through the latch NMOS in subthreshold, so the latch
devices still start off and their threshold weight at the input (0.73, budget
bench) comes from regeneration, not from the reset level. The reset to vdd
is kept. Self-biasing x/xb by the trim current instead gave a budget of
17.9 mV, since each trim unit then sets x's level; trim units straight on x/xb
moved x's precharge level with the code until the decide bench at ff_hot
found no decision inside its bracket.

**Offset sigma, three attempts** (offset bench, 30 seeds, tt, schematic;
row offset_sigma, at most 10 mV). The budget bench (doc/offset_budget.md)
showed the NMOS latch pair (9.7 mV), the input pair (8.1 mV) and the
evaluation feeds xea/xeb (6.0 mV) as the terms.
1. x/xb equalized instead of charged to vdd: 16.8 mV, not kept (above).
2. Input pair 2/1 um, latch 4/0.25 um, evaluation feeds 6/0.15 um: 8.29 mV,
   but the trim reversed at ff_hot (span_pos -40.7 mV, dac bench) and the
   span at ss_cold fell to 30.4 mV. A wide feed's own charge onto the 15 fF of
   steer-switch drains on ma/mb outweighs the steered current when hot; with
   3 um feeds code +15 still read -10.9 mV at ff_hot, 125 C (decide bench).
3. Input pair 2/1 um, latch 4/0.25 um, feeds back at 1 um: 10.32 mV (budget
   RSS 10.03 mV: latch 6.7, input pair 5.3, feeds 5.1). The latch length is
   held at 0.25 um by the 528 ps decision at ss_cold, 125 C, and the input
   pair cannot widen without shrinking the trim step. sa_core's supply current
   rose from 21.3 to 24.4 uA (power bench, tt). The row stays open.

**Calibration-to-read term over its 1 mV budget** (offset bench, 5 seeds,
code 0, schematic): up to 3.0 mV at sf_hot and -1.9 to +3.2 mV over the 30
seeds at tt. At vdd the pair's gain is higher, so every mismatch term is seen
about 10% smaller, and at code 0 the term follows the untrimmed offset. At the
code the search chooses the trim's own shift cancels most of it: the trim
bench's second bisection gives -0.78 to +0.61 mV at sf_hot over 10 seeds.
The own row calibration_common_mode stays open.

**Residual offset close to its limit at sf_hot** (trim bench, 10 seeds,
schematic: +4.76 mV at seed 7, limit 5). The trim bench's two bisections split
it: the calibration-to-read term at the chosen code is +0.23 mV, and +4.99 mV
is left at vdd, where the search decided. Half a step there is 2.2 mV, and
the half units give only 1.3 mV (dac bench, sf_hot) instead of half a step,
so the search's rounding point sits about 0.9 mV off; the remainder is the
difference between the floating, equalized inputs of calibration and driven
ones. The half cell's length is the next term to mend.

## 3. Control, timing and logic

**Supply current 82.6 to 84.9 uA at tt** (limit 80, first cut). Each read
discharged the fifteen load columns' bitlines fully: the wordline stayed on
for 0.73 ns. Sense enable now comes 100 ps earlier (read margin still 203 mV
at fs_hot), se ends the wordline through wider gates, and the precharge
devices are 0.6 um instead of 1 um, since pre_b drives seventeen pairs of them:
78.8 uA with the first-cut amplifier.

**Output latch set path 163 ps at tt.** Three stages and a 1 um NAND pull-up.
Widening the set and reset PMOS to 1.5 um gave 146 ps, still over the 100 ps
budget at tt; the slow-corner budget of 250 ps is met (210 ps at ss_cold).

**Sense-enable chain 826 ps at tt.** The delay NMOS was too long; 0.65 um gives
618 ps.

**Co-simulation hung in about one run in three.** ngspice 45's Icarus shim
(ivlng) passes control between ngspice and the Icarus thread on condition
variables with no predicate, and both threads were found waiting for each other
(the logic deck, six runs at tt: two hung). The search logic is now built with
Verilator through ngspice's vlnggen script, whose library runs in ngspice's own
thread: no hang in the runs since.

**Search outputs 1 ns late.** The co-simulation element has its own delay,
1 ns by default; it is set to 300 ps.

**Supply current, three attempts** (power bench, tt, codes 0 and +/-15,
schematic; limit 80 uA).
1. The fifteen other columns became a wordline load only (their pass devices'
   bitline and storage nodes at vss), their precharge went, and ctrl's
   precharge drivers shrank to two columns: 60.5 uA.
2. se ends a read's wordline through one gate, wl_en = !(wln | (se & web)):
   66.5 uA, because sa_core had grown by 5 uA meanwhile and se now drives the
   new gate (sense-enable chain 8.7 to 10.1 uA).
3. Sense-enable chain without its gate-load capacitors, longer delay devices
   and weak reset devices: 65.2 uA; with the resized amplifier, 64.1 uA. Met.

**One-gate wordline end cost margin at fs_hot** (read bench, schematic):
143 mV against 182 mV before. The gate's pull-up is a stack of two PMOS and the
driver NAND had been narrowed, so the wordline rose about 40 ps later. The
NAND went back to its old sizes and the stack became 6/6 um.

**Weak-reset chain lost its tracking at fs_hot** (read bench, fs_hot, -40 C):
margin 108 mV with tt unchanged. A stage with a weak NMOS switches near
vdd - |Vtp|, so with fast PMOS se came early. Reset length 0.50 to 0.30 um and
delay length 0.40 to 0.52 um: 178 mV at fs_hot.

**Bitline swing barely cut** (read bench, schematic): 1.57 V at sf_hot, -40 C
(was 1.84 V), 1.14 to 1.17 V at tt. The wordline's end still passes wl_en,
which carries sixteen NAND inputs (about 50 fF) and falls 120 ps after se, and
the amplifier's kickback lowers both selected bitlines by 0.3 to 0.5 V after
se. A lighter wl_en, an end path in each row driver and less kickback are the
next steps; the own row read_swing (at most 1.6 V) holds what is reached.

**The sense-enable chain still draws 8.8 uA** (power bench, tt). Removing its
capacitors saved about 2 uA, but se now also drives the wordline's end gate and
the amplifier's se inverter.

**Bitline swing 1.69 V after the tail grew to 16 um** (read bench, sf_hot,
-40 C, schematic, clean-clone run; own row at most 1.6 V). The tail's gate
added about 25 fF to se, whose 3 um driver then rose later, and the wordline
ends on se. With a 4 um tail the same deck gave 1.57 V. Fix: a 6 um se driver
and 0.47 um delay devices (0.52 um before, for the driver's larger gate):
1.57 V at sf_hot, read margin 176 mV at fs_hot, 125 C (limit 125 mV), supply
current 70.7 uA at tt (power bench; sae_chain 12.9 uA against 8.8 uA).

**The logic bench took every code for an unknown** (logic bench, first run
around a stand-in model): all 311 cases failed the "is a code" check. Icarus
13's `$isunknown` returned 1 for a concatenation of known vectors ({tp, tn})
and answered right on a single variable. The bench checks the bits one by
one.

**The reset test set the model's offset at time 0** (found on reading): the
model's own initial block also writes v_sys_mv at time 0, so the order
decided which value stood. The bench sets the model's variables 1 ns in.

**Flow's slow corner taken hot** (flow bench, attempt 1 at flow_setup_slow):
with the ss_100C_1v60 Liberty the setup slack was +0.0064 ns; the same routed
netlist timed with ss_n40C_1v60 gives -0.2252 ns. At 1.6 V the cells are
slower cold, and the specification's slow corner is cold. The slow corner is
ss_n40C_1v60.

**Setup at the slow corner with the output budget from the clock port**
(flow bench, attempt 2): -0.1993 ns from the cal register (a set-type flop,
1.35 ns clock to output) through a buffer to the cal port, 2.10 ns against
1.90 ns required: the clock tree's 0.49 ns latency was charged to the 2 ns
output budget, and the stock repair did not close it. The SDC counts the
port budgets from the registers' mean clock arrival once the tree is built,
sign-off's convention: +0.2939 ns. The 2 ns budget itself is unchanged.

**Model access time 19.6% short** (model bench at tt, attempt 1 at
model_agreement): t_sa measured with the decide deck's data lines, driven
through 2 kohm onto 40 fF, was 335 ps at 200 mV against about 470 ps in the
column. In a read the rise of se kicks the floating data lines down through
the input pair (dl from 1.863 to 1.409 V within 50 ps); driven lines pull
the kick back, the column's keep it. The model's t_sa deck floats the lines
behind 1 Mohm on the cell bench's C_bl: 9.47%.

**Model bench read a garbled table** (model bench, third run): with
ngspice's stdout and stderr merged, a note ("Starting dynamic gmin stepping")
landed inside a "dac read entry" line and the parser refused it. The bench
reads the two streams apart.

## 4. Drawn core

**First cut slow and mistrimmed** (decide bench, extracted; decision_time_drawn
attempt 1). A spread floorplan put 9.7 fF of wire on x, 12.1 fF on sa and
17.3 fF on the trim summing node ma (caps bench), against 0.5 to 1 fF in the
schematic's estimates: 672 ps at tt, 125 C (schematic 425 ps), 810 ps at
fs_hot, 125 C, and no full decision inside the bench's window at ss_cold. The
second cut stacks the trim row under the amplifier, puts the se inverter under
the tail and the buffers beside the latch.

**Second cut still slow** (decide bench, extracted; decision_time_drawn
attempt 2): 688 ps at ss_cold and 629 ps at fs_hot, 125 C, against 501 and
466 ps on the schematic, with C(x) 4.7 fF, C(sa) 5.6 fF and C(ma) 8.6 fF. The
trim span shrinks by 47 to 90% and reverses at ss_cold. Removing one group's
extracted capacitors at a time (tt, -40 C) showed sa's wire setting the
decision (378 to 315 ps without it) and ma's setting the span (20.7 to
35.5 mV without it): ma's charge reaches x through the evaluation feed at se.
A trim and latch arrangement with less wire on sa and ma is needed; the row
stays open and the column keeps the schematic. (The shrinking and reversed
span was the decide bench's, not the core's: see "Trim code switched 280 ps
before se" in section 5. With the code held, the same netlist moves the
offset by 37 mV at ss_cold, -40 C and 73 mV at ff_hot, 125 C for code +15.)

**Third attempt: 630 ps** (decide bench, extracted, `signoff sim
signoff/sa_core.toml decide`; decision_time_drawn attempt 3). Changes to one
group of devices at a time on the extracted netlist at ss_cold, 125 C showed
where the time goes: the tail (4 um) left the common-mode fall slow, the
2 um pmos latch fought it, and the first output buffer (0.84 um) was the
slowest stage after the latch. A 16 um tail, a 1 um pmos latch (its
mismatch enters at 0.07 of its value) and a 1.6 um first buffer brought the
worst corner from 688 to 630 ps; every other corner is at 581 ps or less.
One steering pair a bit instead of one a unit (ma/mb from 8.6 to 5.2 fF of
wire and a third of the drains) reached 595 ps, but the dac bench (held
codes, extracted and schematic) then showed the bits out of proportion at
ff_hot: bit 0 moved the offset by 1.1 mV and the step from code 7 to 8 was
15.6 mV. The likely cause, not separated by a run: each bit's node then
carries one pair of steering drains whatever its unit count, and at ff_hot
that charge cancels most of one unit's current. The pair a unit was
restored. The row stays open at 630 ps (signoff/pending).

**Crossing bands unbalanced** (first cut, caps and offset benches, tt):
C(sa) - C(sab) +0.25 fF and C(ma) - C(mb) -0.52 fF, then -2.34 mV of
systematic offset after equal shields, from cross couplings of trunks that
left a band on one side only. Stacked met1 and met3 shields with every trunk
through both make each band its own mirror: +0.03 mV.

**seb's wire collapsed the span** (intermediate cut, tt, -40 C): 18.7 mV
against 57.6 mV on the schematic. The se inverter sat on top with seb running
down both sides (8.3 fF), which delays the evaluation feeds that carry the
trim current into x. The inverter moved under the tail: seb 2.3 fF.

**Code-0 offset of +1.03 mV** (intermediate cut, decide bench, tt, -40 C).
seb's crossing ran beside the unshielded dl band, so dl and dlb coupled to
seb unequally (0.175 against 0.082 fF). The crossing moved down to the
inverter.

**Code-0 offset of +1.28 mV with the tail precharge** (first placement,
offset bench, tt). The se met1 to the pmos's gate pads ran 0.14 um under the
dl band's lower track, dlb's met1 across the centre: dlb coupled to se
0.165 fF, dl 0.093 fF. The pmos turned over puts vdd's met1 between se's and
the band: 0.051 against 0.043 fF, -0.16 mV (-0.59 mV without the device).

**Planted layout fault shorted x to vdd.** The extra trunk, drawn upward,
landed on the sa band's shield post; it is drawn downward.

**Cells with no layout failed the drawn core's rows.** With trim_bias and
outlatch listed as schematic cells in sa_core.toml, every row there failed as
"no layout yet". The configuration lists sa_core alone, and the offset and
decide decks include the bias and latch schematics, which column.toml's cell
list replaces.

**Decide bench's memory check stopped on the extracted core** (tt and fs_hot,
-40 C): a fully low output settled at -0.2 uV and was taken for a failed
measure, whose marker is -1. The check now takes levels above -0.5 V.

**The drawn core's trim spread twice over the corners** (dac and decide
benches, extracted, codes held). Code +15 moved the offset by 34 mV at
ss_cold, -40 C and by 69 mV at fs_hot, 125 C: a ratio of 2.0, where the
specification's span (at least 32 mV) and step (at most 4.5 mV over fifteen
steps) leave about 2.1 with nothing for the step's own spread; the dac bench
gave a largest step of 4.81 mV at fs_hot. The bias current barely changed
between the two (294 and 354 nA a unit); the offset per unit current did, by
1.7 times. Removing ma's extracted wiring brought the ratio to 1.6: the
8.6 fF on the summing node, behind a 1 um evaluation feed, lets less of the
trim current reach x the colder and slower the corner. Fix: the evaluation
feed is 2 um, and trim_bias leans on its input-replica leg, which falls by
about 40% from -40 to 125 C (resistor leg 16 x 84 um, replica 3 x 7 um,
mirror 1:2.8). Extracted, the dac bench then gives spans of 35.5 mV (ss_cold)
to 61.6 mV (fs_hot) and steps of 2.4 to 4.25 mV.

**Whole-column search at ff_hot left up to +8.3 mV** (trim bench, ff_hot, 10
seeds, sa_core extracted): +6.65 mV with the fix above (2 of 10 seeds
outside +/-5 mV), +8.31 mV with the 1 um feed and the old bias; the residual's
spread (sigma 3.6 mV, 1 um feed) was about twice the schematic's (1.9 mV). First taken
for kickback onto the floating data lines; a dl-dlb equalizer in the mux,
on through every calibration decision, left it as it was (-6.53 to
+4.64 mV). Cause, found with a copy of the trim deck that holds the code
from sources and bisects at ff_hot, seed 4, code -6: the flip point in
search-like cycles (cal high, se held through sar_trim's fire cycle and the
next wle, 15 ns of every 20) was -1.22 mV, in read-like cycles at the same
common mode (5 of every 10 ns) 5.65 mV, and with se 5 ns of every 20 ns
8.37 mV; cal alone moved it by 0.7 mV. In the search the trim bias vbt sagged
by about 60 mV while se was high and recovered in precharge, so the unit
current at a decision, and the trim's effect, follows se's duty. The likely
path, not separated by a run: ma/mb fall with x/xb after each decision and
couple into vbt through the units' drains and the straps' wiring. A five times larger lift capacitor on vbt cut the difference from
6.9 to 2.6 mV. Fix: ctrl fires the amplifier from wle alone, in every cycle,
calibration included, so the search decides under a read's timing; sar_trim's
fire only marks the cycle whose decision counts. With it the residual at
ff_hot is -1.85 to +3.86 mV (10 seeds) and at every other corner within
-3.60 to +2.71 mV (trim bench, extracted, fire tied off in a copy of ctrl).
Reads at another rate than back-to-back still see the trim bias at another
level: in the same deck, se for 5 of every 20 ns moved the flip point by
+2.7 mV against reads in every cycle (code -6). No bench measures it at
other codes and corners.

**Half units do little at ff_hot and sf_hot** (dac bench): the half unit
moves the offset by 0.8 mV at ff_hot where half a step is 1.4 to 1.8 mV
(schematic, the kept design), and by -0.3 and 0.4 mV at ff_hot and sf_hot
with the re-weighted bias on the drawn core. The likely cause, not
separated by a run: the half unit carries half a unit's current through a
full unit's steering pair, and the charge of that pair's node (the same in
every unit) takes a share of each unit's effect there, so the full units
stay in proportion and the half unit loses most of its share. The search
then rounds less well at the corners with the smallest steps. Not mended;
the residual row carries it.

## 5. Benches

**Trim code switched 280 ps before se** (dac and decide benches). Both decks
raised the code lines at 20 ps and fired se at 300 ps, with a comment that
the code had long settled. The trim units' steering nodes take longer than
that to settle after a code change (a few fF moved by a unit's 0.3 uA);
sar_trim holds every code a whole cycle. The
schematic's spans read low (34.5 mV at ss_cold against 37.3 mV with the code
held) and the extracted core's, with more capacitance on those nodes, shrank
and changed sign at ss_cold. The code lines are now DC sources, set before
each transient's operating point.

**A run folder rerun by hand took another code** (trim bench, ff_hot,
seed 4, extracted core). ngspice started in the run folder without
sign-off's start-up file (SPICE_USERINIT_DIR, with `set ngbehavior=hsa`)
gave other figures, the cause not separated: code +1 and 1.49 mV against sign-off's
code -5 and 8.31 mV. Reruns by hand now point SPICE_USERINIT_DIR at the run's spice
folder and reproduce sign-off's figures.

**Read bench took 75 s a corner.** A 2 ps print step also caps ngspice's time
step. With 20 ps the adaptive step does the work, the figures move by 2 ps and
the run takes 6 s.

**Comparisons in `.control` wrote files.** `>` and `<` in `let` and `if` are
output redirections in ngspice's control language; `gt`, `lt`, `ge` and `le`
are used.

**Measures anchored on an edge count caught the calibration edge.** `rise=1`
counts every earlier edge; the logic deck's measures are anchored with `td`.

**The model's access time ran 13.2% short of the transistors'** (limit 15,
model bench at tt, sa_core extracted). The logic-cell deck, from which the
model takes t(wle to se), loaded se with one 4 um gate, while the drawn core
hangs its 16 um tail, the x resets, the sa precharges and the tail
precharge on se: the deck's se rose at 436.8 ps, the column's at 494.7 ps
(a copy of the read deck at tt). The deck now loads se with sa_core and its
trim bias held as in a read: 482.7 ps, and the model's access time is
0.744 ns against the transistors' 0.805 ns (7.5%).

## 6. Second arrangement of the sense amplifier

The second arrangement holds the trim summing nodes ma/mb with an always-on
cascode a side, so that the trim reaches x/xb as current. Unless a run names
the extracted core, the figures below are from the schematic with a lumped
wire estimate taken from the first drawn core's extraction (x 5.0 fF, sa
3.5 fF, ma 8.8 fF, se 9.2 fF, and the cross couplings), through
`signoff sim` on a working copy of the configuration.

**sa precharge at 0.42 um left memory** (decide bench, memory check, ss_cold):
20.6 mV at -40 C and 13.3 mV at 125 C. The 8/0.2 um latch puts about twice
the gate load on sa, which the check's 2.2 ns precharge did not restore
through 0.42 um. At 0.84 um: 0.09 mV at the same cost in decision time
(366 against 369 ps). The precharge stays 0.84 um.

**Feeds gated by se and its inverter carried no trim at ss_cold** (decide
bench, code +15, first cut): the offset moved by 17.5 mV at ss_cold, -40 C
and 45.8 mV at ff_hot, 125 C, a spread of 2.6. Probing at ss_cold, -40 C:
x falls from vdd to 0.95 V within 40 ps of se, before the evaluation feed's
gate (the se inverter's output) had fallen, and below the pmos feed's
threshold soon after. Meanwhile the precharge feed was off and the cascode
drained ka. The trim acted only through that collapse.

**Cascode drain on x itself drew memory** (decide bench): with the feeds
removed, ma followed x to ground in every decision and recovered through the
cascode at the units' current. Memory 2.6 mV at ff_hot and 14.2 mV at
ss_cold, 125 C. The trim also tripled, because x started each decision low
by the units' current through the reset device.

**Feed always on left ma drooping** (decide bench, memory check): with a
pmos feed from x to ka, gate at ground, x's fall below the pmos threshold cut
the feed after every decision. ma then drooped by 160 mV through the rest of
se's high phase (ss_cold, -40 C) and recovered with a time constant near
0.5 ns at the units' current. With the 0.42 um x reset, which also carried
that recovery, x was still 25 to 45 mV below vdd when the next decision
began: memory 1.2 to 3.1 mV. With a 0.84 um reset, 0.19 to 0.56 mV. Fix:
once sai or sabi rises, a NOR and an inverter turn the feed from x off and a
catch from vdd to ka on, so ma never droops. Memory 0.02 to 0.07 mV at every
corner.

**Trim weaker back to back** (rate bench, before the tail precharge): the
flip point at code +15 was 33.5 mV on the first decision after 1 us with se
low and 28.8 mV back to back at tt (first cut), and 46.6 against 40.8 mV with
the switched feed: shifts of 3.0 to 6.7 mV at tt, ss_cold and fs_hot. The
tail floats while se is low and rises only through the input pair's
subthreshold current: 1.28 V at the operating point, 1.06 V 5.5 ns after a
decision (tt). Starting lower, x and xb begin their common-mode fall sooner
and the trim acts for a shorter time. A 0.42 um pmos precharges the tail to
vdd while se is low: shift 0.01 to 0.30 mV at every corner at -40 and
125 C, at a cost of 6 ps (460 against 454 ps at ss_cold, 125 C).

**A wider latch was too slow** (decide bench, ss_cold, 125 C): 12/0.2 um
instead of 8/0.2 um gave 509 against 454 ps and 0.30 mV of memory, for a
latch term of about 4.9 instead of 6.0 mV. Kept at 8/0.2 um.

**The first arrangement's trim bias spread the step 1.9 times** (decide and
legs decks): with an ideal unit current the offset per unit current falls
with heat by about 1.9 times and moves little with process (19.2 mV at
ss_cold, -40 C against 37.2 mV at ss_cold and fs_hot, 125 C, code +15,
0.3 uA a unit). The input-replica leg follows the pair's current, not its
transconductance, and spread 2.4 times between ss and ff at -40 C; its
mirror at L 0.5 um gave an output that moved with vdd by up to 1.6 times
the input. The bias is now a threshold over a resistor alone, its follower
at high density so that the voltage across the resistor falls with heat,
mirrored at L 2 um: spans of 39.9 to 47.4 mV over the corners (dac
bench, extracted, sign-off run of the README).

**The trim bias had not settled when the search began** (trim bench,
ss_cold, 3 seeds): the search chose code -15 for a part whose residual was
then +7.5 mV, with 22.5 mV between the offsets at vdd and vdd - 50 mV. With
0.5 uA legs and an L 4 um mirror, the mirror's gate started at vdd and the
stack at ground: vbt sagged to 0.63 V at 200 ns and settled only by 400 ns
after the supply ramp, while the search runs from 40 to 150 ns. With a
1 uA leg, an L 2 um mirror into eight replicas and a lift on each node, vbt
was within 1.0 mV (ss_cold), 1.6 mV (tt) and 4.3 mV (ff_hot) of its level at
60 ns and within 0.3 mV at 100 ns, and the same three seeds left -1.6 to
+1.2 mV, ff_hot -1.8 to +0.8 mV. With six replicas, as built: 0.9, 1.6 and
4.2 mV at 60 ns.

**Supply current at 79.3 uA with a 3/1 um input pair** (power bench, tt,
extracted): the 3/1 um pair needs more trim current for the same step, and
the tail's precharge to vdd adds its charge in every cycle, so sa_core drew
34.2 uA and the column 79.3 uA of its 80. A 2.6/1 um pair with the unit
current scaled alike and six unit replicas in the bias instead of eight:
77.5 uA, at 26 ps of decision time (525.5 against 499.2 ps at ss_cold,
125 C). The 75 uA aimed at was not reached.

**Calibration-to-read term at code 0 still open** (offset bench, code 0,
extracted; own row calibration_common_mode, +/-1 mV). Attempt 1, the second
arrangement itself: -2.13 to +2.44 mV over 5 seeds at every corner (sign-off
run), against up to 3.63 mV on the first; it follows the untrimmed offset at
about -0.14 of it (tt, 30 seeds). The budget bench split it by group, once in
each condition: the NMOS latch pair's term falls from 6.71 mV in a read to
5.59 mV in calibration, the input pair's from 5.05 to 4.78 mV, the rest
moves by less than 0.1 mV. With the common mode floating, the tail's fall at
se pulls the inputs down, and the pair gains more before the latch conducts.
Attempt 2, the inputs held at vdd in calibration instead of floating (a copy
of the offset deck, as a precharge left on during the search would hold
them): -1.19 to +1.44 mV at tt over 30 seeds, sigma 0.66 mV against 1.26 mV,
now following the offset at about +0.07 of it, so still outside 1 mV; not
built. A 12/0.2 um latch, which would shrink the latch's share by a fifth,
cost 55 ps of decision time and was not tried for this row. At the code the
search picks, the trim's own shift cancels most of the term (trim bench's
cm_mv, -1.72 to +0.66 mV), and the residual row is met.

**Third attempt on the calibration-to-read term: tail and latch sizes do not
move it; a kick compensation does** (offset bench, code 0, 30 seeds at tt,
and decide bench at 125 C; every figure here from the schematic without wire
loads, `signoff sim signoff/column.toml BENCH --schematic`, set against the
unchanged schematic's own figures from the same kind of run; run folders
under build/cm/). Unchanged: cm_mv -1.63 to +3.00 mV, sigma 1.04 mV, 8 of 30
outside 1 mV; offset sigma 8.12 mV; decision 412.1 ps at ss_cold and 377.7
ps at fs_hot; 5 seeds at each other corner -1.06 to +2.63 mV (runs base_off,
base_dss, base_dfs, base_off_corners).

Cause. At se the tail falls from vdd and the pair's channels form; their
gate charge comes from dl/dlb, which drop by 0.23 V within 40 ps in either
condition (tt, nominal). In a read the 2 kohm bring them back up (1.52 to
1.60 V by the time the latch conducts, 100 ps later); floating in
calibration they keep falling with x through the pair's gate-drain
capacitance (1.55 to 1.50 V). So the pair sees about 0.1 V less common mode
in calibration, has less overdrive and more gain before the latch conducts,
and every later term is seen smaller. A working copy of the budget deck that
bisects nominal devices with 10 mV on xin1 or xnl1 in both conditions gives
a latch weight of 1.121 in a read against 0.964 in calibration, and 1.371
against 1.307 for the input pair; the budget bench and its calibration copy
give an NMOS latch term of 6.84 against 5.88 mV and an input pair term of
4.61 against 4.39 mV (runs base_bud, base_budcal). The weight change times
each group's threshold sigma, 0.96 mV for the latch and 0.22 mV for the
pair, matches the 1.04 mV of the seeds.

(a) A tail that limits the current. Latch weight in a read against
calibration, tail 16 um (as built), 4, 2 and 1 um at L 0.15: 1.121/0.964,
1.072/0.914, 1.009/0.852, 0.916/0.760: the difference stays at 0.155 to
0.158. With its gate at se, that is at vdd, the tail cannot saturate: at 1
um it holds the tail node at 0.27 V in its linear region, and the pair's
overdrive still follows the common mode. The latch's weight goes as that
overdrive, so a smaller overdrive lowers the weight but not its change per
volt of common mode. 2/0.15 um on 30 seeds: -1.69 to +2.94 mV, sigma 1.04
mV; offset sigma 7.37 mV; decision 500.8 and 459.3 ps, 89 ps slower (t2_off,
t2_dss, t2_dfs). A tail that does saturate needs a gate bias below vdd; the
only one in the core is the trim's vbt, and a tail of about 300 uA at vbt's
overdrive would put hundreds of um of gate on it, moved at every se.

(b) A larger latch. Weights in a read against calibration: 8/0.2 um lvt (as
built) 1.121/0.964, 12/0.2 um lvt 1.226/1.019, 8/0.2 um regular nfet
1.259/1.062, 12/0.2 um regular 1.347/1.095. The weight grows with the
latch's size and its change with it, so the latch's part of the term, weight
change times its sigma, stays at 0.96, 1.03, 1.00 and 1.05 mV. 12/0.2 um lvt
on 30 seeds: -1.69 to +3.25 mV, sigma 1.13 mV; offset sigma 7.77 mV;
decision 468.7 and 429.6 ps, 57 ps slower (L2_off, L2_dss, L2_dfs). No size
of the tail or the latch meets the row.

(c) A kick compensation (ip/sa_core.spice, xkc1/xkc2): an nfet_01v8 a side,
gate on dl or dlb, source and drain on se. Its channel is on while se is low
and empties into se as se rises, returning charge to the line as the pair's
channel draws it; being the pair's kind of device, both charges follow the
same threshold over the corners. A whole compensation (1.7/1 um, two thirds
of the pair's area) turned the weight change over (latch 1.255 in a read,
1.434 in calibration): the inputs then stay near vdd in calibration and near
vdd - 50 mV in a read, as in attempt 2. At 0.6, 0.75 and 0.9 um the latch's
weight change is -0.036, -0.006 and +0.024 (tt); at 0.75 um it is +0.022
(ss_cold), -0.037 (ff_hot), -0.054 (fs_hot) and -0.041 (sf_hot), against
-0.157 (tt), -0.124 (ss_cold) and -0.226 (fs_hot) unchanged. 0.75/1 um as
committed: cm_mv -0.31 to +0.31 mV over 30 seeds at tt, sigma 0.18 mV
(K075c_off); over 5 seeds at ss_cold -0.31 to 0, ff_hot -0.75 to +0.63,
fs_hot -0.38 to +0.81, sf_hot -0.56 to +0.69 mV (K075c_off_corners). Offset
sigma 9.16 mV at tt. Added devices change every later device's draw for a
seed: placed before the tail, the same pair gave 9.10 mV, and that netlist
with the two gates tied to vss, which draws the same values, 8.84 mV
(K075_off, K075ctl_off). The devices add their own term, 0.58 mV (weight
0.073 each at a threshold sigma of 5.7 mV), and raise the latch's weight to
1.18 (latch term 7.18 against 6.84 mV; budget bench K075_bud); its
calibration copy gives 7.14 and 4.45 against 7.18 and 4.46 mV for the latch
and the pair (K075_budcal). Decision 401.0 ps at ss_cold and 366.6 ps at
fs_hot, 125 C, 11 ps faster, as the pair keeps more overdrive (K075_dss,
K075_dfs). dac bench at tt: span +48.1/-48.1 mV, step 3.19 to 3.31 mV,
cm_worst_mv -0.38 mV, against +48.9/-48.8 mV, 3.19 to 3.31 mV and 3.81 mV
unchanged (K075_dac, base_dac). The trim bench at tt, whole column, 5 seeds:
residual -0.97 to +2.00 mV and its cm_mv -0.41 to +0.21 mV, against -0.26 to
+2.22 and -0.43 to +0.31 mV unchanged (K075c_trim, base_trim): at the code
the search picks the two are alike.

Cost: the devices are inverted until se rises, about 7 fF a side on dl/dlb,
which slows the lines' split behind the mux (57 against 77 mV 140 ps after
the wordline, fs_hot, 125 C); and in the column se rises in about 100 ps
rather than the offset bench's 40 ps, so they lift the lines before the pair
draws them down. The read bench at fs_hot gives a margin of 147.2 mV against
193.3 mV unchanged, least over -40 and 125 C (at least 125; 179.6 mV on the
drawn core), and an access time of 0.86 against 0.95 ns (K075c_read_fs,
base_read_fs). And the balance is set by the read's recovery through the
bench's 2 kohm and 40 fF before the latch conducts: a data line that
recovers faster or slower, or an se edge of another speed, moves it. Its
channel charge is drawn from se at every decision: the power bench at tt
gives 70.88 uA against 68.41 uA unchanged (schematic; sae_chain 14.65
against 12.72 uA, sa_core 27.10 against 26.70 uA; runs pw/K075, pw/base),
2.47 uA more, where the drawn core's column draws 77.55 uA against the
80 uA of supply_current. Its 13 fF on se would also slow sense_enable_delay
(482.7 ps of 500). So the compensation is not built: ip/sa_core.spice and
the drawn core stay as they are, and calibration_common_mode stays open
after three attempts, its best figure the built core's -2.13 to +2.44 mV.

What it means for the next arrangement: the term is set by the common mode
at which the pair meets the latch, not by any one device's size. Either both
conditions bring the pair to the same common mode (a compensation as above,
or a calibration at the read's common mode), or the pair's current must not
follow the common mode (a tail biased below vdd). Calibrating at the read's
common mode: with the equalizer on during the search, one replica cell's
read current, wordline timed as a read, discharges both bitlines together by
I t / (2 C_bl), which is the common-mode fall of a read; with the kick then
alike in both conditions only the mismatch of the replica's current is left.
It costs a replica cell a column with its wordline from ctrl in calibration,
and the offset bench's calibration condition redrawn to match.

## 7. Data lines floating as in a read

**Decision time 694 ps at ss, 1.62 V, 125 C with the data lines floating**
(limit 600). The decide bench drove dl and dlb through 2 kohm from an ideal
vdd - 50 mV source onto 40 fF and gave 524 ps there. In a read the lines are
precharged, released and left floating. When se rises and the tail falls,
the 2.6/1 um input pair takes its channel charge from the lines: in the
column (extracted core, code 0, a 50 mV split made by a current pulse before
se) both lines fell from 1.63 to 1.17 V within 50 ps of se and the split to
34 mV, and nothing brought either back. The latch discharges through the
pair, whose conductance fell with the common mode, so the decision took
690 ps. The driven deck's source had restored the split and most of the
common mode within about 100 ps. Fix: the pair at 2.6/0.7 um, 30% less gate
area and 43% more W/L. At the same corner the split 200 ps after se is
40 mV at 1.22 V, and the decision 509 to 525 ps over codes 0 and +/-15. The
pair at 0.8 um gave 570 ps, and at 0.6 um 462 ps for a larger offset
spread. The decide deck now reads in the column, floating, and the dac
deck's read table likewise.

**Trim span 33.3 mV at fs_hot with the 0.7 um pair** (dac bench, read table
on the column, extracted; limit 32 mV; 35.2 mV at tt). The step is the unit
current over the pair's transconductance as the floating lines pass it on:
the shorter pair has more transconductance and loses less of the split at
se, so each unit moved the offset less. The trim bias's mirror went from
1:1.46 to 1:1.68: spans 34.6 mV (ff_hot) to 42.9 mV (ss_cold), largest step
3.06 mV (ss_cold), supply current 77.50 uA at tt (76.44 uA before).

**Back-to-back transients in one ngspice run drifted in the column decks.**
The same read, repeated, gave a split 0.06 mV smaller each time at 125 C.
After the 14 trials of a bisection a 50 mV aim came out 1.8 mV short, and
after two bisections an 88 mV aim could no longer be reached (86.4 mV at any
current). ngspice 45's BSIM3v3.2 model, which the kit's bit-cell devices
use, multiplies the junction capacitances by 1 + tcj (T - tnom) in place at
every analysis (b3v32temp.c), so the bitline capacitance compounded with
each transient away from the model's tnom (7.5% a transient at 125 C). The
decks built on the column then reset the circuit before every transient;
they now hold all their reads in one transient (section 8). The decks of
sa_core alone have no such device and give the same result run after run.

**A trial's end fixed in time read the wrong sign near the offset** (dac
bench on the column, ss_cold, -40 C, extracted). At 2 mV from the offset the
outputs part 1.2 ns after se's 50% point, and 1.4 ns at 0.5 mV; until the
buffers switch they stand slightly apart the other way, so an end fixed at
1.1 ns sent the bisection the wrong way. The dac and decide decks now read
each trial's sign 3 ns after se's 50% point.

## 8. Sign-off time

**`.ci/run` did not finish within its 120 minutes** (clean clone, 8 cores).
Once the planted fault trim_bias_half_mirror applied again, its run of the
dac bench at the five corners, on the two cores that each of the three
faults gets, took 2628 s after the column configuration's 3947 s of rows,
and the sa_core configuration never finished. Cause: the dac and decide
decks on the column ran every trial as a transient of its own from a
`reset`, which rebuilds the circuit from the deck and reads the kit's model
files again: 2.8 s a trial before any simulation, 336 trials in a dac run
and 53 in a decide run, at a step of at most 5 ps (2 ps for the timed
decisions). Fix: both decks hold their reads in one transient, back to back
at 100 MHz as reads come, stopped 5 ns into each cycle to set the next
read's current and code and resumed, and the planted fault is aimed at a new
own row on the calibration table (trim_step_calibration, sa_core alone),
which it fails as the read table's trim_step does. The column faults took
522 s and the whole `.ci/run` 5670 s. The reads' step is at most 20 ps
(below): a dac run at tt went from 908 to 926 s (179 reads in place of 336
trials), a decide run at ss_cold, 125 C from 233 to 144 s. The column
bench's step went from 50 to 200 ps (508 to 335 s at fs_hot, 125 C, three
runs side by side; the same errors, hold errors and search cycles). In the
CI run the column bench's fifteen runs took 11232 s against 8279 s before,
while benches that did not change took 18 to 55% longer than in that run:
the machine ran slower, and the gain of the longer step did not show there.

**50 ps steps read the column's decisions short.** The first back-to-back
decks stepped at most 50 ps, as the column's other benches do. The
solver's error control weighs a node's error against its level, not
against the few mV between dl and dlb: at ss_cold, 125 C the six decision
times came out 3 to 9 ps shorter than with steps of at most 10 ps, and the
dac table at tt 3% wider than at 20 ps. At 20 ps the decisions are within
0.3 ps of 10 ps but one (2.6 ps). Fix: both decks step at most 20 ps.

**A current pulse altered during the transient lost its edges.** The first
form of the back-to-back dac deck set the pulses' timing after its first
read, in the stopped transient: the table of the stand-in column came out
up to 0.5 mV off its known offsets, scattered from read to read. A pulse's
edges are the solver's breakpoints only if its timing is set when the
analysis starts. Fix: one short transient finds the window, a reset, and the
pulses take their timing before the reads' transient starts; only their
height changes at the stops.

**A split read at se's 10% point hung on the solver's steps** (dac, sf_hot,
extracted). A pulse's width is its top, between its edges, so the window's
last 20 ps held the pulse's falling edge and the split was still moving at
se's 10% point. At 5 ps steps the interpolated reading was close; at 50 ps
it was up to 0.6 mV off from read to read, the bisection's last splits
stood 1.1 mV in the wrong order, and the deck stopped. Fix: the pulse,
edges included, ends 20 ps before se's 10% point.

**Reads back to back remember the decision before.** Near the offset a
larger split can lose where a smaller one won, by up to the decision_memory
row's 0.3 mV; the decks now allow that much disorder in a bisection's last
splits and no more. A timed decision also took 3 ps more or less with the
sign of the read before it (ss_cold, 125 C); each now follows a full
decision the other way, as the read bench's reads follow a read of the
opposite bit.

The tables and times the decks now give differ from those of separate
transients at 5 and 2 ps steps (the run of the README before this change),
in the direction of use: at tt the read table's spans are +40.99 and
-41.18 mV against +39.21 and -39.13 mV and its largest step 2.94 against
2.79 mV; the worst decision is 525.0 against 523.7 ps (ss_cold, 125 C).
Seen apart at tt: the first back-to-back deck (50 ps steps, the old pulse)
read the table about 2% wider than separate transients at 5 ps; ending the
pulse 20 ps before se's 10% point widened it by about 5% more (50 ps steps
both), because the data line, behind the mux,
was still catching up with the bitline at se's 10% point, so the split read
there was smaller than the one the amplifier then saw; and 20 ps steps
narrowed it by about 3%.

## 9. Trim span at the crossings

**Trim span 26.4 mV at ff, 1.62 V, 125 C with high resistors** (limit
32 mV; 29.4 mV at 1.98 V; dac bench, read table on the column, sa_core
extracted, run on the tree of the 2.6/0.7 um pair and the 1:1.68 mirror).
The crossings record still gave 36.6 mV there: it had been made before the
input pair and the mirror changed, `make crossings` was not run again
after either change, and no sign-off corner pairs fast, hot devices with
high resistors (ff_hot has low ones). Cause: the unit current was a
threshold over a poly resistor, set by a stack of wide lvt diodes at low
density and a narrow long lvt follower. It fell with the resistor's
corner (+/-14% sheet resistance), with heat and with supply (the stack's
feed comes from vdd), and rose at slow devices: 181 nA at that crossing
against 410 nA at ss, 1.62 V, -40 C with low resistors (operating point of
trim_bias with one unit device). Per nA of unit current the read table's
span moved far less, 0.125 to 0.165 mV/nA over the five sign-off corners
and the five crossings. So the spread was the current's. A larger mirror
alone would have taken the step at ss, -40 C with low resistors
(3.96 mV) past 4.5 mV before the crossing reached 32 mV, and the supply
current had about 1.4 uA to spare (77.50 uA plus sar_trim's 1.1 uA,
against 80).

The search for a flatter current ran on operating points. Each candidate
bias gave its unit current at the ten conditions in seconds; times each
condition's mV per nA from the dac runs, that predicted the spans and the
calibration table's steps. Then dac runs checked the candidates kept.
- First cut: narrow regular-Vt diodes at high density (0.42/4 um), a wide
  lvt follower at low density (4/0.5 um), 12 x 84 um of resistor, a
  0.42/8 um feed and a 1:2.5 mirror. The crossing's spans were 35.2 mV at
  1.62 V and 38.5 mV at 1.98 V, but the calibration table's largest step
  was 4.59 mV at sf_hot (limit 4.5). At sf_hot that table is 11% wider
  than the read table, and its step per nA is the largest of the corners.
- A stack fed partly from the mirror, with a leak from vdd, spread less.
  But vbt was still up to 7.4 mV short of its level 100 ns after a 10 ns
  supply ramp, against 1.8 mV before. A long nfet in series with the resistor
  also spread less, but cost up to 1.6 uA of supply.
- Kept: diodes 0.42/2 um, 6 x 84 um of resistor and a 1:1.155 mirror, with
  the same follower and feed. The unit current runs from 235 nA (ff,
  1.62 V, 125 C, high resistors) to 380 nA (ff_hot), 341 nA at tt. The
  crossing's spans are 34.98 mV at 1.62 V and 36.90 mV at 1.98 V. The
  calibration table's largest step is 4.00 mV at sf_hot. The read table's
  largest step is 3.73 mV at sf_hot and 3.46 mV at ss, -40 C with low
  resistors. vbt is within 2.9 mV of its level 70 ns after a 10 ns supply
  ramp starts, 1.9 mV at 100 ns and 0.2 mV at 200 ns, at every sign-off
  corner and crossing (trim_bias with 32 unit gates, schematic).

The crossing is now an own row, trim_span_crossing_positive and _negative
in signoff/sa_core.toml. Its corner, ff_hot_rc_high, is run at both supply
ends. The clean-clone CI run of the README gave the same spans and steps.
In that run the supply current is 78.29 uA at tt (77.50 uA before) and the
decision time 526.2 ps (525.0 ps before). The calibration-to-read term is
unchanged, at -1.44 to +0.44 mV. The search leaves -2.10 to +1.81 mV
(-2.20 to +2.55 mV before).
