==============================
sensetrim: design review table
==============================

The plan was reviewed before any circuit was drawn, a second reading of the
interface added case R1, the first build was reviewed again by reading its
circuits and the read bench's waveforms (DR11 to DR16), and the drawn core was
reviewed once more (DR17 to DR25), which led to the sense amplifier's second
arrangement; DR26 to DR28 come from building the model and the third attempt
on the calibration-to-read term, and DR29 from deciding on floating data
lines, DR30 from CI's time limit, DR31 from the crossings of the ranges. Each
line gives the failing case, its severity, the fix or the reason for none, and
the test or run that guards it, with that guard's result. DR17 to DR25 give
their result in the sign-off run of 2026-12-26 on the second arrangement; DR26
and DR27 in the release run of the same day (the logic-cell, model and flow
benches) and in the working runs that they name; DR2 and DR28 to DR31 in the
clean-clone CI run of the README, on the 2.6/0.7 um input pair; DR1 to DR16
and R1 give theirs in the sign-off run of 2026-12-25 on the first (``make
test``'s two configurations; sa_core extracted in every row, the other blocks
schematic), and the README and datasheet give the second arrangement's figures
for the same rows. "Open" means the guard runs and still fails, and the row
stands in signoff/pending with its best figure. Severity is high where the
case breaks a binding row or the main function.

.. list-table::
   :header-rows: 1
   :widths: 5 27 6 22 22 18

   * - id
     - failing case
     - severity
     - fix
     - guarded by
     - result
   * - DR1
     - A search that keeps a bit while the decision has not flipped truncates,
       so the residual reaches a whole step (V_os = -4.1 mV with a 4.2 mV step
       stays at code 0).
     - high
     - Half-unit cells hp and hn, on during the magnitude trials on the side
       opposite to the sign, off at done.
     - tests/test_sar_cosim.py (16 offsets at k x step +/- 0.1 mV around a
       stand-in amplifier); the logic bench (every rounding boundary +/-
       0.1 mV around the model); the dac bench prints each half unit's
       shift; residual_offset row.
     - test passes (16 offsets round); logic bench 0 failed checks; half units 1.3 to 2.3 mV at tt, ss_cold and fs_hot, under 0.4 mV at ff_hot and sf_hot, where the search truncates (doc/failures.md); residual_offset met: +3.06 mV worst, all 50 seeds inside
   * - DR2
     - A trim unit gated straight to vdd as a fraction of the input device
       needs a size ratio of about 200.
     - high
     - Binary cells of a switch and a short current device biased by a
       replica; every bit's cell on both sides.
     - dac bench at every corner (trim_span_positive, trim_span_negative,
       trim_step), reads back to back; dac_cal bench (own row
       trim_step_calibration); planted fault trim_bias_half_mirror, aimed at
       that row.
     - met at every corner: spans 37.2 mV (ss_cold) to 52.7 mV (sf_hot), largest step 3.73 mV (sf_hot) in the read table and 4.00 mV (sf_hot) in the calibration table; the fault is caught (calibration step 4.69 to 8.13 mV)
   * - DR3
     - The foundry cell's netlist names special_pfet_pass.
     - medium
     - Pull-ups are special_pfet_latch W 0.14 L 0.15. The kit also defines
       special_pfet_pass as an alias of special_pfet_latch, so the device is
       the same.
     - cell bench at every corner, 1.62 and 1.98 V, -40 and 125 C.
     - met: every cell row at every corner, both supply and temperature ends
   * - DR4
     - The write driver saw only ``we``, fought the precharge and could act
       during calibration.
     - high
     - wr_en = we & wle & !cal in ctrl.
     - column bench: wle clocking with a row selected and we high through the
       search; a write followed at once by a read of the opposite bit with
       csel moving between them; pattern row.
     - met: 0 errors at every corner, -40 and 125 C, with we high through the search
   * - DR5
     - Calibration at a common mode above a read's and without kickback; the
       trim bench had no ctrl.
     - medium
     - During calibration the precharge releases with wle, in every cycle
       as in reads (sae_in = wle; sar_trim's fire only marks the sampled
       cycle), and the equalizer stays on; the trim bench is the whole column
       with its search co-simulated and measures in read-like cycles about
       vdd - 50 mV.
     - trim bench, residual_offset row at five corners and ten seeds; its
       second bisection at vdd prints the term at the chosen code (trim.cm_mv).
     - met: residual_offset +3.06 mV worst; the term at the chosen code is -1.9 to +1.8 mV; at code 0 it reaches 3.63 mV (calibration_common_mode, open)
   * - DR6
     - The kit's section names are swapped against its header, so the hard
       write at low supply was in no corner.
     - high
     - Corners fs_hot (1.62 V, 125 C) and sf_hot (1.98 V, 125 C); the pattern
       row at -40 and 125 C at every corner.
     - cell bench rows and pattern row at every corner.
     - met: write trip 0.409 V at fs_hot, 1.62 V, 125 C; pattern 0 errors
   * - DR7
     - wl_load tied its bitlines to vdd, a DC path while the wordline is high.
     - high
     - The load columns' bitline and storage nodes sit at vss (DR11); a read's
       wordline ends when se rises.
     - power bench, supply_current row at codes 0, +15 and -15.
     - met: 74.7 uA at tt, codes 0 and +/-15
   * - DR8
     - Rows that depend on the trim code were only simulated near code 0.
     - medium
     - decide bisects V_os at codes 0, +15 and -15 and applies V_os +/- 50 mV
       at each; power runs at the same codes.
     - decision_time and supply_current rows.
     - decision time 640.6 ps worst over the three codes at ss_cold, 125 C (open after three attempts, signoff/pending); supply current 74.5 to 74.7 uA
   * - DR9
     - The weakest sense margin is fs_hot at 1.62 V with a weak cell, which no
       nominal bench sees.
     - medium
     - Margin planned at 100 mV with a 3-sigma weak cell; the cell bench's
       samples give the derating.
     - read_margin row (125 mV nominal, every corner);
       cell_read_current_spread row.
     - met: 153 mV at fs_hot, 125 C; weakest sampled read current 41.5 uA at tt
   * - DR10
     - A static latch makes no edge when a read returns the value it holds.
     - medium
     - Each measured read follows a read of the opposite value.
     - read bench: read_post.py fails unless dout moves the right way.
     - met: every measured read moves dout
   * - DR11
     - The power bench charged the column with fifteen load columns' bitline
       swing and precharge drive, though the specification has those columns
       present only as wordline load (load precharge 20.7 of 91.1 uA at tt).
     - high
     - wl_load is a wordline load only: the pass devices' bitline and storage
       nodes at vss, no current; the fifteen load precharge instances and the
       load bitlines are gone. The pair's own unselected column stays
       precharged in every read.
     - supply_current row; the power bench prints each block's current;
       cell_wordline_rise and access_time rows see the heavier wordline.
     - met: 74.5 uA at tt, code 0 (sa_core 29.2, ctrl 15.3, sae_chain 14.7, trim_bias 5.3, wldrv 4.3, precharge 3.5, outlatch 2.3); wordline rise 137 ps at ss_cold
   * - DR12
     - A one-row ABBA input pair cannot be drawn as mirror images: 0.5 to
       0.7 fF more on x than on xb, 12 to 17 mV of systematic offset.
     - high
     - The input pair is a two-row cross-quad (AB over BA) in a core of two
       mirrored halves; the extracted C(x) - C(xb) and C(sa) - C(sab) are
       printed.
     - sa_core.toml: own row systematic_offset_drawn (offset bench, nominal,
       extracted, tt, within +/-1.5 mV); caps bench; planted fault
       layout_long_x.
     - met on the extracted core: -0.84 mV; C(x) - C(xb) -0.0002 fF, C(sa) - C(sab) -0.0009 fF; the fault is caught (7.34 mV)
   * - DR13
     - The model's access time spans a different interval from the
       transistors' figure (wordline 50% to dout 50%).
     - medium
     - access = t(wle to se) - t(wle to wl) + t_sa(dV at se) + t_latch.
     - model_agreement row.
     - met: the model's access time 0.774 ns against the transistors'
       0.855 ns at tt, 9.47 % (model bench, sa_core extracted); the planted
       slow se driver moves it to 21.6 % and is caught
   * - DR14
     - The model's search would run on the read common mode's offset table,
       so it could not show the calibration-to-read term.
     - medium
     - The dac and dac_cal benches print V_os(code) in the read and in the
       calibration condition; the model searches
       on the calibration table and reads its residual on the read table.
       Each matched group's mismatch term reaches calibration through its
       common-mode weight, which the budget deck measures by weighing every
       device in both conditions; the model bench draws the groups' terms
       over 50 fixed seeds.
     - calibration_cycles_model row; the logic bench's residual cases; the
       model bench's cm_min_mv and cm_max_mv beside the own row
       calibration_common_mode.
     - met for the model: 11 cycles, the calibration-to-read term -2.39 to
       +3.11 mV over the 50 draws (model bench at tt, sa_core extracted,
       weights 0.83 for the NMOS latch and 0.95 for the input pair), where
       the offset bench gives -2.13 to +2.44 mV; the logic bench's 311
       offsets, 0 failed checks. The term itself stays open (own row
       calibration_common_mode)
   * - DR15
     - CI runs out of time: the trim and column decks idled from the
       search's end (about cycle 11) to 440 ns.
     - medium
     - The trim deck starts its bisection two cycles after done, the column
       deck its pattern at cycle 14 (column_post.py fails unless done rose
       first); the calibration_cycles row still holds the count to 40;
       faults aim at the dac bench and at a tt-only offset row.
     - .ci/run prints its time at the end of every run; tests of
       column_post.py for a search still running at cycle 14.
     - met: column.toml 1575 s of simulation and 420 s for its fault, sa_core.toml 256 s, on 8 cores; column_post.py tests pass
   * - DR16
     - The wordline stayed on 220 to 400 ps after se, so the low bitline swung
       0.69 to 1.84 V where the amplifier needs a fraction of that.
     - medium
     - se ends a read's wordline in one gate (wl_en = !(wln | (se & web))).
       The wordline still falls about 120 ps after se through wl_en's sixteen
       NAND inputs, and the amplifier's kickback lowers both bitlines after
       se: the swing fell less than planned.
     - read bench's swing figure, own row read_swing (at most 1.6 V, every
       corner, -40 and 125 C); supply_current row.
     - met at 1.50 V worst (sf_hot, -40 C), 1.10 to 1.15 V at tt; the swing is cut less than planned, and the 16 um tail's load on se needed a 6 um se driver to hold it there
   * - DR17
     - The trim summing node ma/mb followed x/xb through the evaluation feeds,
       so the trim worked by charge balance rather than current: half units
       of -0.3 and 0.4 mV at ff_hot and sf_hot, a span spread of 2:1 over the
       corners, a feed term of 5.0 mV in the offset budget, and ma's charge
       on x in every decision.
     - high
     - Second arrangement: an always-on cascode a side holds ma/mb; the
       small node ka/kb is fed from x/xb through a 0.42 um pmos until either
       latch node has fallen, then from vdd (a nor of sai and sabi and an
       inverter), so ma never follows x and never droops; trim_bias
       re-balanced as a threshold over a resistor. Three intermediate forms
       failed first (Design failures, section 6).
     - dac bench at every corner (spans, steps, both half units); budget
       bench (feed group); decide at ss_cold and fs_hot, 125 C; the rate
       row of DR23.
     - met: trim spans 39.9 mV (fs_hot) to 47.4 mV (sf_hot), a ratio of 1.19 (was 35.5 to 61.6 mV); half units 0.55 to 0.66 of the mean step at every corner (was -0.3 and 0.4 mV at ff_hot and sf_hot); feed and cascode group 1.50 mV in the extracted budget (was 5.03 mV); decision 525.5 ps at ss_cold and 477.2 ps at fs_hot, 125 C (was 640.6 and 599.8 ps); trim_history 0.41 mV
   * - DR18
     - The latch pair's threshold reached the input almost one to one
       (weight 0.87) and its area had been bought with length.
     - high
     - NMOS latch nfet_01v8_lvt 8/0.2 um (sigma(Vt) 4.3 against 5.5 mV),
       input length 1 um kept. 12/0.2 um was tried: 55 ps slower at
       ss_cold, 125 C, not kept.
     - budget bench (latch group); offset bench, 30 seeds; decide at every
       corner.
     - met: latch group 6.71 mV (weight 1.10, extracted budget, tt); offset_sigma 8.22 mV over 30 seeds (was 11.93 mV); decision_time 525.5 ps worst (ss_cold, 125 C)
   * - DR19
     - sa was loaded by about 24 fF, of which the first buffer's 1.6 um nmos
       and 5.6 fF of wire, with each latch device split over both halves.
     - high
     - First buffer nmos nfet_01v8_lvt 0.84 um; each latch device's fingers
       in its own half, so sa crosses the centre once. The sa precharge
       stays 0.84 um: at 0.42 um the memory check read 20.6 mV at ss_cold,
       -40 C, as the larger latch's gates were not restored in 2.2 ns.
     - caps bench prints C(x), C(sa), C(ka) and C(ma) in total; decide at
       every corner with its memory check.
     - met: C(sa) 5.06 fF and C(x) 5.89 fF in total (caps bench); decision memory 0.02 mV at every corner, -40 and 125 C
   * - DR20
     - The trim step pinned the input pair's W/L, and that pair is the
       resistance in every discharge path.
     - medium
     - Input pair 2.6/1 um (3/1 um cost 1.8 uA more of trim current for
       26 ps at ss_cold, 125 C), the unit current scaled alike through
       trim_bias.
     - dac at every corner; decide at ss_cold and fs_hot, 125 C; budget and
       offset at tt; power at codes 0 and +/-15; read margin.
     - met: spans 39.9 to 47.4 mV; decision 525.5 ps at ss_cold and 477.2 ps at fs_hot, 125 C; input pair group 5.05 mV (extracted budget); supply 77.55 uA; read margin 179.6 mV
   * - DR21
     - The output stages were sized for both edges though only out falling
       is measured.
     - low
     - Second stage skewed toward the measured edge: nmos 1.26 um, pmos
       0.84 um.
     - decide; pattern and function rows; power.
     - met: decision_time 525.5 ps worst; pattern and function_typical 0 wrong bits; supply 77.55 uA
   * - DR22
     - The untrimmed offset's tails reached the trim span at the narrowest
       corner (sigma 11.9 mV against a 35.5 mV span).
     - high
     - DR17 to DR20 bring sigma down and widen the narrowest span; the
       datasheet gives the coverage from the measured sigma and the
       narrowest span.
     - offset bench; dac spans; the datasheet's coverage line.
     - met: sigma 8.22 mV and narrowest span 39.9 mV (fs_hot), so the span less 5 mV covers 4.25 sigma, about 2 parts in 100,000 outside (datasheet, section 6)
   * - DR23
     - The trim's strength depended on the decisions before it: the first
       read after a line's idle gap saw another trim than back-to-back reads
       and the search (6.6 mV at ff_hot on the first arrangement).
     - high
     - DR17's cascode and switched feed, and a 0.42 um pmos that precharges
       the tail to vdd while se is low: floating, the tail stood at 1.28 V
       after 1 us but at 1.06 V 5.5 ns after a decision (tt), and the trim
       acted for a shorter time back to back.
     - rate bench, own row trim_history (at most 1 mV, every corner, -40 and
       125 C): flip point at codes +15 and -15 back to back against the
       first decision after 1 us with se low.
     - met: 0.41 mV worst (sf_hot, 125 C), 0.004 to 0.41 mV over the five corners at -40 and 125 C (the first arrangement: 6.33 mV at ff_hot, 125 C, extracted)
   * - DR24
     - CI took 47 minutes against a 30-minute aim (clean-clone run: 2852 s);
       the sense-enable driver's planted fault reran the 7-minute model
       bench.
     - medium
     - The fault is aimed at own row sense_enable_delay: the logic-cell
       deck's t(wle to se), the model's own term, at most 500 ps at tt
       (437 ps as designed plus the 15% that model_agreement allows). The
       model bench runs once, unchanged.
     - [[fault]] sae_driver_minimum fails spec:sense_enable_delay; .ci/run
       prints its time.
     - met: sense_enable_delay 436.8 ps, the fault caught at 585.4 ps (logic_cells bench, tt); the model bench ran once (331 s); .ci/run took 2828 s on a clean clone, so the 35-minute aim is still missed (column and trim benches). With sa_core on se (DR26): 482.7 ps, the fault caught at 1134.8 ps (logic_cells bench alone, tt, extracted)
   * - DR25
     - The dac, decide, offset and budget decks decide once from the
       operating point while reads and the search decide back to back, so
       their margins need not be the margins in use.
     - high
     - Made moot by DR23: with the trim's history under 1 mV at every
       corner, a single decision from the operating point stands for a
       read. The dac and decide decks now read back to back (DR30).
     - the trim_history row; trim_span and trim_step rows.
     - met: trim_history 0.41 mV worst; trim_span 39.9 mV and trim_step 3.31 mV worst
   * - DR26
     - The logic-cell deck loaded se with one 4 um gate where the drawn core
       hangs its 16 um tail, the x resets and three precharges on se: the
       model's t(wle to se) came 58 ps before the column's (436.8 against
       494.7 ps, tt) and model_agreement stood at 13.2% of its 15%.
     - medium
     - The deck loads se with sa_core from the run's netlist (extracted in
       sign-off) and its trim bias, code 0, data lines near vdd.
     - sense_enable_delay and model_agreement rows; the column's wle to se
       measured in a copy of the read deck.
     - met: wle to se 482.7 ps against the column's 494.7 ps; model
       agreement 7.52% (0.744 against 0.805 ns); logic_cells and model
       benches alone at tt, sa_core extracted
   * - DR27
     - sar_trim's SDC took dec 1.5 ns after the clock while the column's
       slowest read gives dout 1.633 ns after wle (ss_cold, 125 C).
     - medium
     - dec's max input delay 1.8 ns, that figure plus 10%; the 0.5 ns min
       delay stays, below the fastest read (0.724 ns, ff_hot, -40 C).
     - flow bench rows; OpenSTA's worst paths from dec.
     - met: flow slacks unchanged (0.294 and 0.835 ns slow, 1.462 and
       0.190 ns fast); from dec 5.455 ns setup (slow) and 0.808 ns hold
       (fast); flow bench alone
   * - DR28
     - The search decides with the inputs equalized and floating, a read with
       them driven through the bitline: at se the pair's channel charge
       pulls the floating inputs about 0.1 V lower than a read's, the pair
       has more gain there, and every mismatch term is seen smaller in
       calibration (NMOS latch 0.83 of its read term, input pair 0.95). The
       calibration-to-read term at code 0 spans -2.13 to +2.44 mV where the
       residual budget gives it 1 mV.
     - medium: residual_offset is met (-1.94 to +2.08 mV) because the trim's
       own shift cancels most of the term at the chosen code
     - None within this arrangement after three attempts: no tail or latch
       size moves the weight change (0.155 to 0.158 for the latch); a kick
       compensation on dl/dlb (a 0.75/1 um nfet a side, channel on se)
       meets the row on the schematic but costs 2.47 uA of supply against
       2.45 uA of margin and 46 mV of read margin at fs_hot. The next
       arrangement brings the pair to the same common mode in both
       conditions: calibrating at the read's common mode (equalizer on, one
       replica cell's current discharging both bitlines by I t / (2 C_bl)),
       or the compensation paid for by cutting sae_chain's short-circuit
       current.
     - own row calibration_common_mode with its out_of_reach records; the
       budget deck's split by group in both conditions; the model bench's
       cm_min_mv and cm_max_mv.
     - open: -1.44 to +0.44 mV with the 2.6/0.7 um pair (offset bench,
       extracted); budget split 0.59 mV sigma, 0.54 mV of it the NMOS latch;
       the model's draws -1.74 to +0.77 mV
   * - DR29
     - Driven data lines hid the split that the pair's channel charge takes
       from floating ones: 694 ps at ss, 1.62 V, 125 C.
     - high
     - Input pair 2.6/0.7 um.
     - decide and dac in the column, floating; decision_time_supply.
     - met: 526.2 ps
   * - DR30
     - CI ran out of its 120 minutes: each column trial rebuilt the circuit
       (2.8 s) and stepped 2 to 5 ps; the trim-bias fault reran the column's
       dac bench on two cores.
     - high
     - One transient a deck, reads back to back, steps of at most 20 ps; the
       fault aimed at own row trim_step_calibration (sa_core alone).
     - .ci/run prints its time; the decks' tests around stand-ins.
     - met: .ci/run 4717 s on a clean clone, 8 cores; column.toml's faults 488 s (2628 s before)
   * - DR31
     - Trim span 26.4 mV at ff, 1.62 V, 125 C, high resistors.
     - high
     - Unit current flat over process and heat: high-density diodes, a
       low-density lvt follower.
     - own rows trim_span_crossing_*; ``make crossings``.
     - met: 34.98 mV (1.62 V), 36.90 mV (1.98 V)
   * - R1
     - Inputs may change the instant wle falls while the wordline and the
       write driver are still on, and can overwrite a neighbouring cell.
     - high
     - Interface rule: rs, csel, we and din stay stable until 0.5 ns after
       wle falls, as well as 0.5 ns before it rises.
     - column bench: inputs move exactly at the hold or the setup limit;
       after each write the next cycle reads the neighbour in the other
       column or the next row; pattern_hold row.
     - met: pattern_hold 0 errors at every corner, -40 and 125 C
