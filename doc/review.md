# Review table: the design review's findings and what covers them

One line for each finding R1-R13 of the design review of the plan (shared design review,
"Design review of the plan"): the bench or test that covers it, its figure with the run
that made it, and its status. "Run A" is `signoff run signoff/adc.toml -j 8` at commit
8782b23 on 2026-12-24 (16.4 minutes on 8 cores, 122 CPU-minutes, verdict SIGNOFF OPEN);
every figure below is the worst of its four corners in that run unless a corner is named.
The CI run of commit 0723bf9 (`.ci/run` on a clean clone, 1033 s) gave the same figures
for every row, item by item.
The second review's cases are in doc/design_review.rst.

| Finding | Covered by | Figure (run A) | Status |
|---|---|---|---|
| R1 memory through Coos | RTL: S_oos closed in slot 2 only (rtl/adc_phases.sv, checked by the RTL test); memory bench, row memory_shift (max 0.5 mV); decision bench, both histories | shift_mv 0.21 mV (ss_0C_1v70); decision after same-side and opposite-side history 0.99 ns, no wrong decision | met (schematic) |
| R2 loop gain with the Coos divider | preamp bench, row loop_gain (A k k2 >= 7) | akk2 7.07 at ff_105C_1v90 (11.0 at ss_0C_1v70), with Coos 8 x 8 um | met |
| R3 INL budget with the 95% confidence factor | the model bench (60-seed mismatch run, 1.22 factor) | not built | planned for the model step (signoff/pending: inl_p99) |
| R4 first conversion after reset | RTL test (resets in every slot, held reset, first dvalid code); adc bench reset case, row reset_first_codes | 0 wrong codes after a mid-conversion reset at all four corners, three DVALIDs each | met |
| R5 D captured before it is valid | capture at the start of slot 2 (RTL); phgen bench, row capture_slack: two slots less LAT's delay, the 2 ns decision limit and 0.3 ns of setup | slack 2.09 ns (ss_0C_1v70) | met |
| R6 switches at ss_0C | tgate bench, row switch_ron (max 1.5 kohm over 0.7-1.1 V) | 1.28 kohm (ss_0C_1v70) | met |
| R7 CI time | whole run timed; whole-ADC bench with KLU, 50 ps steps and only DOUT, DVALID, VIN and supply quantities saved | 16.4 min wall, 122 CPU-min: adc 78 (8 runs), offset 23 (160 runs), ctrl 8, phgen 7, memory 3, ladder 2, latch 1, decision 1 | met (target 45 min) |
| R8 phase slots and delay chains | adc_phgen in transistors; phgen bench, rows phase_order_gap, phase_az_width, phase_oos_width, phase_amp_width | least gap 148 ps (ff_105C_1v90); AZ 4.84 ns, S_oos 2.63 ns, AMP 1.61 ns (each at its worst corner) | met at 100 MS/s; 150 MS/s stretch open at ss |
| R9 digital and switching power | adc bench, row supply_power; ctrl bench p_ctrl_uw | 5.06 mW at tt (limit 7); logic 276 uW at tt. Capture and output registers on gated clocks; the phase flops, synchroniser and flags also run on CLK (each phase is a flop output) | met |
| R10 systematic offset of the drawn pair | the drawn pair's own configuration, one row on its nominal offset | not built | planned for the layout step (signoff/pending: adc_pair) |
| R11 latch tail cascode at ss_0C | adc_latch: plain tail on its own VBL; latch bench, row latch_decision | 0.99 ns at 8 mV latch input (ss_0C_1v70) | met |
| R12 S_cm injection not stored | budgeted in the residual offset: the offset bench simulates the real switches | nominal offset 0.25 mV (tt) to 0.98 mV (ff_105C_1v90); sigma 0.80-1.24 mV over 40 samples (row residual_offset_sigma, max 2) | met for the binding row; the 1 mV stretch is open at ss_105C and ff |
| R13 ladder load and head resistance | ladder bench with 15 real slices and the kit's res_high_po (one head a strip), row tap_settling (max 0.1 mV) | 0.49 mV (ss_105C_1v70), 0.35 mV at tt | open (signoff/pending: tap_settling, two attempts recorded) |
