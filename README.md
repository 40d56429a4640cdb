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
from the release run of 2026-12-26 on this machine (8 cores; `signoff run
--release`, the checks that `make test` runs with the release bars; section
2.3). Every transistor row simulates sa_core's extracted netlist
(section 6); the other blocks are schematics. The model, logic and flow rows
come from their command benches in the same run. The worst value over the
row's corners, temperatures and seeds is shown. doc/datasheet.md gives every
row with its margin, the timing diagram and the main curves.

| row | limit | worst, sa_core extracted | where | status |
|---|---|---|---|---|
| access_time | at most 3.0 ns | 1.281 ns | ss_cold, 125 C | met |
| access_time_stretch | at most 2.2 ns | 1.281 ns | ss_cold, 125 C | met (stretch) |
| decision_time | at most 600 ps | 525.5 ps | ss_cold, 125 C (fs_hot, 125 C 477.2 ps) | met |
| offset_sigma | at most 10 mV | 8.22 mV | tt, 30 seeds | met |
| residual_offset | +/-5 mV | +2.08 mV | sf_hot, seed 5 (all 50 inside, -1.94 to +2.08 mV) | met |
| trim_span_positive | at least 32 mV | 39.94 mV | fs_hot | met |
| trim_span_negative | at most -32 mV | -40.06 mV | fs_hot | met |
| trim_step | at most 4.5 mV | 3.31 mV | sf_hot | met |
| pattern | 0 bits | 0 | every corner, -40 and 125 C | met |
| calibration_cycles | at most 40 | 11 | every corner | met |
| supply_current | at most 80 uA | 77.55 uA | tt, codes +/-15 | met |
| function_typical | 0 bits | 0 | tt | met |
| calibration_cycles_model | at most 40 | 11 (model) | tt, 8 offsets and 50 draws of the group terms | met |
| model_agreement | at most 15 % | 7.52 % (model 0.744 ns, transistors 0.805 ns) | tt | met |
| logic_bench | 0 checks | 0 | no corner | met |
| logic_reset | 0 outputs | 0 | no corner | met |
| flow_routing | 0 violations | 0 | sky130hd stock flow | met |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 0.294, 0.835 ns | ss, 1.60 V, -40 C Liberty, 5% derate | met |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 1.462, 0.190 ns | ff, 1.95 V, -40 C Liberty, 5% derate | met |

Every binding row is met. The project's own rows in signoff/column.toml are
met in the same run but one: read margin 179.6 mV (at least 125, fs_hot at 125
C), low bitline swing 1.50 V (at most 1.6 V, sf_hot at -40 C), pattern_hold 0
bits, decision memory 0.02 mV (at most 0.3), the trim's history 0.41 mV
(trim_history, at most 1 mV, sf_hot at 125 C), the model's t(wle to se) 482.7
ps with sa_core on se (sense_enable_delay, at most 500 ps, tt), and the bit
cell's rows at both supply and temperature ends of every corner (write trip
0.409 V at fs_hot, 1.62 V; read current 17.4 uA at fs_hot; read disturb 354 mV
at ff_hot, 1.98 V; precharge recovery 1.10 ns at ss_cold). The
calibration-to-read term at code 0 (calibration_common_mode, at most 1 mV, 5
seeds at every corner) reads -2.13 to +2.44 mV and is open (signoff/pending):
three recorded attempts (doc/attempts/, Design failures, section 6) show it
out of reach in this arrangement, and the row names them as out_of_reach. At
the code that the search picks the same term stays within -1.72 to +0.66 mV
(trim bench), and the residual row is met. With the pending list, `make test`
gives SIGNOFF OPEN for column.toml and SIGNOFF PASS for sa_core.toml.

sar_trim's SDC takes dec at most 1.8 ns after the clock, the slowest
wle-to-dout read (1.633 ns at ss_cold, 125 C, this run, extracted) plus 10%,
and at least 0.5 ns, below the fastest (0.724 ns at ff_hot, -40 C). The flow
bench run alone with that budget gives the slacks above unchanged; the worst
paths from dec keep 5.455 ns of setup slack (slow Liberty) and 0.808 ns of
hold slack (fast Liberty).

### 2.1 Supply current by block

The power bench meters each block through its own supply. The table below
gives the shares at tt, code 0 (sa_core extracted, same run); the total is
77.48 uA at code 0 and 77.55 uA at codes +15 and -15. The other fifteen
columns are present only as wordline load, as the specification defines
them: their pass devices load every wordline, but they have no bitlines,
precharge or current. The pair's own unselected column is precharged and
swings in every read.

The figures count the column's blocks, with sar_trim's clock stopped after
done. With its clock left running through reads, the supply-current row
fails.

| block | current (uA) |
|---|---|
| sa_core (amplifier, trim units static) | 33.06 |
| ctrl | 15.29 |
| sae_chain | 15.32 |
| wldrv x16 | 4.27 |
| trim_bias (static) | 3.79 |
| precharge x2 | 3.51 |
| outlatch | 2.26 |
| array, colmux | below 0.001 |
| total | 77.48 |

Of sa_core's share, about 8.5 uA is the trim units' static current (31.5
units of 0.27 uA at tt, from an operating point of trim_bias and sa_core's
schematic); the rest is the
charge of x/xb, sa/sab and the tail, which is now precharged to vdd in every
cycle. The 75 uA aimed at was not reached: a 3/1 um input pair needed
1.8 uA more of trim current (79.3 uA in an earlier `make test` run of this
arrangement, sa_core extracted).

### 2.2 Residual offset

The trim bench bisects the offset left at the chosen code twice: at vdd -
50 mV, as in a read (residual_mv, the row's figure), and at vdd, where the
search decided. Their difference, the calibration-to-read term at the chosen
code (trim.cm_mv), stays within -1.72 to +0.66 mV at every corner over the 50
seeds of the same run; the rest is rounding. The step between adjacent codes
runs from 2.38 to 3.31 mV over the corners and the span from 39.9 mV
(fs_hot) to 47.4 mV (sf_hot) (dac bench, codes held from the operating point
as sar_trim holds them). The half units shift the offset by 0.55 to 0.66 of
the mean step at every corner (1.56 to 1.88 mV; hn at fs_hot is the 0.66,
just above the 0.65 aimed at), so the search rounds rather than truncates.

The residual offset holds at the supply and temperature at which the search
ran. A later change of either moves the offset, and a die trimmed at 27 C can
keep more than 5 mV at 125 C, so the search is run again (rst_n) after such a
change.

The trim has no history: the rate bench's flip point at codes +15 and -15
after ten back-to-back decisions at the read's timing differs from the
first decision after 1 us with se low by at most 0.41 mV (sf_hot, 125 C)
at every corner at -40 and 125 C. The dac, decide, offset and budget decks,
which decide once from the operating point, therefore stand for reads.

The offset before trim has a sigma of 8.22 mV over the 30 seeds (offset
bench, tt). The narrowest span, 39.9 mV, less the 5 mV that the residual
row allows, covers 34.9 mV, that is 4.25 sigma: about 2 parts in 100,000
would keep more than 5 mV after trim, at a sigma that 30 seeds know to
about 13%.

### 2.3 Release

`signoff run --release` was run once on each configuration, on 2026-12-26,
on the tree of this README (8 cores, beside a clean-clone CI run):

- signoff/sa_core.toml: SIGNOFF PASS. DRC, LVS, extraction, the decide bench
  at every corner on the extracted core, systematic_offset_drawn and the
  planted layout fault all pass.
- signoff/column.toml: SIGNOFF OPEN, exit 0. Every binding row is met and
  all three of its planted faults are caught. The one open item is the
  project's own calibration_common_mode row (-2.13 to +2.44 mV against
  +/-1 mV), which names its three attempts' records as out_of_reach
  (doc/attempts/) and stands in signoff/pending with its best figure. The
  release takes it as measured, unmet and pending; it is not signed off.

Its spec check took 6061 s and its faults 1484 s, slowed by the CI run
beside it.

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
| `make plots` | redraws the datasheet's plots from build/signoff/column, the last sign-off run |
| `make flow` | sar_trim through the kit's stock OpenROAD flow into build/flow, printing its figures (the flow bench of `make test` runs the same script) |

The project needs `signoff`, the sign-off command of this workplace, to judge
every row of the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands
in signoff/pending with its reason. `.ci/run` installs what the project uses
and calls `make test`, and prints its own time at the end. On a clean clone
of the tree of section 2 with an empty HOME, `.ci/run` exited 0 with the
same results table (column.toml SIGNOFF OPEN on calibration_common_mode
alone, sa_core.toml SIGNOFF PASS, all four faults caught, 232 tests passed
and the listed miss). Its `make test` took 8047 s, because the release runs
of section 2.3 ran beside it on the same 8 cores: column.toml took 6004 s
for its rows and 1424 s for its three faults, and the tests 296 s. Run
alone on the previous tree, `make test` took 2828 to 3138 s (47 to 52
minutes, 8 cores); this tree adds the budget deck to the model bench (about
10 minutes of one core) and sa_core to the logic-cell deck (20 s). A run
alone on this tree was not made. Either way it misses the 30 minutes aimed
at: the column bench's fifteen runs (5997 s) and the trim bench's fifty
(3682 s) take most of it.

## 5. Verification

Every bench is a plain ngspice deck under benches/, run by `signoff` at the
corners its rows name. Post scripts (`*_post.py`) measure from the waveforms
that a deck writes; the measurement code and the decks' own bisections are
tested in tests/ around stand-ins with known answers. The last column gives
each bench's runs and its summed time in the sign-off run of section 2, read
from the file times of the run folders that sign-off left; sa_core is
extracted in every bench.

| bench | what it simulates | figures | runs, time |
|---|---|---|---|
| column | whole column with sar_trim co-simulated (Verilator, ngspice's d_cosim): supply ramp, reset, calibration with wle clocking (the amplifier decides in every cycle) and `we` high, then from cycle 14 checkerboard and inverse written and read on both columns, inputs moved exactly at the setup and hold limits | errors, hold_errors, cal_cycles | 15, 5997 s |
| read | whole column, code 0, victim row opposite to all others on its bitlines, each measured read after a read of the opposite bit | access_ns, margin_mv, swing_mv | 10, 381 s |
| trim | whole column, search co-simulated with every row idle; from the second cycle after done, the offset left bisected in read-like cycles through 500 ohm about vdd - 50 mV and again about vdd | residual_mv, residual_cal_mv, cm_mv, code | 50, 3682 s |
| offset | sa_core with trim_bias and outlatch, code 0, bisection about vdd - 50 mV and with the inputs floating at vdd | offset_mv, cal_offset_mv, cm_mv | 50, 593 s |
| dac | sa_core, V_os at all 31 codes and each half unit, in read and in calibration conditions | span_pos_mv, span_neg_mv, step_max_mv, step_min_mv, cm_worst_mv, half_pos_mv, half_neg_mv | 5, 2154 s |
| decide | sa_core, V_os(code) +/- 50 mV at codes 0, +15 and -15; then the shift of the flip point at code 0 with the sign of the decision before | decision_ps, memory_mv | 10, 1384 s |
| rate | sa_core, codes +15 and -15: flip point on the first decision after 1 us with se low (a transient a trial) and back to back, se every 10 ns for 4.5 ns, bisected one step a cycle after 10 settling decisions | idle_pos_mv, b2b_pos_mv, shift_pos_mv, the same at -15, shift_mv | 10, 408 s |
| power | whole column, 20 back-to-back reads of alternating data at codes 0, +15 and -15, each block on its own supply | idd_ua and one figure a block | 1, 413 s |
| cell | one bit cell through the mux and write driver at both supply and temperature ends | write, read, disturb and recovery figures | 50, 220 s |
| caps | extracted sa_core (sa_core.toml): wiring capacitance of the mirrored nets | cx_ff, csa_ff, cka_ff, cma_ff, cdn_ff, cdnb_ff and the differences of the mirrored pairs | 1 |
| budget | outside CI as a bench of its own (the model bench runs its deck at tt): each device's weight at the input in a read and in calibration, by a 10 mV threshold shift, and its Pelgrom sigma; devices named as in the schematic and found in the run's netlist (the extracted core's renumbered fingers) by their nets and size (benches/budget_map.py) | sigma a matched group in both conditions, its share of the calibration-to-read term and its common-mode weight | - |
| logic_cells | ctrl alone through its 32 input states; ctrl and sae_chain in their loop, se loaded by sa_core and trim_bias held as in a read, ctrl's other outputs by estimated loads (a calibration decision, two reads, a write); outlatch set and reset | ctrl_errors, wle_se_ps (the model's t(wle to se)), wle_wl_en_ps, latch_set_ps and other delays | 1, 27 s |
| model | command bench benches/model.py: the dac, budget, cell, logic-cell and read decks and its own t_sa deck (benches/model_tsa.sp) at tt, three at a time; writes the model's parameters, runs sar_trim with model/column_model.sv in Icarus over eight fixed offsets and 50 fixed-seed draws of the matched groups' terms | cal_cycles, residual_mv, cm_min_mv, cm_max_mv, access_ns (all from the model), transistor_access_ns (the read deck's), access_error_pct | 1, 631 s (a working run at tt while other benches ran) |
| logic | command bench benches/logic.py: tb/sar_trim_tb.sv (311 offsets: every code, both sides of each rounding boundary, beyond the span, a reset in each cycle of a search, done at 11 cycles, code held after) and tb/sar_trim_reset_tb.sv (every output X or Z from reset on) in Icarus around the model | failures, checks, unknown_outputs | 1, seconds |
| flow | command flow/run.sh: sar_trim through the kit's stock OpenROAD flow (sky130hd) into build/flow, then OpenSTA at the slow and the fast corner with a 5% derate | route_violations, setup and hold slack a corner | 1, 81 s |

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
seeds and prints the calibration-to-read term at code 0: in the release run of
section 2 (model, parameters from tt with sa_core extracted) -2.39 to +3.11
mV, sigma 1.30 mV over the draws, where the transistors' offset bench in the
same run gives -2.13 to +2.44 mV over 5 seeds at each of five corners (own row
calibration_common_mode, +/-1 mV, open). The budget bench run alone at tt
(`signoff sim signoff/column.toml budget --corner tt`, sa_core extracted) puts
the term's sigma at 1.17 mV, of which the NMOS latch pair takes 1.13 mV (k =
0.83) and the input pair 0.27 mV (k = 0.95); the split is in
doc/offset_budget.md. The logic-cell deck, from which the model takes t(wle to
se), loads se with the amplifier itself and its trim bias, held as in a read.
In the model bench run alone at tt (`signoff sim ... model --corner tt`,
sa_core extracted) the model's access time is 0.744 ns against the
transistors' 0.805 ns, 61 ps (7.5%) short; its t(wle to se) is 482.7 ps and
its t(wl to se) 252 ps. The column's own se, measured in a copy of the read
deck at tt (sa_core extracted), rises 494.7 ps after wle and 245 ps after the
wordline. With one 4 um gate as se's load, the deck's former estimate, the
same bench gave 436.8 ps, 0.699 ns and 13.2% (run of section 2): the light
load was most of the gap. The model's dV at se, I_cell x t / C_bl, is 509 mV,
where the read bench measures 271 to 280 mV at tt, -40 and 125 C (extracted):
the model's access time holds, but it does not predict the read margin.

The search logic is co-simulated with Verilator rather than Icarus Verilog,
because ngspice 45's Icarus shim deadlocks in about one run in three (see
doc/failures.md).

There is no feedback amplifier and no self-biased block: trim_bias is a
threshold across a poly resistor (a stack of lvt diodes and an lvt follower)
into one mirror, with no loop, so no stability or start-up row applies. Each
of its nodes is lifted near its level as the supply ramps, and vbt is within
0.3 mV of its level 100 ns after a 10 ns supply ramp starts (a power-up
transient of trim_bias and sa_core, schematic). It stays a schematic; its static current is 3.8 uA (power bench,
tt, in the run of section 2).

Four faults are planted as patches in tests/faults/, and the release run of
section 2 caught all four. The trim bias's mirror input with one half missing
doubled every step and was caught by trim_step at every corner (5.88 to 6.69
mV, sa_core extracted). One internal-node wire of the drawn core 3 um longer
on one side was caught by systematic_offset_drawn (+12.22 mV, extracted).
The sense-enable driver at minimum width, which moves the model's t(wle to se)
and with it the model's access time, was caught by the short row beside the
model, sense_enable_delay on the logic-cell deck's t(wle to se): 1134.8 ps
with the fault against 482.7 ps without (limit 500 ps, tt, se loaded by the
extracted sa_core). The model bench itself runs once. The search's kept bit
cleared on the wrong decision polarity fails 622 of the logic bench's 32371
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
| C(x), C(sa), C(ka), C(ma) in total | | 5.89, 5.06, 0.31, 8.80 fF | printed |
| C(x) - C(xb), C(sa) - C(sab), C(ka) - C(kb), C(ma) - C(mb) | | -0.0003, +0.0004, 0.0000, -0.0050 fF | printed |
| decision_time_drawn | at most 600 ps | 525.5 ps (ss_cold, 125 C); 477.2 ps at fs_hot, 125 C; 480 ps or less elsewhere | met |

The second arrangement met the decision time at its first drawing: the
cascode holds the trim summing node ma, so its 8.8 fF of wiring no longer
follows x, and each latch device's fingers sit in their own half. The
2.6/1 um input pair, which saves 1.8 uA of trim current, costs 26 ps at
ss_cold, 125 C against a 3/1 um pair (499.2 ps, decide bench, extracted, in
an earlier `make test` run).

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
