# Review table: the design review's findings and what covers them

Findings R1-R13 come from the review of the plan, R14-R20 from the review of the first cut,
R21-R25 from the review of the revised plan; each is written out in the second table's
first column. The cases of the reviewer's reading of the revised design are in
doc/design_review.rst.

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
| R1 memory through Coos (first cut; second cut: memory_shift 0.90 mV at ss_105C_1v70 on the extracted pair; fourth cut with the 20 um S_cm: 0.625 mV, open) | RTL: S_oos closed in slot 2 only (rtl/adc_phases.sv, checked by the RTL test); memory bench, row memory_shift (max 0.5 mV); decision bench, both histories | shift_mv 0.21 mV (ss_0C_1v70); decision after same-side and opposite-side history 0.99 ns, no wrong decision | met (schematic) |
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

## Findings R14-R25 (second cut, 2026-12-24)

"Hand run" is `signoff sim signoff/adc.toml BENCH` on 2026-12-24 (schematic with the floor
plan's wire estimates unless "extracted", the drawn pair's third cut); "sign-off run" is
`signoff run signoff/adc.toml -j 8` at commit HEAD of that day, whose figures the README's
results give.

| Finding | Covered by | Figure (run) | Status |
|---|---|---|---|
| R14 the whole core's end thresholds are not the one-slice bench's | core bench (whole core, every slice clocked, real ladder, bias and adc_phgen), rows core_threshold_error (<= 2 mV) and vin_kick (<= 0.5 mV); compare edge on CLK's falling edge in slot 0 (AMP 2.89 ns at ss); S_tapn; the pair benches take adc_phgen's timing at their corner; core_bisect checks the method | worst 0.78 mV (ss_0C_1v70), 0.25-0.78 mV over four corners; VIN 0.24 mV (ss_105C_1v70) (hand runs); T15 by bisection +0.73 mV against +0.72 mV by the method at ss_105C_1v70, +0.67 against +0.78 at ss_0C_1v70 (core_bisect, hand runs) | met |
| R15 S_cm's injection two to five times its budget | AZCM falls 2D after AZOOS rises (phgen rows phase_store_width >= 1.5 ns, phase_order_gap); S_cm PMOS alone; S_tapn makes the two gates' networks alike; residual split below | store window 2.08 ns (phgen, ss_0C_1v70); the pair's nominal offset -0.06 mV at tt on the schematic, +0.21/-0.18 mV extracted (offset, hand runs) | met; split recorded below |
| R16 loop gain on 3-5 fF guesses inside the cells | wire estimates moved to cells/adc_wires.spice (schematic only) at floor-plan figures; the drawn cells hold devices only; A k k2 in place on the extracted pair (pairgain) | preamp bench 5.97 at ff_105C_1v90 and pairgain extracted 5.48 at ff_105C_1v90 (CI run of 2026-12-24, fourth cut; 6.08 and 5.69 on the third) | open (signoff/pending: loop_gain, loop_gain_pair) |
| R17 a reset stores a saturated preamp output | park with AZOOS behind an RC delay; memory_reset bench (full-scale sample, then a one-period reset 0.1 ns before a CLK edge and in mid-slot), rows memory_reset_shift(_b); adc bench moves VIN across the reset (row reset_first_codes, in its 100 MS/s runs; the 150 MS/s runs end after the staircase, since no row judges the reset case there) | reset shift 0.04 mV worst of four corners, extracted (memory_reset, sign-off run); reset_first_codes 0 at four corners (adc, CI run of commit ed21299); park_oos_ns 4.3-6.7 ns (phgen) | met |
| R18 the one-slice offset tilts with the tap | core bench prints th_t1_mv, th_t8_mv, th_t15_mv at every corner; memory bench prints them for the pair | core: T1 -0.01 to +0.30, T8 -0.09 to +0.06, T15 -0.16 to +0.78 mV | met |
| R19 the pins load their sources unstated | every bench feeds VCM through 50 ohm and the ladder ends through 0.25 ohm (design description, section 6) | tap_dc_err 0.19-0.25 mV from the 0.25 ohm (ladder) | met: the datasheet (section 4) states each pin's source requirement with the adc bench's pin currents of the CI run (scripts/ds_pins.py) |
| R20 the measurement code accepts inputs it cannot judge | refusals with known-answer tests in meas/adcmeas.py: a sine record that is not coherent, non-finite values, a waveform file cut inside its last line (tests/test_meas.py); the adc bench's judge refuses a run record that does not say whether it holds the reset case, and a record without it whose waveform has codes after the reset (tests/test_adc_post.py) | the tests pass in the CI run of 2026-12-24 (32 tests in that of commit dd7984c) | met |
| R21 the park cannot be slot 2's vector | PARK output of the logic and input of adc_phgen; RTL test checks the park vector against every slot's; phgen rows park_vector, park_oos_delay; memory_reset's held reset with no clock | park vector 0 errors; AZOOS 4.3-6.7 ns after PARK (phgen); held reset: 0 wrong (memory_reset, tt) | met |
| R22 smaller PMOS-only S_cm and S_oos with half dummies | S_cm and S_oos PMOS alone, no dummy; S_cm its own cell (adc_cmswitch, 20 um, fourth cut); tap window row phase_tap_width >= 4.5 ns; gate loop row gate_loop_tau <= 0.4 ns | tap window 5.12 ns (phgen); gate loop 0.389 ns at ss_0C_1v70 (tgate, fourth cut, hand run; 0.494 ns with the 10 um S_cm) | met (the CI run's figure in the README) |
| R23 loop gain at the floor-plan estimates | preamp and pairgain rows at >= 7, not bought with capacitance | as R16 | open, three attempts (signoff/pending) |
| R24 an output equaliser resets the preamp to the wrong balance | no equaliser: more AMP time (compare edge mid-slot 0) and less charge (S_tapn keeps no charge on VIN) | AMP 2.89 ns at ss (phgen); VIN 0.24 mV at the compare edge (core) | met |
| R25 the CI table exceeded its budget | pair benches copy adc_phgen's edges; offset bracket +/-10 mV to 0.04 mV with its ends simulated only when needed; KLU where measured faster (phgen, ctrl); the adc bench at a 100 ps step; device bypass in the whole-ADC bench and the logic's benches (adc, phgen, ctrl), measured side by side; the 150 MS/s runs end after the staircase (the reset case is judged at 100 MS/s); the model's planted fault aimed at the row dnl_p99_typical, one corner; crossings, core_bisect, the offset split and the datasheet's runs are hand runs | the CI run of commit ed21299 (2026-12-24) took 45 minutes on 8 cores (58 before these changes): spec 37 minutes and 288 CPU-minutes (adc 88, offset 86, model 31, memory_reset 25, memory 16, phgen 12, ctrl 12, core 5, decision 5, flow 2, ladder 2, latch 1, pairgain, preamp, logic, tgate and bias under 1 each: each bench's run folders, first to last file), faults 8 minutes (the model at tt_27C_1v80, 8 CPU-minutes), the pair's layout and sign-off 1 minute. Tried and not kept: offset and memory brackets of +/-3.1 mV (20% fewer trials, no time saved: the trials near the threshold, where the latch regenerates slowly, cost the most), a 50 ps step in ctrl (failed its phase check at ss_0C_1v70, doc/failures.md), 10 and 20 ps steps in phgen, ngspice's abstol, vntol and rshunt on the whole ADC (no gain) | open: over the aim of 30 minutes and 200 CPU-minutes; the benches of the locked rows alone take about 220 CPU-minutes (signoff/pending, ci_time) |

### The residual offset's split (R15), schematic pair, 40 fixed-seed samples

Total: the offset bench as it is. "Ideal switches": the same 40 samples with the seven
switches of each slice replaced by ideal ones (800 ohm, no charge, no mismatch), in a copy
of the tree. Switch injection is sqrt(total^2 - ideal^2). The latch's own share is its
offset sigma from the latch bench (40 samples) over the in-place A k k2 (pairgain); it is
larger than the ideal-switch total at tt, so the latch bench's offset (inputs at 1.1 V
static) overstates the latch's offset in place, where the latch-side plates sit about
60 mV higher after S_oos opens: read the latch column as an upper bound.

| Corner | total, A / B (mV) | ideal switches, A / B (mV) | switch injection, A (mV) | latch / A k k2 (mV) |
|---|---|---|---|---|
| tt_27C_1v80 | 0.78 / 0.60 | 0.50 / 0.60 | 0.59 | 5.58 / 8.06 = 0.69 |
| ss_0C_1v70 | 0.64 / 0.53 | 0.40 / 0.49 | 0.50 | 5.29 / 9.31 = 0.57 |
| ss_105C_1v70 | 1.06 / 0.85 | 0.56 / 0.68 | 0.91 | 5.41 / 6.81 = 0.79 |
| ff_105C_1v90 | 1.11 / 0.89 | 0.71 / 0.82 | 0.85 | 5.80 / 6.01 = 0.97 |

Runs: hand runs on 2026-12-24 of `signoff sim signoff/adc.toml offset --corner C --samples 40
--schematic` at the commit with S_tapn, before the latch's first output inverter was
widened (the total and ideal-switch columns), `signoff sim signoff/adc.toml latch --corner C
--samples 40` (latch sigma) and pairgain on the schematic (A k k2). Slice B's ideal-switch
sigma equals its total at tt and ss_0C_1v70 within the spread of 40 samples, so the split
is uncertain by about 20% (the sigma of a 40-sample sigma is 11%). At ff_105C_1v90 and
ss_105C_1v70 injection and the latch are of the same size; the 1 mV stretch needs both cut
(a third attempt, S_tapn, took the mean to zero but not the sigma: 1.11 mV at ff_105C_1v90,
against 1.24 mV in the first cut).
