# Offset budget of sa_core

The untrimmed offset of sa_core, split into its matched groups, at tt
(1.8 V, 27 C), code 0, from the budget bench
(`signoff sim signoff/column.toml budget --corner tt`, benches/budget.sp,
benches/budget_map.py and benches/budget_post.py): on the schematic
(`--schematic`) and on the extracted core.

## Method

The bench bisects the offset of nominal devices about vdd - 50 mV, as the
offset bench does, once as is and once with each device's threshold raised by
10 mV (BSIM4 `delvto`, the parameter through which the kit draws its
mismatch). The shift over 10 mV is the device's weight at the input. Each
device's threshold sigma is Pelgrom's law with the kit's constants
(continuous/models_global.spice, `sw_mm_vth0`):

    sigma(Vt) = A_VT / sqrt(W L),  A_VT = 3.356 (nfet_01v8), 5.456 (nfet_01v8_lvt), 5.856 (pfet_01v8) mV um

times, for nfet_01v8 only, the size factor that the kit applies to the whole
threshold term (continuous/models_fet.spice: 1.18 for the 2/1 um input
device, 4.1 for a 0.42/0.15 um one). A group's sigma is the RSS
of weight x sigma(Vt) over its devices. At code 0 every tp unit steers to mb
and every tn unit to ma, so one unit's weight stands for its side's fifteen.
The code complements and the se inverter carry no signal and are left out;
trim_bias moves both sides alike.

The RSS is checked against the offset bench's fixed seeds (30 samples, tt),
whose own sigma is uncertain by about 13%.

The deck names devices as the schematic does. The extracted netlist has
other names (Magic numbers them X0, X1...) and draws wide devices as
fingers, so before the trials budget_map.py finds each listed device in the
netlist of the run: both netlists are flattened, parallel fingers of one
kind and length on the same nets are one device of their summed width, nets
of the same name are the same net, and each other net (the tail, seb, a trim
unit's internal node) is fixed by the one device around it that fits by
kind, width, length and the nets already known. A listed device with no
twin, or with two, ends the run. Every finger of a device gets the 10 mV;
each finger draws its own threshold in the kit, so a device's sigma is that
of its fingers, each weighted by its share of the width.

Sizing follows from two laws (Yeung and Mahmoodi, "Robust Sense Amplifier
Design under Random Dopant Fluctuations in Nano-Scale CMOS Technologies",
sections 2 and 4): sigma(Vt) falls as 1/sqrt(W L), and at fixed overdrive the
current's variance goes as W/L^3, so a longer device of the same W/L keeps its
transconductance (and the trim step, which is the unit current over that
transconductance) while its spread falls.

## Budget

sigma at the input in mV, schematic, tt, code 0.

| group | devices | before: as committed | x/xb equalized | as sized now |
|---|---|---|---|---|
| input pair | xin1, xin2 | 8.08 (1.4/0.7 um, weight 1.29) | 8.11 | 5.30 (2/1 um, weight 1.34) |
| NMOS latch pair | xnl1, xnl2 | 9.72 (2/0.15 um lvt, weight 0.69) | 10.26 (weight 0.73) | 6.68 (4/0.25 um lvt, weight 0.87) |
| PMOS latch pair | xpl1, xpl2 | 0.51 | 0.53 | 1.12 |
| x/xb reset or equalizer | xpx1, xpx2 / xeq | 0.07 | 0.01 | 0.03 |
| sa/sab precharge | xpc1, xpc2 | 0.50 | 0.52 | 0.50 |
| trim units | xc and steer switches, 32 a side | 0.83 | 0.83 | 0.88 |
| trim feeds | xfa, xfb, xea, xeb | 5.95 (xea weight 0.28) | 6.37 | 5.06 (xea weight 0.24) |
| output buffers | xbn1..4, xbp1..4 | 0.38 | 0.38 | 0.40 |
| tail | xtl | 0.00 | 0.00 | 0.01 |
| RSS | | 14.0 | 14.6 | 10.0 |
| offset bench, 30 seeds | | 13.7 | 16.8 | 10.3 |

Runs: budget bench at tt, schematic, build/a/budget0 (as committed),
budget1 (equalized), budget5 (as sized now); offset bench at tt, 30 samples,
schematic.

## The drawn core and the second arrangement

sigma at the input in mV, tt, code 0, nominal devices. The first
arrangement is the drawn core of the sign-off run of 2026-12-25 (input pair
2/1 um, NMOS latch 4/0.25 um lvt, evaluation feeds 2 um on ma/mb). The
second, as built, holds ma/mb with a cascode a side, feeds ka/kb from x/xb
through a 0.42 um pmos until the decision and from vdd after it, and has an
8/0.2 um lvt latch, a 2.6/1 um input pair and a tail precharged to vdd. The
last column takes the second arrangement's extracted core in the
calibration condition (common mode at vdd, floating behind 1 Mohm) instead
of the read condition.

| group | devices | first, schematic | first, extracted | second, schematic | second, extracted | second, extracted, calibration | second, extracted, common-mode term | common-mode weight |
|---|---|---|---|---|---|---|---|---|
| input pair | xin1, xin2 | 5.40 (weight 1.36) | 6.10 (weight 1.35; two 1 um fingers) | 4.61 | 5.05 (weight 1.35; two 1.3 um fingers) | 4.78 | 0.27 | 0.947 |
| NMOS latch pair | xnl1, xnl2 | 6.60 (weight 0.86) | 6.82 (weight 0.88; two 2 um fingers) | 6.84 | 6.71 (weight 1.10; four 2 um fingers) | 5.59 | 1.13 | 0.832 |
| PMOS latch pair | xpl1, xpl2 | 1.21 | 1.39 | 1.91 | 1.85 | 1.90 | 0.06 | 1.032 |
| x/xb reset | xpx1, xpx2 | 0.40 | 0.07 | 0.03 | 0.21 | 0.18 | 0.03 | 0.870 |
| sa/sab precharge | xpc1, xpc2 | 0.41 | 0.33 | 0.37 | 0.31 | 0.26 | 0.06 | 0.822 |
| trim units | xc and steer switches, 32 a side | 0.92 | 0.93 | 0.79 | 0.74 | 0.68 | 0.07 | 0.912 |
| trim feeds and cascodes | first: xfa, xfb, xea, xeb; second: xea, xeb, xca, xcb, xka, xkb | 4.60 (xea weight 0.30) | 5.03 (xea weight 0.33) | 1.64 | 1.50 | 1.42 | 0.10 | 0.947 |
| output buffers | xbn1..4, xbp1..4 | 0.55 | 0.45 | 0.59 | 0.51 | 0.46 | 0.06 | 0.899 |
| tail | xtl | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | (no term) |
| RSS | | 9.84 | 10.59 | 8.69 | 8.79 | 7.78 | 1.17 | |
| nominal offset (mV) | | -0.01 | -0.87 | -0.01 | -0.20 | -0.10 | 0.09 | |
| offset bench, 30 seeds | | | 11.93 | | see the README's results | | | |

Runs: budget bench at tt on the tree of the sign-off run of 2026-12-25
with the device map added and the deck's list without the cascodes, once
with `--schematic` (first, schematic) and once on its drawn core (first,
extracted); budget bench at tt on the second arrangement, once with
`--schematic` and once extracted. The last three columns come from the
budget bench itself, which weighs every device in both conditions
(`signoff sim signoff/column.toml budget --corner tt`, extracted, on the
tree that adds the calibration condition to the deck; its read column is the
same run's): the calibration sigma, the group's sigma of the
calibration-to-read term (the RSS of (w_cal - w_read) x sigma(Vt)) and its
common-mode weight, the slope of the group's calibration term on its read
term, which the real-number model takes. Offset bench: the sign-off run of
2026-12-25 (first) and the sign-off run of the README (second).

In the extracted runs the map found every listed device: the input pair as
two fingers, the NMOS latch as four, the tail as four 4 um fingers, the rest
as one device. The dummies have no schematic twin, and the units of trim
bits 1 to 3 are interchangeable, so only bit 0 and the half units are
listed, as before.

- Drawn against schematic, the first arrangement's RSS rises from 9.84 to
  10.59 mV, of which the input pair takes most: its weight is the same
  (1.35), but each 1 um finger draws its own threshold with the kit's size
  factor at 1 um (width term 1.21 against 1.09 at 2 um). The evaluation
  feeds' weight rises from 0.30 to 0.33 with ma's 8.9 fF of wiring.
- In the second arrangement the cascode holds ma/mb, so the feeds carry only
  the trim current: their term falls from 5.03 to 1.50 mV (extracted). The
  NMOS latch pair is now the largest term: its larger area (sigma(Vt) 4.3
  against 5.5 mV) is spent by a weight that rose from 0.88 to 1.10, leaving
  6.71 mV. A 12/0.2 um latch would take it to about 5.5 mV but cost 55 ps
  of decision time at ss_cold, 125 C (Design failures, section 6).
- Between the read and the calibration condition the NMOS latch term falls
  from 6.71 to 5.59 mV and the input pair's from 5.05 to 4.78 mV: with the
  common mode floating, the tail's fall at se pulls the inputs down and the
  pair gains more before the latch conducts. That difference is the
  calibration-to-read term at code 0 (see Calibration-to-read term below).

## Reading the budget

This section and the next two give the first arrangement's sizing on the
schematic, as it was done.

- The NMOS latch pair's threshold reaches the input at 0.7 to 0.9 of its value,
  whatever x/xb do in precharge: charged to vdd (0.69), equalized (0.73,
  x/xb float near vdd from the operating point), or held at vdd - Vgs by the
  trim current (0.60). Only its area is left: 4/0.25 um has 3.3 times the
  area of 2/0.15 um; L stays 0.25 um because the decision at ss_cold,
  125 C, is 528 ps against 600 (8/0.3 um took 602 ps).
- The input pair's weight is 1.3, not 1: the drains' kick through Cgd onto
  the 2 kohm, 40 fF data lines takes part of the applied differential. Its
  area doubled at the same W/L: the trim step, set by the pair's
  transconductance, stays, and the span at ss_cold rose from 32.3 to 34.5 mV.
- The evaluation feeds xea/xeb connect about 15 fF of steer-switch drains on
  ma/mb to x/xb; a feed's threshold error moves that charge (weight 0.24 at
  1 um). Widening the feed cuts its term (2.8 mV at 3 um), but its own
  charge then outweighs the trim current at 125 C: at 6 um the dac bench at
  ff_hot gave a span of -40.7 mV (the trim reversed), at 3 um the decide
  bench gave -10.9 mV at code +15 and 125 C. The feeds stay 1 um, and they
  are the largest term that sizing alone cannot remove.

## Calibration-to-read term

The offset bench bisects a second time with the inputs at vdd and floating
behind 1 Mohm, as the equalized bitlines float in calibration, and prints
cm_mv, that offset less the read one (own row calibration_common_mode,
+/-1 mV, 5 seeds at every corner). At tt with the 30 seeds (as sized now) it
runs from -1.9 to +3.2 mV and follows the untrimmed offset at about -0.1 of
it: at vdd the pair's gain is higher and every mismatch term is seen about
10% smaller. The dac bench (read, data lines floating in the column) and the
dac_cal bench (calibration) print V_os(code) at every corner. In the runs
below the dac bench still printed both tables, with driven data lines in the
read one, and cm_worst_mv was their largest difference over the codes of a
nominal part.

dac bench, nominal, schematic, as sized now (build/a/dac6s, dac6_ff_hot,
dac8_tt, dac8_fs_hot, dac8_sf_hot). Spans and steps from the read table;
cm_worst_mv is the calibration table less the read table, largest over the
codes (at code +/-15 in every corner but ss_cold).

| corner | span + / - (mV) | step min to max (mV) | half units + / - (mV) | cm_worst_mv |
|---|---|---|---|---|
| tt | 55.5 / -55.4 | 3.69 to 3.75 | 2.00 / -1.94 | 3.0 |
| ss_cold | 34.5 / -34.6 | 2.19 to 2.63 | 1.06 / -1.13 | 0.9 |
| ff_hot | 59.0 / -59.1 | 3.69 to 4.38 | 1.31 / -1.38 | 7.6 |
| fs_hot | 62.4 / -62.4 | 4.13 to 4.25 | 2.25 / -2.19 | 4.4 |
| sf_hot | 56.8 / -56.8 | 3.63 to 4.31 | 1.31 / -1.38 | 6.4 |

The step runs from 2.19 to 4.38 mV over the corners (2.0:1; the trim bias
sets it). In the calibration table the trim moves the offset 13% less than in
the read table at ff_hot (51.5 against 59.0 mV at code +15): at vdd the pair
has more gain for the mismatch too, so at the code the search picks the two
shares largely cancel, and the term that reaches the residual is the
difference of the two gain changes times the trim shift.

## Cost in supply current

The larger input pair and latch NMOS add switched capacitance on x/xb and
sa/sab: sa_core draws 24.3 to 24.4 uA at tt in the power bench (schematic,
codes 0 and +/-15) against 21.2 to 21.4 uA with the earlier sizes in the same
column, and the column 64.1 to 64.2 uA against 61.0 to 61.2 uA (limit 80).
The trim units and trim_bias are unchanged (bias 5.1 uA).

With the 2.6/1 um pair the second arrangement's sa_core drew 33.06 uA at
tt, code 0, of which about 8.5 uA was the trim units' static current, and
the column 77.48 uA (power bench, sa_core extracted, the release run of
2026-12-26); its calibration-to-read term at code 0 ran from -2.13 to
+2.44 mV over 5 seeds at every corner.

## The 2.6/0.7 um input pair

Floating data lines, as a read leaves them, lose part of their split to the
pair's channel charge when se rises, and the decision slowed to 690 ps at
ss, 1.62 V, 125 C with the 2.6/1 um pair (Design failures, section 7). The
pair is now 2.6/0.7 um, and trim_bias sets a unit current nearly flat over
process and temperature so that the trim keeps its span at every corner and
crossing (Design failures, section 9). In the budget deck of the README's
run (model bench, tt, sa_core extracted) the input pair's read term is 6.04
mV and the NMOS latch pair's 6.75 mV, the RSS 9.37 mV against 8.14 mV from
the offset bench's 30 seeds. The calibration-to-read term's sigma is 0.59 mV
(NMOS latch 0.54 mV, k = 0.92; trim units 0.17 mV, k = 0.89; input pair 0.14
mV, k = 0.98), and the offset bench gives -1.44 to +0.44 mV (fs_hot, seed 4
at -1.44 mV) over 5 seeds at every corner. sa_core draws 33.62 uA at tt,
code 0, and the column 78.29 uA (power bench).
