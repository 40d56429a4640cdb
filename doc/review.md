# Design review record

The plan was reviewed before any circuit was drawn, and a second reading of the
plan and the specification added case R1. Each line gives the failing case,
its severity, the fix and the test or run that guards it, with that guard's
result in the last sign-off run. "Open" means the guard runs and still fails,
and the row stands in signoff/pending with its best figure.

## 1. Findings

The table below holds every finding; severity is high where the case breaks a
binding row or the main function.

| id | failing case | severity | fix | guarded by | result |
|---|---|---|---|---|---|
| DR1 | A search that keeps a bit while the decision has not flipped truncates, so the residual reaches a whole step (V_os = -4.1 mV with a 4.2 mV step stays at code 0). | high | Half-unit cells hp and hn, on during the magnitude trials on the side opposite to the sign, off at done. | tests/test_sar_cosim.py: 16 offsets at k x step +/- 0.1 mV around a stand-in amplifier; the dac bench prints each half unit's shift; residual_offset row. | test passes (16 offsets round); half units 1.0 to 2.1 mV against steps of 2.6 to 4.3 mV; residual_offset open (-5.81 mV, 48 of 50 seeds inside) |
| DR2 | A trim unit gated straight to vdd as a fraction of the input device needs a size ratio of about 200. | high | Binary cells of a switch and a short current device biased by a replica; every bit's cell on both sides. | dac bench at every corner (trim_span_*, trim_step rows), in transient. | met nominally at every corner: span 32.3 mV at ss_cold, step 4.31 mV at ff_hot |
| DR3 | The foundry cell's netlist names special_pfet_pass. | medium | Pull-ups are special_pfet_latch W 0.14 L 0.15. The kit's model file also defines special_pfet_pass as an alias of special_pfet_latch, so the old name would have run; the device is the same. | cell bench at every corner, 1.62 and 1.98 V, -40 and 125 C. | met: every cell row at every corner, both supply and temperature ends |
| DR4 | The write driver saw only `we`, fought the precharge and could act during calibration. | high | wr_en = we & wle & !cal in ctrl. | column bench: wle clocking with a row selected and we high through the whole search; a write followed at once by a read of the opposite bit with csel moving between them; ctrl truth table in tests/test_sar_cosim.py. | met: 0 errors at every corner, -40 and 125 C, with we high through the search |
| DR5 | Calibration at a common mode above a read's and without kickback; the trim bench had no ctrl. | medium | During calibration the precharge releases with fire and the equalizer stays on; the trim bench is the whole column with its search co-simulated and measures in read-like cycles about vdd - 50 mV. | trim bench, residual_offset row at five corners and ten seeds. | built; open: the calibration-to-read common-mode term exceeds its 1 mV budget (residual_offset) |
| DR6 | The kit's section names are swapped against its header, so the hard write at low supply was in no corner. | high | Corners fs_hot (1.62 V, 125 C) and sf_hot (1.98 V, 125 C); the pattern row at -40 and 125 C at every corner. | cell bench rows and pattern row at every corner. | met: write trip 0.409 V at fs_hot, 1.62 V, 125 C; pattern 0 errors |
| DR7 | wl_load tied its bitlines to vdd, a DC path while the wordline is high. | high | Load bitlines lbl and lblb are precharged nodes shared by all rows; a read's wordline ends when se rises. | power bench, supply_current row at codes 0, +15 and -15. | open: 91.3 uA at tt against 80 (78.8 uA with the first-cut amplifier) |
| DR8 | Rows that depend on the trim code were only simulated near code 0. | medium | decide bisects V_os at codes 0, +15 and -15 and applies V_os +/- 50 mV at each; power runs at the same codes. | decision_time and supply_current rows. | decision time met at all three codes (worst 419 ps); supply current open as DR7 |
| DR9 | The weakest sense margin is fs_hot at 1.62 V with a weak cell, which no nominal bench sees. | medium | Margin planned at 100 mV with a 3-sigma weak cell; the cell bench's samples give the derating (0.86 of nominal at tt, 0.80 at fs_hot). | read_margin row (125 mV nominal, every corner); cell_read_current_spread row. | met: 215 mV at fs_hot, 125 C; weakest sampled read current 42.4 uA at tt |
| DR10 | A static latch makes no edge when a read returns the value it holds. | medium | Each measured read follows a read of the opposite value. | read bench: read_post.py fails unless dout moves the right way. | met: every measured read moves dout |
| R1 | Inputs may change the instant wle falls while the wordline and the write driver are still on: with csel flipping, a low data line is joined to the other column and can overwrite its cell; with rs changing, the next row's wordline pulses onto a bitline at 0. | high | Interface rule: rs, csel, we and din stay stable until 0.5 ns after wle falls, as well as 0.5 ns before it rises. | column bench: inputs move exactly at the hold or the setup limit; after each write the next cycle reads the neighbour in the other column (csel moved) or in the next row (rs moved); pattern_hold row. | met: pattern_hold 0 errors at every corner, -40 and 125 C |
