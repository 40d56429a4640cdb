# calibration_common_mode, attempt 2: inputs held at vdd in calibration

Row: calibration_common_mode (signoff/column.toml), within +/-1 mV.

What was tried: the inputs held at vdd during the search instead of floating,
as a precharge left on through calibration would hold them; run in a copy of
the offset deck whose calibration bisection drives the common mode at vdd
instead of leaving it floating, sa_core extracted, tt, 30 seeds.

Result: -1.19 to +1.44 mV, sigma 0.66 mV against 1.26 mV floating; the term
then follows the untrimmed offset at about +0.07 of it instead of -0.14.
Unmet, so not built.

Why (read from the sign of the slope and attempt 3's cause): held at vdd
the inputs sit about 50 mV above a read's, where floating they sink about
0.1 V below it; the pair's gain differs either way, and the term's sign
turns with the side.

Record in full: Design failures, section 6, "Calibration-to-read term at
code 0 still open".
