# Crossings of the ranges

The sign-off corners pair slow devices with cold and low supply and fast
devices with hot and high supply. Each block's shortest bench was run once
more at the crossings that the specification's ranges allow, outside CI, with

    make crossings

which runs `signoff sim benches/crossings.toml cell dac decide read --corner C`
for each corner C below and writes build/crossings/record.txt. Every figure
here comes from sa_core's extracted netlist with the other blocks as
schematics, nominal devices, from the run of that target on commit bad6c84.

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
| dac span positive (mV) | at least 32 | 36.13 | 44.31 | 37.00 | 35.56 |
| dac span negative (mV) | at most -32 | -36.13 | -44.38 | -37.00 | -35.50 |
| dac step, largest (mV) | at most 4.5 | 2.44 | 3.13 | 2.50 | 2.69 |
| dac calibration-to-read, largest (mV) | own budget 1 | 0.38 | 5.06 | 0.38 | 8.13 |
| decide decision time (ps) | at most 600 | 509.3 | 493.8 | 509.3 | 398.6 |
| decide memory (mV) | at most 0.3 | 0.02 | 0 | 0.02 | 0 |
| read access time (ns) | at most 3.0 | 1.093 | 1.024 | 1.093 | 0.793 |
| read margin (mV) | at least 125 | 211.0 | 266.8 | 211.0 | 328.9 |
| read low bitline swing (mV) | at most 1600 | 1068 | 1002 | 1068 | 1253 |

The trim span falls as the resistors rise, since the trim bias's resistor leg
sets part of the unit current: at slow and cold it is 37.00 mV with low
resistors, 36.13 mV with typical ones and 35.5 mV with the high ones of the
ss_cold sign-off corner, and at fast and hot 35.56 mV with high resistors
against 37.75 mV with the low ones of the ff_hot sign-off corner (dac bench,
sa_core extracted). The fast, hot crossing with high resistors is thus as
narrow as ss_cold, 3.5 mV above the row. Its half units move the offset the
wrong way by 0.4 to 0.5 mV, as they nearly vanish at ff_hot, so the search
truncates there. The calibration-to-read term misses its own 1 mV budget at
the fast crossings, as it does at the sign-off corners (signoff/pending).
