# Crossings of the ranges

The sign-off corners pair slow devices with cold and low supply and fast
devices with hot and high supply. Each block's shortest bench was run once
more at the crossings that the specification's ranges allow, outside CI, with

    make crossings

which runs `signoff sim benches/crossings.toml cell dac dac_cal decide read
--corner C` for each corner C below and writes build/crossings/record.txt.
Every figure here comes from sa_core's extracted netlist with the other
blocks as schematics, nominal devices: the same benches at the same corners,
run side by side on one core each on the tree of the README's results, on
2026-12-27 (dac_cal in a command of its own).

## 1. Corners

The five crossings are given in the following table.

| crossing | process | vdd | temperature | resistors, capacitors |
|---|---|---|---|---|
| ss_cold_rc_typ | ss | 1.62 V | -40 C | typical |
| ff_hot_low_vdd | ff | 1.62 V | 125 C | low |
| ss_cold_rc_low | ss | 1.62 V | -40 C | low |
| ff_hot_rc_high | ff | 1.98 V | 125 C | high |
| ff_hot_rc_high_low_vdd | ff | 1.62 V | 125 C | high |

## 2. Results

The table below gives each bench's figures at each crossing, worst of the
bench's cases. No bench failed and no block stopped working.

| figure | limit | ss_cold_rc_typ | ff_hot_low_vdd | ss_cold_rc_low | ff_hot_rc_high | ff_hot_rc_high_low_vdd |
|---|---|---|---|---|---|---|
| cell errors | 0 | 0 | 0 | 0 | 0 | 0 |
| cell write trip (V) | at least 0.25 | 0.587 | 0.780 | 0.587 | 1.011 | 0.780 |
| cell read current (uA) | at least 12 | 26.4 | 39.3 | 26.4 | 61.0 | 39.3 |
| cell read disturb (mV) | at most 450 | 166 | 270 | 166 | 354 | 270 |
| cell wordline rise (ps) | at most 200 | 132 | 110 | 132 | 87 | 110 |
| cell precharge recovery (ps) | at most 2500 | 1103 | 626 | 1103 | 536 | 626 |
| dac span positive (mV) | at least 32 | 41.52 | 46.57 | 47.35 | 36.90 | 35.15 |
| dac span negative (mV) | at most -32 | -41.91 | -46.52 | -47.90 | -37.09 | -34.98 |
| dac step, largest (mV) | at most 4.5 | 3.00 | 3.30 | 3.46 | 2.59 | 2.56 |
| dac_cal step, largest (mV) | at most 4.5 | 2.88 | 3.19 | 3.34 | 2.84 | 2.34 |
| decide decision time (ps) | at most 600 | 491.9 | 385.6 | 492.7 | 276.6 | 384.9 |
| read access time (ns) | at most 3.0 | 0.935 | 0.784 | 0.934 | 0.587 | 0.786 |
| read margin (mV) | at least 125 | 250.0 | 270.8 | 250.0 | 329.9 | 270.8 |
| read low bitline swing (mV) | at most 1600 | 1083 | 1042 | 1083 | 1295 | 1042 |

The dac rows are the read table, on the column with the data lines
floating; the dac_cal row is the calibration table, with the inputs at vdd
and floating. The narrowest span is at fast, hot devices with high
resistors at 1.62 V, 34.98 mV. That case is an own row on the drawn core,
trim_span_crossing_positive and _negative in signoff/sa_core.toml, at both
supply ends. The trim's unit current is a threshold over a poly resistor.
Its stack makes it nearly flat over process and temperature, so the span
follows the resistor's corner and the supply. At each of these
crossings, the half units move the offset by 0.53 to 0.62 of the mean
step. The cell bench does not depend on the passives, so the two pairs of
crossings that differ only in them give the same cell figures.
