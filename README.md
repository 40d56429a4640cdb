# sensetrim: self-calibrating SRAM column read path on SKY130

sensetrim is the read path of one column pair of a 16-row 6T SRAM array for
an image sensor's line buffer, on SKY130 at 1.62 to 1.98 V and -40 to 125 C.
A 2:1 transmission-gate mux feeds a current-latched sense amplifier whose
input offset is trimmed by a 4-bit signed current DAC. At power-up a
SystemVerilog successive-approximation search sets the trim code before the
first read. A static latch holds the read data, and an inverter chain fires
sense enable from wordline enable.

The sense amplifier is sized for mismatch: a long regular-threshold input pair
(current variance falls as L^-3 at fixed overdrive), a widened low-threshold
cross-coupled pair and a low-threshold tail, each size argued from Pelgrom's
law beside the device in ip/sa_core.spice and taken from an offset budget of
its matched groups (doc/offset_budget.md). The trim's current reaches the
amplifier's internal nodes as current: an always-on cascode a side holds the
units' summing node at a fixed level, and a small node between them is fed
from the internal node until the decision and from vdd after it. The
amplifier and its trim array are drawn by a klayout.db script
(layout/sa_core.py).

## 1. Block diagram

```
 rs0..rs15 --> wldrv x16 --wl0..wl15--> array: 16 rows x 2 columns of bitcell
                  ^                     + wl_load (15 more columns' gates) per row
 wle --> ctrl --wl_en                          |  bl0 blb0   bl1 blb1
           |  --pre_b, eq_b--> precharge x2    |      |        |
 cal  -->  |  --wr_en---------> colmux (2:1 TG + write driver) <-- csel, din
 we   -->  |  --sae_in--> sae_chain --se--+            | dl, dlb
           |  <---------------------------+            v
           |                        sa_core (CLSA + trim DAC) <-- tp, tn, hp, hn
           |                     trim_bias --vbt--^  | out, outb
           |                                 v
           |                        outlatch --> dout --> sar_trim (dec)
 sar_trim (clk, rst_n, dec) --> cal, tp[3:0], tn[3:0], hp, hn, done
```

The amplifier fires from wle in every cycle, calibration included, so the
search decides under the same sense-enable timing as a read. The tail is
precharged to vdd between decisions, so the first decision after an idle
gap sees the same trim as back-to-back reads (own row trim_history).
sar_trim's fire output marks the cycle whose decision it samples; the column
does not take it.

## 2. Results

The table below gives every binding row of `signoff run signoff/column.toml`,
from the clean-clone CI run of 2026-12-27 on this machine (`.ci/run`, which
calls `make test`; 8 cores, section 4). Every transistor row simulates sa_core's extracted netlist
(section 6); the other blocks are schematics. The model, logic and flow rows
come from their command benches in the same run. The worst value over the
row's corners, temperatures and seeds is shown. doc/datasheet.md gives every
row with its margin, the timing diagram and the main curves.

| row | limit | worst, sa_core extracted | where | status |
|---|---|---|---|---|
| access_time | at most 3.0 ns | 1.091 ns | ss_cold, 125 C | met |
| access_time_stretch | at most 2.2 ns | 1.091 ns | ss_cold, 125 C | met (stretch) |
| decision_time | at most 600 ps | 526.2 ps | ss_cold, 125 C | met |
| offset_sigma | at most 10 mV | 8.14 mV | tt, 30 seeds | met |
| residual_offset | +/-5 mV | -2.10 mV | sf_hot, seed 8 (50 seeds, -2.10 to +1.81 mV) | met |
| trim_span_positive | at least 32 mV | 37.17 mV | ss_cold | met |
| trim_span_negative | at most -32 mV | -37.58 mV | ss_cold | met |
| trim_step | at most 4.5 mV | 3.73 mV | sf_hot | met |
| pattern | 0 bits | 0 | every corner, -40 and 125 C | met |
| calibration_cycles | at most 40 | 11 | every corner | met |
| supply_current | at most 80 uA | 78.29 uA | tt, code 0 | met |
| function_typical | 0 bits | 0 | tt | met |
| calibration_cycles_model | at most 40 | 11 (model) | tt, 8 offsets and 50 draws of the group terms | met |
| model_agreement | at most 15 % | 4.08 % (model 0.658 ns, transistors 0.686 ns) | tt | met |
| logic_bench | 0 checks | 0 | no corner | met |
| logic_reset | 0 outputs | 0 | no corner | met |
| flow_routing | 0 violations | 0 | sky130hd stock flow | met |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 0.294, 0.835 ns | ss, 1.60 V, -40 C Liberty, 5% derate | met |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 1.462, 0.190 ns | ff, 1.95 V, -40 C Liberty, 5% derate | met |

Every binding row is met. The project's own rows in signoff/column.toml are
met in the same run but one: the decision time at both supply ends as well as
both temperature ends of every corner at most 526.2 ps, at ss_cold, 125 C, 1.62 V (decision_time_supply, at most
600 ps), the calibration table's largest step at most 4.00 mV, at sf_hot (trim_step_calibration,
at most 4.5 mV), read margin 189.5 mV at fs_hot, -40 C (at least 125), low bitline swing 1.54 V at sf_hot, -40 C (at
most 1.6 V), pattern_hold 0 bits, decision memory 0.02 mV at fs_hot, 125 C (at most 0.3), the
trim's history 0.21 mV at sf_hot, 125 C (trim_history, at most 1 mV), the model's t(wle to se)
483.2 ps with sa_core on se (sense_enable_delay, at most 500 ps, tt), and the
bit cell's rows at both supply and temperature ends of every corner (write
trip 0.409 V at fs_hot, 125 C, 1.62 V; read current 17.4 uA at fs_hot, 125 C, 1.62 V; read disturb 354 mV at ff_hot, 125 C, 1.98 V; precharge recovery
1.10 ns at ss_cold, -40 C, 1.62 V). The calibration-to-read term at code 0 (calibration_common_mode,
at most 1 mV, 5 seeds at every corner) reads -1.44 to +0.44 mV (the low end at fs_hot, seed 4) and is open
(signoff/pending): three recorded attempts (doc/attempts/, Design failures,
section 6) show it out of reach in this arrangement, and the row names them
as out_of_reach. At the code that the search picks the same term stays
within -1.25 to +0.84 mV (trim bench), and the residual row is met. With the
pending list, column.toml's rows are OPEN on that row alone; section 4 gives
the run's verdicts. The trim's span is narrowest at a crossing of the
ranges that no sign-off corner takes, fast devices at 125 C with high
resistors: 34.98 mV at 1.62 V and 36.90 mV at 1.98 V, met in the same run
by the own rows trim_span_crossing_positive and _negative of
signoff/sa_core.toml (section 6); doc/crossings.md gives every block at the
five crossings.

sar_trim's SDC takes dec at most 1.8 ns after the clock and at least 0.5 ns.
In this run the slowest wle-to-dout read is 1.443 ns at ss_cold, 125 C and the fastest
0.648 ns at ff_hot, -40 C (extracted). The flow
bench run alone with that budget gives the slacks above unchanged; the worst
paths from dec keep 5.455 ns of setup slack (slow Liberty) and 0.808 ns of
hold slack (fast Liberty).

### 2.1 Supply current by block

The power bench meters each block through its own supply. The table below
gives the shares at tt, code 0 (sa_core extracted, same run); the total is
78.29 uA at code 0 and 78.21 uA at codes +15 and -15. The other fifteen
columns are present only as wordline load, as the specification defines
them: their pass devices load every wordline, but they have no bitlines,
precharge or current. The pair's own unselected column is precharged and
swings in every read.

The figures count the column's blocks, with sar_trim's clock stopped after
done. With its clock left running through reads, the supply-current row
fails.

| block | current (uA) |
|---|---|
| sa_core (amplifier, trim units static) | 33.62 |
| ctrl | 15.29 |
| sae_chain | 15.32 |
| wldrv x16 | 4.26 |
| trim_bias (static) | 4.03 |
| precharge x2 | 3.51 |
| outlatch | 2.26 |
| array, colmux | below 0.001 |
| total | 78.29 |

Of sa_core's share, the trim units' static current is about 10.6 uA (30
units and two half units, 31 x 0.341 uA at tt, from an operating point, run on its own on 2026-12-27, of
trim_bias with one unit device). The rest is the charge of x/xb, sa/sab and the
tail, which is precharged to vdd in every cycle.

### 2.2 Residual offset

The trim bench bisects the offset left at the chosen code twice: at vdd -
50 mV, as in a read (residual_mv, the row's figure), and at vdd, where the
search decided. Their difference, the calibration-to-read term at the chosen
code (trim.cm_mv), stays within -1.25 to +0.84 mV at every corner over the 50
seeds of the same run; the rest is rounding. The dac bench's read table, on
the column with the data lines floating as a read leaves them and the reads
back to back at 100 MHz, gives the largest step between adjacent codes from
2.73 mV (ss_cold) to 3.73 mV (sf_hot) over the corners and the span from 37.2 mV (ss_cold) to
52.7 mV (sf_hot) (each code set about 6 ns before its first read). The
calibration table (dac_cal bench, inputs at vdd and floating, as while the
search runs) gives the largest step from 2.5625 mV (ss_cold) to 4.00 mV (sf_hot)
(own row trim_step_calibration, at most 4.5 mV). The half units shift the
offset by 1.45 to 2.07 mV at every corner, about half a step, so the
search rounds rather than truncates.

The residual offset holds at the supply and temperature at which the search
ran. A later change of either moves the offset, and a die trimmed at 27 C can
keep more than 5 mV at 125 C, so the search is run again (rst_n) after such a
change.

The trim has no history: the rate bench's flip point at codes +15 and -15
after ten back-to-back decisions at the read's timing differs from the
first decision after 1 us with se low by at most 0.21 mV at sf_hot, 125 C at every corner
at -40 and 125 C. The offset and budget decks, which decide once from the
operating point, therefore stand for reads; the dac and decide decks read
back to back, as reads come.

The offset before trim has a sigma of 8.14 mV over the 30 seeds (offset
bench, tt). The narrowest span at the sign-off corners, 37.2 mV (ss_cold), less the 5 mV that the residual
row allows, covers 32.2 mV, that is 3.95 sigma: about 8 parts in 100,000 would
keep more than 5 mV after trim, at a sigma that 30 seeds know to about
13%. At the narrowest crossing (35.0 mV, ff, 1.62 V, 125 C, high resistors)
it is 3.68 sigma, about 23 parts in 100,000.

### 2.3 Release

`signoff run --release` was last run on 2026-12-26 on the tree before the
2.6/0.7 um input pair: SIGNOFF PASS for signoff/sa_core.toml and SIGNOFF OPEN
for signoff/column.toml on calibration_common_mode alone, which names its
three attempts' records as out_of_reach. It has not been run on this tree;
the figures of this README come from `make test`, whose checks are the same
without the release bars.

## 3. Interface

The top level `column` (ip/column.spice) has the ports below, in SPICE order.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| rs0..rs15 | in | row select, one hot |
| wle | in | wordline enable, high for the first half of each 10 ns cycle |
| csel | in | column select: 0 reads or writes column 0 |
| we, din | in | write enable and write data |
| cal | in | from sar_trim: calibration in progress |
| tp3..tp0, tn3..tn0 | in | trim code from sar_trim: code +c sets tn = c, code -c sets tp = c |
| hp, hn | in | half-unit trim cells, used only during the search |
| dout | out | read data, held until the next read |

The timing rules of the inputs are given in the following table.

| rule | value |
|---|---|
| rs, csel, we, din stable before wle rises (setup) | 0.5 ns |
| rs, csel, we, din stable after wle falls (hold) | 0.5 ns |
| clock of sar_trim | 100 MHz, rising with wle, from reset release until done rises; held low once done is high |
| wle during calibration | clocking, high for the first half of each cycle: the search decides on it |
| reads allowed | after sar_trim's done rises |

The hold time is needed because the wordline and the write driver stay on for
about 200 ps after wle falls: a select or row change inside that window can
write a neighbouring cell. `dout` is 1 when v(dl) > v(dlb), that is when the
cell's bl side stores 1. The amplifier's offset V_os is the v(dl) - v(dlb) at
which its decision flips; a positive code moves V_os up.

## 4. Use

Two commands do all the set-up on a fresh machine of this kind (ngspice 45,
Verilator 5, g++, Icarus Verilog 13, Python with klayout, Magic, netgen, the
OpenROAD flow scripts under $FLOW_HOME with yosys, openroad and sta, and
`signoff` installed, as on the `chip` machine):

| command | what it does |
|---|---|
| `make` | installs the Python test package, builds the search logic for co-simulation, draws build/layout/sa_core.gds, and runs the column bench at tt, printing its figures |
| `make test` | the tests of the project's own measurement code, then `signoff run` on signoff/column.toml and signoff/sa_core.toml, then prints signoff/pending |
| `make crossings` | outside CI: each block's shortest bench at the crossings of the ranges (doc/crossings.md) |
| `make plots` | redraws the datasheet's plots from build/signoff/column, the last sign-off run of `make test` |
| `make flow` | sar_trim through the kit's stock OpenROAD flow into build/flow, printing its figures (the flow bench of `make test` runs the same script) |

The project needs `signoff`, the sign-off command of this workplace, to judge
every row of the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands
in signoff/pending with its reason. `.ci/run` installs what the project uses
and calls `make test`, and prints its own time at the end. On a clean clone
of the tree whose figures section 2 gives (since then only documents
changed), with an empty HOME and run alone on the 8 cores, `.ci/run` ran
every row of section 2, 256 tests passed and the listed miss, and it ended
with SIGNOFF OPEN for column.toml (its spec OPEN on calibration_common_mode
alone, its three planted faults caught) and SIGNOFF PASS for sa_core.toml,
exit 0. It took 4717 s, 78.6 minutes (the tests 240 s, column.toml's rows
3159 s, its faults 488 s, sa_core.toml's rows 786 s, among them the dac
bench at the crossing ff_hot_rc_high). That misses the 30 minutes aimed at:
the column bench's fifteen runs (6415 s), the trim bench's fifty (5916 s),
the decide bench's forty-two (3047 s for column.toml's thirty) and the dac
bench's seven (2961 s for column.toml's five) take most of it (section 5).
The planted faults run last, column.toml's three on two of the eight cores
each; the trim-bias fault is aimed at the calibration table's row, on
sa_core alone, so that none reruns a bench of the whole column. On a machine
of 2 cores the same run would take about four times as long, past CI's 120
minutes.

## 5. Verification

Every bench is a plain ngspice deck under benches/, run by `signoff` at the
corners its rows name. Post scripts (`*_post.py`) measure from the waveforms
that a deck writes; the measurement code and the decks' own bisections are
tested in tests/ around stand-ins with known answers. The last column gives
each bench's runs and its summed time in the run of section 2, read
from the file times of the run folders that sign-off left; sa_core is
extracted in every bench.

| bench | what it simulates | figures | runs, time |
|---|---|---|---|
| column | whole column with sar_trim co-simulated (Verilator, ngspice's d_cosim): supply ramp, reset, calibration with wle clocking (the amplifier decides in every cycle) and `we` high, then from cycle 14 checkerboard and inverse written and read on both columns, inputs moved exactly at the setup and hold limits; steps of at most 200 ps | errors, hold_errors, cal_cycles | 15, 6415 s |
| read | whole column, code 0, victim row opposite to all others on its bitlines, each measured read after a read of the opposite bit | access_ns, margin_mv, swing_mv | 10, 406 s |
| trim | whole column, search co-simulated with every row idle; from the second cycle after done, the offset left bisected in read-like cycles through 500 ohm about vdd - 50 mV and again about vdd | residual_mv, residual_cal_mv, cm_mv, code | 50, 5916 s |
| offset | sa_core with trim_bias and outlatch, code 0, bisection about vdd - 50 mV and with the inputs floating at vdd | offset_mv, cal_offset_mv, cm_mv | 50, 860 s |
| dac | whole column as in a read: no row selected, bitlines precharged, released and floating, the split made before se by a current pulse on one bitline and read at se's 10% point; reads back to back at 100 MHz in one transient (steps of at most 20 ps), stopped in each cycle to set the next read; V_os bisected in that split at all 31 codes and each half unit, each code's bracket from its neighbours | span_pos_mv, span_neg_mv, step_max_mv, step_min_mv, half_pos_mv, half_neg_mv | 5, 2961 s; 2 in sa_core.toml at the crossing ff_hot_rc_high, 1289 s |
| dac_cal | sa_core with trim_bias and outlatch, inputs at vdd floating behind 1 Mohm as in calibration: V_os at all 31 codes and each half unit, each code's bracket from its neighbours | the calibration table (the model's search runs on it), span, step_max_mv and half-unit figures | 5, 925 s |
| decide | whole column as in a read, as the dac bench feeds it, reads back to back: V_os bisected at codes 0, +15 and -15, then the split set 50 mV above and below it, each timed read after a full decision the other way; se 50% to the falling output 50% | decision_ps | 30, 3047 s; 12 in sa_core.toml, 1390 s |
| memory | sa_core with trim_bias and outlatch, code 0: the shift of the flip point with the sign of the decision before, inputs driven and floating at vdd | memory_mv | 10, 1413 s |
| rate | sa_core, codes +15 and -15: flip point on the first decision after 1 us with se low (a transient a trial) and back to back, se every 10 ns for 4.5 ns, bisected one step a cycle after 10 settling decisions | idle_pos_mv, b2b_pos_mv, shift_pos_mv, the same at -15, shift_mv | 10, 727 s |
| power | whole column, 20 back-to-back reads of alternating data at codes 0, +15 and -15, each block on its own supply | idd_ua and one figure a block | 1, 956 s |
| cell | one bit cell through the mux and write driver at both supply and temperature ends | write, read, disturb and recovery figures | 50, 416 s |
| caps | extracted sa_core (sa_core.toml): wiring capacitance of the mirrored nets | cx_ff, csa_ff, cka_ff, cma_ff, cdn_ff, cdnb_ff and the differences of the mirrored pairs | 1 |
| budget | outside CI as a bench of its own (the model bench runs its deck at tt): each device's weight at the input in a read and in calibration, by a 10 mV threshold shift, and its Pelgrom sigma; devices named as in the schematic and found in the run's netlist (the extracted core's renumbered fingers) by their nets and size (benches/budget_map.py) | sigma a matched group in both conditions, its share of the calibration-to-read term and its common-mode weight | - |
| logic_cells | ctrl alone through its 32 input states; ctrl and sae_chain in their loop, se loaded by sa_core and trim_bias held as in a read, ctrl's other outputs by estimated loads (a calibration decision, two reads, a write); outlatch set and reset | ctrl_errors, wle_se_ps (the model's t(wle to se)), wle_wl_en_ps, latch_set_ps and other delays | 1, 36 s |
| model | command bench benches/model.py: the dac, dac_cal, budget, cell, logic-cell and read decks and its own t_sa deck (benches/model_tsa.sp) at tt, three at a time; writes the model's parameters, runs sar_trim with model/column_model.sv in Icarus over eight fixed offsets and 50 fixed-seed draws of the matched groups' terms | cal_cycles, residual_mv, cm_min_mv, cm_max_mv, access_ns (all from the model), transistor_access_ns (the read deck's), access_error_pct | 1, 802 s |
| logic | command bench benches/logic.py: tb/sar_trim_tb.sv (311 offsets: every code, both sides of each rounding boundary, beyond the span, a reset in each cycle of a search, done at 11 cycles, code held after) and tb/sar_trim_reset_tb.sv (every output X or Z from reset on) in Icarus around the model | failures, checks, unknown_outputs | 1, 1 s |
| flow | command flow/run.sh: sar_trim through the kit's stock OpenROAD flow (sky130hd) into build/flow, then OpenSTA at the slow and the fast corner with a 5% derate | route_violations, setup and hold slack a corner | 1, 161 s |

Each whole-column deck starts its work on the search's `done` rather than at
its 40-cycle limit: the trim deck moves its injection source once done has
risen, and the column deck's pattern begins at cycle 14, the search taking 11;
column_post.py fails if done has not risen by then. The calibration_cycles row
still holds the count to 40.

The real-number model (model/column_model.sv) reads like its equations:
V_os,read(code) = V_sys,read + sum of m_g + the dac bench's read table and
V_os,cal(code) = V_sys,cal + sum of k_g m_g + its calibration table, where m_g
is matched group g's mismatch term in a read and k_g its common-mode weight;
dout = (v(dl) - v(dlb) > V_os) at each rise of wle, the search on the
calibration offset and the residual read on the read one; access = t(wle to
se) - t(wle to wl) + t_sa(dV at se) + t_latch. Each term is a parameter that a
block deck prints at the same corner: V_sys and the tables from the dac deck,
each group's sigma and k_g from the budget deck, which weighs every listed
device in both conditions. The model bench draws the group terms over 50 fixed
seeds and prints the calibration-to-read term at code 0: in the run of
section 2 (model, parameters from tt with sa_core extracted) -1.74 to +0.77 mV over
the draws, where the transistors' offset bench in the same run gives -1.44 to +0.44 mV (the low end at fs_hot, seed 4)
over 5 seeds at each of five corners (own row calibration_common_mode,
+/-1 mV, open). The budget deck of the same model bench (tt, sa_core
extracted) puts the term's sigma at 0.59 mV, of which the NMOS latch pair
takes 0.54 mV (k = 0.92), the trim units 0.17 mV (k = 0.89) and the input
pair 0.14 mV (k = 0.98). The logic-cell deck, from which the model takes
t(wle to se), loads se with the amplifier itself and its trim bias, held as
in a read. In the same model bench the model's access time is
0.6577 ns against the transistors' 0.6857 ns (4.08 %); its
t(wle to se) is 483.2 ps. The model's dV at se, I_cell x t / C_bl, does not
predict the read bench's differential at se: the model's access time holds,
but it does not predict the read margin.

The search logic is co-simulated with Verilator rather than Icarus Verilog,
because ngspice 45's Icarus shim deadlocks in about one run in three (see
doc/failures.md).

There is no feedback amplifier and no self-biased block: trim_bias is a
threshold across a poly resistor (a stack of two narrow regular-Vt diodes at
high density and a wide lvt follower at low density) into one mirror, with
no loop, so no stability or start-up row applies. The unit current is nearly
flat over process and temperature: 235 nA at ff, 1.62 V, 125 C with high
resistors to 380 nA at ff_hot (operating point of trim_bias with one unit
device). Each of its nodes is lifted near its level as the supply ramps, and
vbt is within 2.9 mV of its level 70 ns after a 10 ns supply ramp starts and
within 0.2 mV at 200 ns (a power-up transient of trim_bias with 32 unit
gates, schematic, every sign-off corner and crossing, run on its own on
2026-12-27). The operating points above were run on their own on the same
day. It stays a schematic; its static current is 4.03 uA (power bench, tt,
in the run of section 2).

Four faults are planted as patches in tests/faults/, and the run of section
2 caught all four. The trim bias's mirror input with one half missing
doubles every step, in both tables; the calibration table's row
trim_step_calibration, on sa_core alone, catches it at every corner
(4.69 to 8.13 mV against 4.5, 5 corners), and costs the fault's two cores minutes where the read table
on the column cost most of an hour. One internal-node wire of the drawn core 3 um longer
on one side was caught by systematic_offset_drawn (+11.91 mV, extracted).
The sense-enable driver at minimum width, which moves the model's t(wle to se)
and with it the model's access time, was caught by the short row beside the
model, sense_enable_delay on the logic-cell deck's t(wle to se): 1134.9 ps
with the fault against 483.2 ps without (limit 500 ps, tt, se loaded by the
extracted sa_core). The model bench itself runs once. The search's kept bit
cleared on the wrong decision polarity fails 622 of the logic bench's
checks. The test of se's reset edge against its sense edge
(tests/test_sar_cosim.py) is a listed miss: the chain's weak reset devices,
which cut its short-circuit current, made the reset edge 594.8 ps against the
sense edge's 400.8 ps (logic-cell deck at tt, schematic, se loaded by sa_core,
as the test's assertion reported it when run with --runxfail; 401 against 379
ps when the deck loaded se with one 4 um gate).

The design review's findings and the tests that guard them are in
doc/design_review.rst, the design failures met on the way in doc/failures.md,
and the crossings of the ranges in doc/crossings.md.

## 6. Drawn core

layout/sa_core.py draws sa_core (amplifier, trim array, code complements and
output buffers) from the kit's layers in two halves mirrored about a vertical
centre line: the input pair as a two-row cross-quad with dummies, each latch
device's fingers in its own half so that sa crosses the centre once, the
trim units of both sides mirrored with each bit's
units spread and dummies at the row ends, the tail precharge upright on the
centre line just above the tail, its own mirror image, and x/xb, sa/sab and
ma/mb in shielded bands that are their own mirror images. The decision logic that
hands ka/kb from x/xb to vdd (one nor of sai and sabi and its inverter for
both sides) sits on top: the nor's nmos pair is its own mirror image, its
series pmos pair the one unmirrored part, and dn/dnb run down the sides in
met3 to the feeds. ip/sa_core.spice carries no
wire-load estimates: every bench of both configurations simulates the
extracted netlist, which carries the wiring. A picture is in
doc/sa_core_layout.png.

The table below gives signoff/sa_core.toml's results in the sign-off run of
section 2, all from the extracted layout.

| item | limit | extracted | status |
|---|---|---|---|
| size | | 47.6 x 31.9 um (1517 um^2) | |
| DRC, KLayout deck and Magic's full rules | 0 errors | 0 | met |
| LVS | match | 148 devices and 18 ports match | met |
| systematic_offset_drawn (offset bench, nominal, tt) | +/-1.5 mV | -0.22 mV | met |
| C(x), C(sa), C(ka), C(ma) in total | | 5.81, 5.07, 0.31, 8.70 fF | printed |
| C(x) - C(xb), C(sa) - C(sab), C(ka) - C(kb), C(ma) - C(mb) | | -0.0008, +0.0004, +0.0000, -0.0037 fF | printed |
| decision_time_drawn | at most 600 ps | 526.2 ps (ss_cold, 125 C) | met |
| trim_span_crossing_positive (dac bench, ff, 125 C, high resistors, 1.62 and 1.98 V) | at least 32 mV | 35.15 mV (1.62 V) | met |
| trim_span_crossing_negative (same runs) | at most -32 mV | -34.98 mV (1.62 V) | met |

The cascode holds the trim summing node ma, so its 8.8 fF of wiring does
not follow x, and each latch device's fingers sit in their own half. The
input pair is 2.6/0.7 um: at 1 um its channel charge, drawn from the
floating data lines when se rises, left 34 of a 50 mV split and took the
decision to 690 ps at ss, 1.62 V, 125 C (Design failures, section 7).

## 7. Layout of the repository

| folder | content |
|---|---|
| ip/ | one subcircuit a block, array.spice (generated by ip/gen_array.py) and column.spice |
| layout/ | sa_core.py, the klayout.db script of the drawn core |
| rtl/ | sar_trim.sv and its co-simulation wrapper |
| tb/ | the search logic's self-checking bench and reset test (Icarus) |
| model/ | column_model.sv, the real-number model, and its top for the model bench |
| flow/ | config.mk, SDC and scripts of sar_trim through the stock sky130hd flow |
| benches/ | decks, post scripts, generated stimulus and its generators, crossings.toml |
| tests/ | tests of the measurement code; tests/cases holds the project's own stand-ins, tests/faults the planted faults |
| signoff/ | column.toml and sa_core.toml, the locked limits, and pending |
| doc/ | datasheet with its plots and their script (plots.py), design review table, offset budget, crossings, failure notes, layout picture |
