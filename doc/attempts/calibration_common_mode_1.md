# calibration_common_mode, attempt 1: the second arrangement

Row: calibration_common_mode (signoff/column.toml), the offset at code 0
with the inputs equalized and floating at vdd, as in calibration, less the
offset at vdd - 50 mV, driven, as in a read; within +/-1 mV, 5 seeds at
each of tt, ss_cold, ff_hot, fs_hot and sf_hot.

What was tried: the sense amplifier's second arrangement (ip/sa_core.spice):
an always-on cascode a side holding the trim's summing node, an 8/0.2 um lvt
latch, a 2.6/1 um input pair and a tail precharged to vdd. Against the first
arrangement's term of up to 3.63 mV, the smaller latch share was expected to
shrink it.

Result: -2.13 to +2.44 mV (ff_hot, seed 2; offset bench, sa_core extracted,
sign-off runs of 2026-12-26). Unmet.

Split by group (budget deck at tt, extracted, both conditions): the NMOS
latch pair's term is 6.71 mV in a read and 5.59 mV in calibration, the input
pair's 5.05 and 4.78 mV; the term's sigma is 1.17 mV, 1.13 mV of it the
latch's.

Record in full: Design failures, section 6, "Calibration-to-read term at
code 0 still open".
