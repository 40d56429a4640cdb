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
law beside the device in ip/sa_core.spice.

## 1. Block diagram

```
 rs0..rs15 --> wldrv x16 --wl0..wl15--> array: 16 rows x 2 columns of bitcell
                  ^                     + wl_load (15 more columns) per row
 wle --> ctrl --wl_en                          |  bl0 blb0   bl1 blb1
 fire -->  |  --pre_b, eq_b--> precharge x17   |      |        |
 cal  -->  |  --wr_en---------> colmux (2:1 TG + write driver) <-- csel, din
 we   -->  |  --sae_in--> sae_chain --se--+            | dl, dlb
           |  <---------------------------+            v
           |                        sa_core (CLSA + trim DAC) <-- tp, tn, hp, hn
           |                                 | out, outb
           |                                 v
           |                        outlatch --> dout --> sar_trim (dec)
 sar_trim (clk, rst_n, dec) --> cal, fire, tp[3:0], tn[3:0], hp, hn, done
```

## 2. Results

The table below gives every row of the last `signoff run signoff/column.toml`,
made by `make test` in a clean clone on 2026-12-25. Every figure comes from the
schematic: no block is drawn yet, so none is from an extracted layout. The
worst value over the row's corners, temperatures and seeds is shown.

| row | limit | worst, schematic | where | status |
|---|---|---|---|---|
| access_time | at most 3.0 ns | 0.994 ns | ss_cold, 125 C | met |
| access_time_stretch | at most 2.2 ns | 0.994 ns | ss_cold, 125 C | met (stretch) |
| decision_time | at most 600 ps | 419 ps | ss_cold, 125 C | met |
| offset_sigma | at most 10 mV | 12.5 mV | tt, 30 seeds | open |
| residual_offset | +/-5 mV | -5.81 mV (48 of 50 inside) | ff_hot, seed 9 | open |
| trim_span_positive | at least 32 mV | 32.3 mV | ss_cold | met |
| trim_span_negative | at most -32 mV | -32.4 mV | ss_cold | met |
| trim_step | at most 4.5 mV | 4.31 mV | ff_hot | met |
| pattern | 0 bits | 0 | every corner, -40 and 125 C | met |
| calibration_cycles | at most 40 | 11 | every corner | met |
| supply_current | at most 80 uA | 91.3 uA | tt, codes 0 and +/-15 | open |
| function_typical | 0 bits | 0 | tt | met |
| calibration_cycles_model, model_agreement | | not built | | open |
| logic_bench, logic_reset, flow rows | | not built | | open |

The project's own rows, in signoff/column.toml, are all met in the same run:
read margin 215 mV (at least 125, fs_hot at 125 C), pattern_hold 0 bits,
decision memory 0 mV (at most 0.3), and the bit cell's rows at both supply and
temperature ends of every corner (write trip 0.409 V at fs_hot, 1.62 V; read
current 17.4 uA at fs_hot; read disturb 352 mV at ff_hot, 1.98 V; precharge
recovery 1.11 ns at ss_cold). signoff/pending lists every open row with its
reason, and the verdict of that run is SIGNOFF OPEN.

## 3. Interface

The top level `column` (ip/column.spice) has the ports below, in SPICE order.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| rs0..rs15 | in | row select, one hot |
| wle | in | wordline enable, high for the first half of each 10 ns cycle |
| csel | in | column select: 0 reads or writes column 0 |
| we, din | in | write enable and write data |
| cal, fire | in | from sar_trim: calibration in progress, amplifier fire request |
| tp3..tp0, tn3..tn0 | in | trim code from sar_trim: code +c sets tn = c, code -c sets tp = c |
| hp, hn | in | half-unit trim cells, used only during the search |
| dout | out | read data, held until the next read |

The timing rules of the inputs are given in the following table.

| rule | value |
|---|---|
| rs, csel, we, din stable before wle rises (setup) | 0.5 ns |
| rs, csel, we, din stable after wle falls (hold) | 0.5 ns |
| clock of sar_trim | 100 MHz, in phase with wle |
| reads allowed | after sar_trim's done rises |

The hold time is needed because the wordline and the write driver stay on for
about 200 ps after wle falls: a select or row change inside that window can
write a neighbouring cell. `dout` is 1 when v(dl) > v(dlb), that is when the
cell's bl side stores 1. The amplifier's offset V_os is the v(dl) - v(dlb) at
which its decision flips; a positive code moves V_os up.

## 4. Use

Two commands do all the set-up on a fresh machine of this kind (ngspice 45,
Verilator 5, g++ and `signoff` installed, as on the `chip` machine):

| command | what it does |
|---|---|
| `make` | installs the Python test package, builds the search logic for co-simulation, and runs the column bench at tt, printing its figures |
| `make test` | the tests of the project's own measurement code, then `signoff run signoff/column.toml`, then prints signoff/pending |

The project needs `signoff`, the sign-off command of this workplace, to judge
every row of the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands
in signoff/pending with its reason. `.ci/run` installs what the project uses
and calls `make test`, which took 27 minutes on 8 cores in the clean-clone run
of 2026-12-25 (1639 s, of which sign-off 1566 s).

## 5. Verification

Every bench is a plain ngspice deck under benches/, run by `signoff` at the
corners its rows name. Post scripts (`*_post.py`) measure from the waveforms
that a deck writes; the measurement code and the decks' own bisections are
tested in tests/ around stand-ins with known answers.

| bench | what it simulates | figures |
|---|---|---|
| column | whole column with sar_trim co-simulated (Verilator, ngspice's d_cosim): supply ramp, reset, calibration with wle clocking and `we` high, checkerboard and inverse written and read on both columns, inputs moved exactly at the setup and hold limits | errors, hold_errors, cal_cycles |
| read | whole column, code 0, victim row opposite to all others on its bitlines, each measured read after a read of the opposite bit | access_ns, margin_mv |
| trim | whole column, search co-simulated with every row idle, then the offset left bisected in read-like cycles through 500 ohm about vdd - 50 mV | residual_mv, code |
| offset | sa_core and outlatch, code 0, bisection about vdd - 50 mV | offset_mv |
| dac | sa_core, V_os at all 31 codes and each half unit | span_pos_mv, span_neg_mv, step_max_mv |
| decide | sa_core, V_os(code) +/- 50 mV at codes 0, +15 and -15; then the shift of the flip point at code 0 with the sign of the decision before | decision_ps, memory_mv |
| power | whole column, 20 back-to-back reads of alternating data at codes 0, +15 and -15 | idd_ua |
| cell | one bit cell through the mux and write driver at both supply and temperature ends | write, read, disturb and recovery figures |

The search logic is co-simulated with Verilator rather than Icarus Verilog,
because ngspice 45's Icarus shim deadlocks in about one run in three (see
doc/failures.md).

There is no feedback amplifier and no self-biased block: the trim bias is a
chain of a long input-device replica and a threshold across a poly resistor
into one mirror, with no loop, so no stability or start-up row applies. Its
static current is 5.1 uA (operating point of sa_core with se low, schematic,
at tt), over the 5 uA planned for it.
The design review's findings and the tests that guard them are in
doc/review.md, and design failures met on the way in doc/failures.md.

## 6. Layout of the repository

| folder | content |
|---|---|
| ip/ | one subcircuit a block, array.spice (generated by ip/gen_array.py) and column.spice |
| rtl/ | sar_trim.sv and its co-simulation wrapper |
| benches/ | decks, post scripts, generated stimulus and its generators |
| tests/ | tests of the measurement code; tests/cases holds the project's own stand-ins |
| signoff/ | column.toml, the locked column.limits.toml, and pending |
| doc/ | design review record and failure notes |
