# calibration_common_mode, attempt 3: tail, latch, kick compensation

Row: calibration_common_mode (signoff/column.toml), within +/-1 mV.

Cause found: at se the pair's channel charge pulls dl/dlb down by 0.23 V
(tt); through 2 kohm a read's lines recover before the latch conducts, the
floating lines of calibration do not, so the pair meets the latch at about
0.1 V less common mode in calibration, with more gain: the latch's weight is
1.121 in a read against 0.964 in calibration (tt, nominal, schematic).

What was tried (schematic, offset bench at tt over 30 seeds; decide bench at
ss_cold and fs_hot, 125 C):

| variant | term (mV) | sigma (mV) | offset sigma (mV) | decision ss_cold / fs_hot (ps) |
|---|---|---|---|---|
| unchanged | -1.63 to +3.00 | 1.04 | 8.12 | 412.1 / 377.7 |
| tail 2/0.15 um (16, 4, 2, 1 um weighed) | -1.69 to +2.94 | 1.04 | 7.37 | 500.8 / 459.3 |
| latch 12/0.2 um lvt (8 and 12 um, lvt and regular, weighed) | -1.69 to +3.25 | 1.13 | 7.77 | 468.7 / 429.6 |
| kick compensation, nfet 0.75/1 um a side, gate on dl/dlb, channel on se | -0.31 to +0.31 | 0.18 | 9.16 | 401.0 / 366.6 |

No tail or latch size moves the latch weight's change (0.155 to 0.158): the
tail, gated at vdd, cannot saturate, and a larger latch raises its weight
with its area. The kick compensation meets the row on the schematic (5 seeds
at the other corners: -0.75 to +0.81 mV) but is not built: it draws 2.47 uA
more at tt (power bench, schematic, 70.88 against 68.41 uA), where the drawn
core's column draws 77.55 uA against the 80 uA of supply_current; it costs
46 mV of read margin at fs_hot (147.2 against 193.3 mV, schematic); and its
13 fF on se would slow sense_enable_delay (482.7 ps of 500).

Result: unmet in this arrangement. The next arrangement brings the pair to
the same common mode in both conditions: calibration at the read's common
mode (equalizer on, one replica cell's current discharging both bitlines by
I t / (2 C_bl)), or the compensation paid for by cutting sae_chain's
short-circuit current.

Record in full: Design failures, section 6, "Third attempt on the
calibration-to-read term".
