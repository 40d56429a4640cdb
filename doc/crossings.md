# Crossings of the ranges

The sign-off corners pair slow devices with cold and low supply and fast
devices with hot and high supply. Each block's shortest bench was run once
more at the crossings that the specification's ranges allow, outside CI, with

    make crossings

which runs `signoff sim benches/crossings.toml cell dac decide read --corner C`
for each corner C below and writes build/crossings/record.txt. Every figure
here comes from the schematic (sa_core not extracted), nominal devices, from
the run of that target on commit 35c5303, in which the dac and decide decks
hold the trim code from the operating point. The bit cell's rows read as in
the record before it.

## 1. Corners

The four crossings are given in the following table.

| crossing | process | vdd | temperature | resistors, capacitors |
|---|---|---|---|---|
| ss_cold_rc_typ | ss | 1.62 V | -40 C | typical |
| ff_hot_low_vdd | ff | 1.62 V | 125 C | low |
| ss_cold_rc_low | ss | 1.62 V | -40 C | low |
| ff_hot_rc_high | ff | 1.98 V | 125 C | high |

## 2. Results

The table below gives each bench's figures at each crossing, worst of the
bench's cases. No bench failed and no block stopped working.

| figure | limit | ss_cold_rc_typ | ff_hot_low_vdd | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| cell errors | 0 | 0 | 0 | 0 | 0 |
| cell write trip (V) | at least 0.25 | 0.587 | 0.780 | 0.587 | 1.011 |
| cell read current (uA) | at least 12 | 26.4 | 39.3 | 26.4 | 61.0 |
| cell read disturb (mV) | at most 450 | 166 | 270 | 166 | 354 |
| cell wordline rise (ps) | at most 200 | 132 | 110 | 132 | 87 |
| cell precharge recovery (ps) | at most 2500 | 1103 | 626 | 1103 | 536 |
| dac span positive (mV) | at least 32 | 37.25 | 46.81 | 39.50 | 42.50 |
| dac span negative (mV) | at most -32 | -37.31 | -46.88 | -39.56 | -42.56 |
| dac step, largest (mV) | at most 4.5 | 2.50 | 3.19 | 2.69 | 3.25 |
| dac calibration-to-read, largest (mV) | own budget 1 | 0.62 | 4.44 | 0.62 | 6.94 |
| decide decision time (ps) | at most 600 | 360.9 | 368.7 | 360.8 | 296.9 |
| decide memory (mV) | at most 0.3 | 0 | 0 | 0 | 0 |
| read access time (ns) | at most 3.0 | 0.923 | 0.866 | 0.922 | 0.676 |
| read margin (mV) | at least 125 | 244.8 | 346.1 | 244.8 | 434.2 |
| read low bitline swing (mV) | at most 1600 | 1094 | 1083 | 1094 | 1357 |

The trim span falls as the resistors rise, since the trim bias's resistor leg
sets part of the unit current: at slow and cold it is 39.50 mV with low
resistors, 37.25 mV with typical ones and 35.6 mV with the high ones of the
ss_cold sign-off corner (dac bench, schematic), so that corner stays the
narrowest. The calibration-to-read term misses its own 1 mV budget at the
fast crossings, as it does at the sign-off corners (signoff/pending).
