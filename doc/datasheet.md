# sensetrim: self-calibrating SRAM column read path, datasheet

## 1. Description

sensetrim is the read path of one column pair of a 16-row 6T SRAM array on
SKY130 (sky130A), for 1.62 to 1.98 V and -40 to 125 C. A 2:1
transmission-gate mux with a write driver feeds a current-latched sense
amplifier (sa_core) whose input offset is trimmed by a 4-bit signed current
DAC with two half-unit cells. At power-up a successive-approximation search
in SystemVerilog (sar_trim) sets the trim code in 11 cycles of a 100 MHz
clock. An inverter chain fires sense enable from wordline enable, and a static
latch holds the read data until the next read. The amplifier and its trim
array are drawn (layout/sa_core.py), and every transistor figure in this
datasheet comes from sa_core's extracted netlist with the other blocks as
schematics.

## 2. Block diagram

The figure below shows the blocks and their signals. The fifteen other
columns of a row are present only as wordline load (wl_load).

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

## 3. Pins

The analog top level `column` (ip/column.spice) has the ports below, in
SPICE order.

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| rs0..rs15 | in | row select, one hot |
| wle | in | wordline enable, high for the first half of each 10 ns cycle |
| csel | in | column select: 0 reads or writes column 0 |
| we, din | in | write enable and write data |
| cal | in | from sar_trim: calibration in progress |
| tp3..tp0, tn3..tn0 | in | trim code from sar_trim: code +c sets tn = c, code -c sets tp = c |
| hp, hn | in | half-unit trim cells, on only during the search |
| dout | out | read data, held until the next read |

The search logic sar_trim (rtl/sar_trim.sv) has the ports below.

| pin | direction | function |
|---|---|---|
| clk | in | 100 MHz, rising with wle, from reset release until done rises; held low once done is high |
| rst_n | in | asynchronous reset, active low |
| dec | in | the amplifier's decision, from dout |
| cal, tp[3:0], tn[3:0], hp, hn | out | to the column pins of the same names |
| fire | out | marks the cycle whose decision is sampled; the column does not use it |
| done | out | the code is set; reads may start |

`dout` is 1 when v(dl) > v(dlb), that is when the cell's bl side stores 1.
The amplifier's offset V_os is the v(dl) - v(dlb) at which its decision
flips, and a positive code moves V_os up.

sar_trim's constraints (flow/sar_trim.sdc) take dec at most 1.8 ns after the
clock and at least 0.5 ns after it. The slowest wle-to-dout of section 8 is
1.443 ns at ss_cold, 125 C and the fastest 0.648 ns at ff_hot, -40 C (run C, extracted). The worst paths from
dec keep 5.455 ns of setup and 1.742 ns of hold slack on the slow Liberty,
7.322 and 0.808 ns on the fast one (run G; with the former 1.5 ns budget the
setup slacks were 0.3 ns larger). The flow rows' worst slacks, on output
paths, are the same in run G as in run F. A calibration decision near the
flip point resolves later than a read; none was timed from wle.

## 4. Timing

The inputs must follow the rules in the table below.

| rule | value |
|---|---|
| rs, csel, we, din stable before wle rises (setup) | 0.5 ns |
| rs, csel, we, din stable after wle falls (hold) | 0.5 ns |
| wle | high for the first 5 ns of each 10 ns cycle |
| sar_trim clock | 100 MHz, rising with wle, from reset release until done rises; held low once done is high |
| wle during calibration | clocking as in reads; the search decides on it |
| first read | after done rises |

The amplifier fires from wle in every cycle, calibration included, so the
search decides under the same sense-enable timing as a read. The hold rule is
needed because the wordline and the write driver stay on for about 200 ps
after wle falls, and a row or select change inside that window can write a
neighbouring cell. The column bench moves the inputs exactly at the setup and
hold limits (pattern and pattern_hold rows, 0 errors at every corner).

The diagram below shows one read cycle. The delays are typical values at tt,
1.8 V, 27 C: wordline and se from the model's parameters (logic-cell deck
with sa_core extracted on se, the other cells schematics, run M), dout
0.6857 ns after the wordline from the model bench's transistor read (sa_core
extracted).
The time axis is not to scale, and X marks where a signal may change (dout
keeps the previous read's bit until the new one arrives).

```
 time (ns)       0    0.23 0.48     0.92                5.0  5.2        10.0
                 :    :    :        :                   :    :          :
 rs/csel/we/din X=============================================X============
            -0.5 setup                                     5.5 hold
 wle            _/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_______________/~~
 wl (read)      ______/~~~~~~\_____________________________________________
                        ends about 120 ps after se (read only)
 wl (write)     ______/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_____________
 se             ___________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\________________
 dout           XXXXXXXXXXXXXXXXXXXX=======================================
                                    valid, held until the next read
```

In calibration `cal` holds the wordlines and the write driver off whatever rs
and we are (the column bench keeps a row selected and we high through the
search), but wle, se and the precharge release run as above, so the
amplifier decides on the equalized, floating data lines in every cycle.

## 5. Operation

### 5.1 Calibration

After rst_n is released, sar_trim holds `cal` high and runs the search below
on the amplifier's decisions, one decision every two cycles. Each decision is
sampled from dout on the clock edge that ends its cycle, and the next code is
applied on the same edge, so it settles for a whole cycle before the next
decision.

| cycles | step |
|---|---|
| 1 | settle: code 0, trim bias settling |
| 2, 3 | sign: the decision at code 0 (dec = 1 means V_os < 0, so the code goes positive) |
| 4 to 11 | magnitude bits 8, 4, 2 and 1 on that side, each kept if the decision has not flipped; the half unit on the side opposite to the sign (hp for a positive code, hn for a negative one) is on, so the search rounds to the nearest code instead of truncating |
| end of 11 | done rises; cal, hp and hn fall; the code is held until the next reset |

The residual offset holds at the supply and temperature at which the search
ran. A later change of either moves the offset, and a die trimmed at 27 C can
keep more than 5 mV at 125 C, so the search is run again (rst_n) after such a
change.

The whole search takes 11 cycles against the specification's 40 (column
bench at every corner and the model). The half units move the offset by
0.51 to 0.64 of the mean step at every corner (dac bench), so the search
rounds to the nearest code. After a supply ramp of 10 ns, the trim bias vbt
is within 2.9 mV of its level at 70 ns (fs_hot; 0.6 mV at tt), the search's
first magnitude trial in the column and trim benches, within 1.9 mV at
100 ns and within 0.2 mV at 200 ns, at every sign-off corner and crossing (a
power-up transient of trim_bias with 32 unit gates, schematic, run on its
own on 2026-12-27 outside run C).

The search decides with the inputs equalized and floating at vdd, where a
read decides about vdd - 50 mV, and each mismatch term of the amplifier is
seen a little differently in the two conditions. At code 0 the offset in
calibration less the offset in a read runs from -1.44 to +0.44 mV (the low end at fs_hot, seed 4; offset bench, 5 seeds
at every corner, extracted, C), against the 1 mV that the residual budget
gives it: this own row, calibration_common_mode, is open. Its split by
matched group (budget deck at tt, extracted, run M) puts the term's sigma at
0.59 mV, of which the NMOS latch pair takes 0.54 mV (its calibration term is
0.92 of its read term), the trim units 0.17 mV (0.89) and the input pair
0.14 mV (0.98). The real-number model carries each group's term with that
common-mode weight, and over 50 fixed-seed draws at tt it gives -1.74 to +0.77 mV
(model, M). At the code that the search picks, the trim's own shift cancels
part of the term (-1.25 to +0.84 mV, trim bench, C), and the residual offset row is
met.

### 5.2 Read

With `we` low, wle releases precharge and equalize and enables the selected
wordline. The cell discharges one bitline of each column in the row, the
selected pair reaches the amplifier's inputs through the mux, and sae_chain
fires se from wle. The amplifier resolves, one of its outputs sets or resets
the output latch, and dout holds the bit until the next read. se also ends
the read's wordline, which holds the differential and limits the bitline
swing. When wle falls, se falls and precharge and equalize turn on.

### 5.3 Write

With `we` high, the cycle runs as a read, but ctrl raises wr_en
(we and wle and not cal). The write driver pulls dl or dlb low through the
selected gate while precharge is off, and the wordline stays up for the whole
high half of wle. The amplifier still fires, so dout shows the written bit.
No write can happen during calibration.

## 6. Results

The figures come from the runs below. Every transistor figure simulates
sa_core's extracted netlist with the other blocks as schematics.

| run | what it is | folder of its figures |
|---|---|---|
| C | clean-clone CI run of 2026-12-27: `.ci/run` on a fresh clone, which calls `make test` (`signoff run` on signoff/column.toml and signoff/sa_core.toml), with the model, logic and flow command benches inside it | build/signoff/column, build/signoff/sa_core (report.json, spec/values.csv, each bench run's run.log and post.log) |
| M | the model bench of run C at tt: block decks at tt (sa_core extracted), the real-number model with sar_trim in Icarus, one transistor read | build/signoff/column/spec/model/tt |
| L | the logic bench and reset test of run C: sar_trim around the real-number model, Icarus | build/signoff/column/spec/logic |
| F | the flow bench of run C: sar_trim through the stock sky130hd OpenROAD flow, OpenSTA with a 5% derate; slow = ss_n40C_1v60, fast = ff_n40C_1v95 Liberty | build/signoff/column/spec/flow, build/flow |
| G | the flow bench run alone (`signoff sim signoff/column.toml flow`) with dec's 1.8 ns input delay, and OpenSTA's worst paths from dec on its routed netlist; sar_trim and its constraints are the same in run C | build/runs/flow_final, build/flow |

The table below gives every row of the specification with the worst figure
over its corners, temperatures and seeds. The margin is the distance to the
limit.

| row | limit | worst | margin | where | source, run |
|---|---|---|---|---|---|
| access_time, wordline 50% to dout 50% | at most 3.0 ns | 1.091 ns | 1.909 ns | ss_cold, 125 C | extracted, C (read) |
| access_time_stretch | at most 2.2 ns | 1.091 ns | 1.109 ns | ss_cold, 125 C | extracted, C (read) |
| decision_time, se 50% to output 50%, 50 mV beyond V_os, codes 0 and +/-15, data lines floating as in a read | at most 600 ps | 526.2 ps | 73.8 ps | ss_cold, 125 C | extracted, C (decide) |
| offset_sigma, code 0 | at most 10 mV | 8.14 mV | 1.86 mV | tt, 30 seeds | extracted, C (offset) |
| residual_offset after the search | within +/-5 mV | -2.10 mV | 2.90 mV | sf_hot, seed 8 (50 seeds, -2.10 to +1.81 mV) | extracted, C (trim) |
| trim_span_positive | at least 32 mV | 37.17 mV | 5.17 mV | ss_cold | extracted, C (dac) |
| trim_span_negative | at most -32 mV | -37.58 mV | 5.58 mV | ss_cold | extracted, C (dac) |
| trim_step, largest between adjacent codes | at most 4.5 mV | 3.73 mV | 0.77 mV | sf_hot | extracted, C (dac) |
| pattern, wrong bits | 0 | 0 | | every corner, -40 and 125 C | extracted, C (column) |
| calibration_cycles | at most 40 | 11 | 29 cycles | every corner | extracted, C (column) |
| calibration_cycles_model | at most 40 | 11 | 29 cycles | tt | model, M |
| supply_current, 100 MHz reads | at most 80 uA | 78.29 uA | 1.71 uA | tt, code 0 | extracted, C (power) |
| model_agreement, access time | within 15% | 4.08 % | 10.92 points | tt: model 0.6577 ns, transistors 0.6857 ns | model, M; the transistor figure extracted, M |
| function_typical, wrong bits | 0 | 0 | | tt | extracted, C (column) |
| logic_bench, failed checks | 0 | 0 | | 311 cases | model, L |
| logic_reset, unknown outputs | 0 | 0 | | after reset | model, L |
| flow_routing, violations | 0 | 0 | | | routed netlist, F |
| flow_setup_slow | at least 0 ns | 0.2939 ns | 0.2939 ns | ss_n40C_1v60 | routed netlist, F |
| flow_hold_slow | at least 0 ns | 0.8348 ns | 0.8348 ns | ss_n40C_1v60 | routed netlist, F |
| flow_setup_fast | at least 0 ns | 1.462 ns | 1.462 ns | ff_n40C_1v95 | routed netlist, F |
| flow_hold_fast | at least 0 ns | 0.1899 ns | 0.1899 ns | ff_n40C_1v95 | routed netlist, F |

The drawn core's own rows are given in the table below.

| row | limit | worst | margin | where | source, run |
|---|---|---|---|---|---|
| DRC (KLayout deck and Magic) | 0 errors | 0 | | | layout, C |
| LVS | match | 148 devices and 18 ports match | | | layout, C |
| decision_time_drawn | at most 600 ps | 526.2 ps | 73.8 ps | ss_cold, 125 C | extracted, C (decide) |
| trim_span_crossing_positive, ff, 125 C, high resistors and capacitors, 1.62 and 1.98 V | at least 32 mV | 35.15 mV | 3.15 mV | ff_hot_rc_high, 1.62 V | extracted, C (dac) |
| trim_span_crossing_negative, the same runs | at most -32 mV | -34.98 mV | 2.98 mV | ff_hot_rc_high, 1.62 V | extracted, C (dac) |
| systematic_offset_drawn, nominal devices | within +/-1.5 mV | -0.22 mV | 1.28 mV | tt | extracted, C (offset) |
| C(x) - C(xb), C(sa) - C(sab) | within +/-0.06 fF (stretch) | -0.0008, +0.0004 fF | | | extracted, C (caps) |

Every row of the specification is met (`make test`, run C: the column's rows OPEN on calibration_common_mode alone, its three planted faults caught; SIGNOFF PASS for the drawn core). The project's own
decision_time_supply row holds the decision time at both supply ends as well
as both temperature ends of every corner (at most 526.2 ps, at ss_cold, 125 C,
1.62 V), and its trim_step_calibration row the calibration table's largest
step (4.00 mV at sf_hot, at most 4.5 mV). The project's own
calibration_common_mode row is open, out of reach in this arrangement after
three recorded attempts: the offset with the inputs floating at vdd less the
offset at vdd - 50 mV at code 0 reads -1.44 to +0.44 mV (the low end at fs_hot, seed 4) against its 1 mV budget (offset
bench, 5 seeds at every corner, extracted, C). At the code that the search
picks, the same term stays within -1.25 to +0.84 mV (trim bench, C), and the residual
offset row is met.

The dac bench measures the trim's table as a read leaves the amplifier's
inputs: no row selected, the bitlines precharged, released and floating, the
split made before se by a current pulse on one bitline, as a cell makes it,
and read at se's 10% point, in reads back to back at 100 MHz. The trim
covers the untrimmed offset as follows. The narrowest span at the sign-off corners is 37.2 mV (ss_cold);
less the 5 mV that the residual may keep, it covers 32.2 mV, which is
3.95 times the measured sigma of 8.14 mV. For a normal spread, about
8 parts in 100,000 would keep more than 5 mV after trim. A sigma from 30 seeds is
itself uncertain by about 13%; at a sigma 13% higher the coverage is
3.50 sigma, about 47 parts in 100,000. At the narrowest crossing of the
ranges, ff, 1.62 V, 125 C with high resistors (34.98 mV, sa_core.toml's
trim_span_crossing rows, run C), the coverage is 3.68 sigma, about 23 parts
in 100,000.

The plot below gives V_os against the trim code at every corner (extracted):
solid lines from the dac bench's read table in run C (data lines floating in
the column as above), dashed lines from the dac_cal bench's calibration table
in the same run (sa_core alone, inputs at vdd floating behind 1 Mohm, as the
equalized bitlines float). In the read table the span from code 0 to code
+15 is 37.2 mV at ss_cold, 44.3 mV at tt, 48.2 mV at fs_hot, 49.0 mV at ff_hot, 52.7 mV at sf_hot.

![V_os against code](vos_code.png)

The plot below gives the offset before trim (offset bench, code 0, 30 seeds
at tt) and the offset left after the search (trim bench, 10 seeds at each
corner), both from run C, extracted. The residual runs from -2.10 to
+1.81 mV over the 50 seeds.

![Offset before and after trim](offset_trim.png)

## 7. Supply current and energy

The power bench meters each block through its own supply over 20
back-to-back reads of alternating data at 100 MHz. The table below gives the
shares simulated at tt, 1.8 V, code 0 (run C, extracted). The total is
78.29 uA at code 0 and 78.21 uA at codes +15 and -15.

The figures count the column's blocks, with sar_trim's clock stopped after
done. With its clock left running through reads, the supply-current row
fails.

| block | current (uA) |
|---|---|
| sa_core (amplifier, trim units static) | 33.62 |
| sae_chain | 15.32 |
| ctrl | 15.29 |
| wldrv x16 | 4.26 |
| trim_bias (static) | 4.03 |
| precharge x2 | 3.51 |
| outlatch | 2.26 |
| array, colmux | below 0.001 |
| total | 78.29 |

The fifteen other columns of the specification are wordline load only, so
their share is already in the wldrv figure. A wider array adds real
half-selected columns, whose bitlines also swing in every read. The estimate
below is computed from the figures above and is not a simulation of a wider
array.

| part | computed from | charge a read | energy a read | current at 100 MHz |
|---|---|---|---|---|
| wordline load of one column | wldrv 4.27 uA x 10 ns = 42.7 fC a read, shared by the 17 columns whose access gates the wordline carries (2 of the pair and 15 in wl_load) | at most 2.5 fC (1.4 fF at 1.8 V) | at most 4.5 fJ | at most 0.25 uA |
| bitline recharge of one half-selected column | precharge x2 3.51 uA x 10 ns = 35.1 fC a read for both columns of the pair, half of it for the unselected one | about 17.6 fC | about 31.6 fJ | about 1.76 uA |
| one more half-selected column | sum | at most 20.1 fC | at most 36.1 fJ | at most 2.0 uA |

The energy is the charge times vdd (C x vdd^2 for the wordline). The
wordline share is an upper bound, because the 42.7 fC also holds the
driver's own nodes. The half split of the precharge current is used because
the cell removes about its read current times the wordline's on-time from
either column, whatever the line's capacitance, while the selected column
also takes the amplifier's kickback, so half is on the high side for the
unselected one. In wl_load each column is two access gates of W 0.14 um,
L 0.15 um and 0.24 fF of wire. These figures hold at tt, 1.8 V and 100 MHz
only; no other corner or rate was simulated for them.

## 8. Access time

The read bench, and the access_time row, measure from the selected
wordline's 50% point at its driver to dout's 50% point, with a 5 fF load on
dout. A user clocks the column by wle. doc/plots.py also reads the read
bench's waveform files of run C and measures from the 50% point of wle's
source, before the bench's 500 ohm source resistance and with its 100 ps
edge, to dout's 50% point. The table below gives the worst of the four
measured reads of each run (each measured read follows a read of the
opposite bit, so dout moves).

| corner | vdd (V) | temperature (C) | wordline to dout (ns) | wle to dout (ns) |
|---|---|---|---|---|
| ff_hot | 1.98 | -40 | 0.463 | 0.648 |
| ff_hot | 1.98 | 125 | 0.586 | 0.789 |
| sf_hot | 1.98 | -40 | 0.530 | 0.746 |
| sf_hot | 1.98 | 125 | 0.661 | 0.887 |
| tt | 1.80 | -40 | 0.623 | 0.874 |
| tt | 1.80 | 125 | 0.769 | 1.028 |
| fs_hot | 1.62 | -40 | 0.787 | 1.097 |
| fs_hot | 1.62 | 125 | 0.937 | 1.248 |
| ss_cold | 1.62 | -40 | 0.936 | 1.310 |
| ss_cold | 1.62 | 125 | 1.091 | 1.443 |

Simulated at tt, 1.8 V, 27 C in the model bench's own transistor read (run
M, extracted), the wordline-to-dout figure is 0.6857 ns. From wle, the worst
access is 1.443 ns at ss_cold, 125 C, so data is valid well inside
the 5 ns high half of wle at every corner. The wle-to-dout figure includes
the source resistance's delay at the wle pin. It is not a row of the
specification, no bench measures it against a limit, and it was not
measured for other dout loads.

The plot below gives both figures against temperature for each corner, with
its supply in the legend (run C, extracted).

![Access time against supply and temperature](access.png)

## 9. Drawn core

sa_core and its trim array are drawn in two halves mirrored about a vertical
centre line, 47.6 x 31.9 um (1517 um^2). The picture below is the drawn
core from layout/sa_core.py.

![Drawn sa_core](sa_core_layout.png)

The curves of sections 6 and 8 are drawn by `python3 doc/plots.py RUN`,
where RUN is the column configuration's run folder (build/signoff/column
after `make test`).
