# delta-tare datasheet: 4-bit 100 MS/s auto-zeroed flash ADC (SKY130)

Reference manual of the IP. Design description: doc/design.md. Each figure names the run
that made it; "(CI)" is the sign-off run that `.ci/run` makes, named under section 6.

## 1. Description

delta-tare is an analog macro for the on-die supply-droop monitor of accelerator chips: a
4-bit, 100 MS/s flash ADC on the sky130A kit. The input is a divided core supply, full
scale 0.7-1.1 V (LSB 25 mV). Fifteen slices compare VIN against the taps of a 16-unit
resistor ladder between VREFL and VREFH. Each slice AC-couples VIN minus its tap onto a
resistor-loaded NMOS preamplifier held at a 1.1 V common mode, stores the preamplifier's
output offset on capacitors (auto-zero), and decides in a Yin two-latch comparator. The
control logic (synthesised SystemVerilog on sky130_fd_sc_hd) makes the phases from a
4 fs clock, captures the thermometer code and encodes it with a bubble-tolerant popcount.

```
 VREFH ─ R ─ T15 ─ R ─ … ─ T1 ─ R ─ VREFL        adc_ladder: 16 units of 25 ohm
 VIN ──────────────────────┐
   slice k (x15)           │
   TAP_k ─ S_tap ─┬─ Cin+ ─┬─ preamp ─ Coos+ ─┬─ latch ─ SR ─ D_k
   VIN ── S_amp ──┘        S_cm ─ VCM         S_oos ─ VCM
   TAP_k ─ S_tapn ─ Cin- ─┬─ preamp ─ Coos- ─┘
                          S_cm ─ VCM
 IBIAS ─ adc_bias ─ preamp and latch tails
 CLK (4 fs), RST_N ─ adc_ctrl ─ phases ─ adc_phgen ─ AZCM AZOOS AZTAP AMP LAT
 D_1..D_15 ─ adc_ctrl: capture, popcount ─ DOUT[3:0], DVALID
```

## 2. Pins

adc_top's port order: VDDA VDDD VSS VIN VREFH VREFL VCM IBIAS CLK RST_N DOUT0 DOUT1 DOUT2
DOUT3 DVALID.

| Pin | Direction | Domain | Range | Load it presents (section 4 gives the currents) |
|---|---|---|---|---|
| VDDA | supply | analog | 1.7-1.9 V | preamplifiers, latches, bias, phase buffers' switches |
| VDDD | supply | digital | 1.7-1.9 V, equal to VDDA (section 3) | adc_ctrl and adc_phgen |
| VSS | ground | both | 0 V | |
| VIN | input | analog | 0.7-1.1 V full scale; 0-VDDA without damage | 15 x Cin+ (206 fF each, 3.1 pF in all) switched onto VIN at AMP's rise in every conversion; DC: none |
| VREFH | input | analog | 1.1 V | top of the ladder: 400 ohm to VREFL (1.0 mA), plus the taps' switched charge |
| VREFL | input | analog | 0.7 V | bottom of the ladder (sinks the ladder's 1.0 mA) |
| VCM | input | analog | 1.1 V | the gate and latch-side clamps (S_cm, S_oos): no DC current, switched charge each slot |
| IBIAS | input (current) | analog | 20 uA into the pin; the pin sits near 0.87 V (NMOS diode, tt) | one diode of adc_bias |
| CLK | input | digital | 0/VDDD, 4 fs (400 MHz at 100 MS/s), 50% duty | the control logic's clock tree |
| RST_N | input | digital | 0/VDDD, asynchronous, active low | the reset synchroniser |
| DOUT0-DOUT3 | output | digital | 0/VDDD | driven by a kit flop; benches load each with 10 fF |
| DVALID | output | digital | 0/VDDD | as DOUT |

## 3. Operating conditions

| Condition | Min | Typ | Max |
|---|---|---|---|
| VDDA = VDDD | 1.7 V | 1.8 V | 1.9 V |
| Junction temperature | 0 C | 27 C | 105 C |
| Sample rate fs (CLK = 4 fs) | | 100 MS/s | 100 MS/s (150 MS/s is a stretch aim, not met: section 6) |
| VREFL, VREFH, VCM | | 0.7 V, 1.1 V, 1.1 V | |
| IBIAS | | 20 uA | |

The corners of the sign-off: tt_27C_1v80; ss_0C_1v70 (least headroom), ss_105C_1v70
(least gm per current), ff_105C_1v90 (most charge injection and leakage), each with the
resistor and capacitor corner the specification names. VDDA and VDDD are simulated equal
in every sign-off bench. S_tapn's gate sits on VDDA and S_tap's drive on VDDD, so a split
between them moves the thresholds: with VDDD 0.1 V below VDDA, T1, T8, T15 moved by +0.5
to +1.3 mV, with VDDD 0.1 V above by -0.3 to -1.1 mV (core bench at tt_27C_1v80,
`--at vsplit=0.1,-0.1,0`, hand run of 2026-12-24; the thresholds stayed within 1.2 mV of
ideal). Keep VDDA and VDDD from one regulator, within 0.1 V of each other.

## 4. What each pin needs from its source

Every figure of this datasheet holds with the benches' sources: VIN through 100 ohm, VREFH
and VREFL through 0.25 ohm, VCM through 50 ohm, IBIAS ideal, CLK with 50 ps edges.

- **VIN.** At AMP's rise 15 x 206 fF switch from their taps to VIN: up to about 0.6 pC a
  conversion at full scale, settling with the source resistance times about 3.1 pF. With
  100 ohm VIN is within 0.24 mV of its source at the compare edge (core bench,
  ss_105C_1v70, the run named in section 6; row vin_kick, limit 0.5 mV). A source of more
  than 100 ohm, or one whose own output settles slower than about 0.3 ns, is outside the
  characterised conditions. A divider of the supply needs a buffer that drives VIN through
  100 ohm or less: VIN draws a mean current that grows with its distance from mid-scale,
  and a 1 kohm divider with 30 pF at VIN gives wrong codes.
- **VREFH, VREFL.** 1.0 mA flows through the ladder at tt (0.85-1.12 mA over the corners,
  section 6's pin currents). The ladder's units are 25 ohm, so a source impedance of
  0.25 ohm already moves the end taps by about 0.2 mV (ladder bench, tap_dc_err_mv):
  drive both ends from stiff, sensed sources (a Kelvin connection at the macro), decoupled
  on chip, with less than 0.25 ohm up to a few hundred MHz. The taps' switched load makes
  the reference current swing by about +/-0.5-0.8 mA within a conversion.
- **VCM.** No mean current, but each slot's switching draws spikes of about -3 to +4 mA
  (section 6's pin currents) from it. Drive it through 50 ohm or less with local
  decoupling (the benches: ideal 1.1 V behind 50 ohm).
- **IBIAS.** 20 uA from a current source with compliance down to 0.7 V; the pin is an
  NMOS diode's gate and drain. The preamplifiers' and latches' currents scale with it.
- **CLK.** 4 fs, duty 40-60%, edges of 50 ps or less. The compare edge follows CLK's
  falling edge (section 5), so the duty cycle moves it: at 40% AMP is 2.64 ns (limit of
  the design 1.5 ns), at 60% the D-to-capture slack is 0.55 ns, both at ss_0C_1v70, and
  every phase row holds at ss_0C_1v70 and ff_105C_1v90 at both ends (phgen bench,
  `--at duty=0.4,0.6`, hand runs of 2026-12-24).
- **Supplies.** VDDA draws about 2.4 mA on average with spikes to about 10 mA at the
  phase edges (section 6); decouple VDDA and VDDD at the macro.

## 5. Timing

A conversion is four CLK slots (a slot is one CLK period, 2.5 ns at 100 MS/s):

| Slot | Phases | What happens |
|---|---|---|
| 0 | AMP; LAT from mid-slot | the compare edge is LAT's rise at the slices, which follows CLK's falling edge in mid-slot 0 by the delays of adc_ctrl and adc_phgen |
| 1 | AZCM, AZTAP | Cin+ on its tap, the preamplifier's gates on VCM; S_oos open |
| 2 | AZTAP, AZOOS; AZCM for its first two gate delays | capture of D at the slot's start; Coos stores the output offset |
| 3 | AMP | VIN reaches the gates through Cin+ |

- Latency: DVALID rises at the CLK rising edge 4.5 CLK periods (11.25 ns at 100 MS/s)
  after CLK's falling edge in slot 0 of the conversion whose code it carries. DOUT holds
  its code for the whole conversion and DVALID is high for one CLK period. DOUT and DVALID
  change on the same CLK edge, so take DOUT on DVALID's falling edge (DOUT then holds for
  three more CLK periods).
- Reset: RST_N low parks every slice in auto-zero at once (no clock needed). DVALID stays
  low until the first conversion with a whole auto-zero after release. After VDDA, VDDD and
  IBIAS are up, hold RST_N low for at least 0.5 us; codes before then can be wrong even
  with DVALID high. The bias lines VBN and VBNC hold the gates of fifteen preamplifier
  tails and cascodes and are charged by adc_bias's 20 uA and 10 uA branches: after a
  supply step with IBIAS on, VBN, VBNC and VBL come within 1 % of their final values at
  most 279 ns after the step (VBNC at ss_105C_1v70; the bias bench's deck loaded as in the
  core, with its fifteen preamplifiers, fifteen latches and the core lines' 0.1 pF, VDDA
  and VCM stepped from 0 V in 2 ns, hand runs of 2026-12-25 at the four corners).
  After a reset with the supplies and bias settled, the first code after release is right
  (row reset_first_codes).
- VIN is compared at LAT's rise at the slices, which follows CLK's falling edge in slot 0
  by the delays of adc_ctrl and adc_phgen; VIN must be settled by then and held until AMP
  falls.

## 6. Electrical characteristics

<!-- characteristics: generated by scripts/ds_tables.py -->
Figures of the CI run of 2026-12-24 (`.ci/run` on a clean clone of commit ed21299, 45 minutes on 8 cores; the offset, decision, memory, pairgain and model rows on the drawn pair's extracted fourth cut). Typ is tt_27C_1v80; min and max are over the four corners (tt_27C_1v80, ss_0C_1v70, ss_105C_1v70, ff_105C_1v90), at the corner named.

| Parameter | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|
| Residual input offset after auto-zero, sigma over fixed-seed mismatch (extracted slice) (sigma of 40 samples) | 0.709 (ss_0C_1v70) | 0.839 | 1.22 (ff_105C_1v90) | mV | <= 2 mV | extracted pair |
| Residual input offset after auto-zero, sigma (stretch) (sigma of 40 samples) | 0.709 (ss_0C_1v70) | 0.839 | 1.22 (ff_105C_1v90) | mV | <= 1 mV | extracted pair |
| Valid decision after the compare edge at 1 mV overdrive (extracted slice) | 1.09 (ff_105C_1v90) | 1.28 | 1.73 (ss_105C_1v70) | ns | <= 2 ns | extracted pair |
| Wrong codes over the 16-step staircase, whole ADC on transistors | 0 (tt_27C_1v80) | 0 | 0 (tt_27C_1v80) | codes | <= 0 codes | schematic |
| Wrong codes over the 16-step staircase at typical alone, whole ADC on transistors | 0 (tt_27C_1v80) | 0 | 0 (tt_27C_1v80) | codes | <= 0 codes | schematic |
| Wrong codes over the staircase at 150 MS/s (stretch) (fs_mhz=150) | 0 (tt_27C_1v80) | 0 | 0 (tt_27C_1v80) | codes | <= 0 codes | schematic |
| Supply power (VDDA and VDDD) at 100 MS/s, whole ADC on transistors | 5.58 (tt_27C_1v80) | 5.58 | 5.58 (tt_27C_1v80) | mW | <= 7 mW | schematic |
| Max INL against ideal thresholds, 99th percentile of 1,000 model instances | 0.143 (ss_0C_1v70) | 0.154 | 0.219 (ff_105C_1v90) | LSB | <= 0.4 LSB | model |
| Max DNL against ideal thresholds, 99th percentile of 1,000 model instances | 0.179 (ss_0C_1v70) | 0.206 | 0.285 (ff_105C_1v90) | LSB | <= 0.5 LSB | model |
| SNDR of a 9.9 MHz sine at 100 MS/s, median of 1,000 model instances | 25.6 (ss_105C_1v70) | 25.8 | 25.8 (tt_27C_1v80) | dB | >= 23 dB | model |
| Model thresholds against transistor thresholds, no mismatch | 0.472 (ss_0C_1v70) | 0.806 | 1.02 (ff_105C_1v90) | mV | <= 3 mV | model |
| Failed checks of the control logic's self-checking bench around its model | 0 (tt_27C_1v80) | 0 | 0 (tt_27C_1v80) | checks | <= 0 checks | logic |
| Unknown or floating outputs after reset in the Icarus reset test | 0 (tt_27C_1v80) | 0 | 0 (tt_27C_1v80) | outputs | <= 0 outputs | logic |
| Worst setup slack of the routed control logic, slow and fast corners, 5% derate | 0.115 (tt_27C_1v80) | 0.115 | 0.115 (tt_27C_1v80) | ns | >= 0 ns | flow |
| Worst hold slack of the routed control logic, slow and fast corners, 5% derate | 0.0482 (tt_27C_1v80) | 0.0482 | 0.0482 (tt_27C_1v80) | ns | >= 0 ns | flow |
| Routing and design-rule violations of the routed control logic | 0 (tt_27C_1v80) | 0 | 0 (tt_27C_1v80) | violations | <= 0 violations | flow |
| Threshold shift after a full-scale sample on either side, at T1, T8 and T15, the pair's first slice (finding R1) | 0.391 (tt_27C_1v80) | 0.391 | 0.625 (ss_105C_1v70) | mV | <= 0.5 mV | extracted pair |
| Threshold shift after a full-scale sample on either side, at T1, T8 and T15, the pair's second slice (finding R1) | 0.391 (tt_27C_1v80) | 0.391 | 0.625 (ss_105C_1v70) | mV | <= 0.5 mV | extracted pair |
| Threshold shift after a full-scale sample cut by a one-period reset (at a CLK edge, mid-slot), the pair's first slice (findings R1, R4) | 0 (ss_105C_1v70) | 0.0391 | 0.0391 (tt_27C_1v80) | mV | <= 0.5 mV | extracted pair |
| Threshold shift after a full-scale sample cut by a one-period reset (at a CLK edge, mid-slot), the pair's second slice (findings R1, R4) | 0 (tt_27C_1v80) | 0 | 0.0391 (ss_0C_1v70) | mV | <= 0.5 mV | extracted pair |
| Wrong first decisions after a reset held five periods with the clock stopped, 2 mV either side of the threshold, both slices (finding R4) | 0 (tt_27C_1v80) | 0 | 0 (tt_27C_1v80) | decisions | <= 0 decisions | extracted pair |
| Codes after a reset asserted mid-conversion and released: every DVALID right, at least two (finding R4) | 0 (tt_27C_1v80) | 0 | 0 (tt_27C_1v80) | codes | <= 0 codes | schematic |
| Decisions of the decision bench that end on the wrong side (each would be a wrong code) | 0 (tt_27C_1v80) | 0 | 0 (tt_27C_1v80) | decisions | <= 0 decisions | extracted pair |
| Valid decision of the pair's second slice after the compare edge at 1 mV overdrive, both histories | 1.11 (ff_105C_1v90) | 1.28 | 1.73 (ss_105C_1v70) | ns | <= 2 ns | extracted pair |
| Decisions of the pair's second slice in the decision bench that end on the wrong side | 0 (tt_27C_1v80) | 0 | 0 (tt_27C_1v80) | decisions | <= 0 decisions | extracted pair |
| Preamplifier gain to the latch, A k k2, with the input and offset-storage dividers (finding R2) | 5.97 (ff_105C_1v90) | 8.05 | 9.41 (ss_0C_1v70) |  | >= 7 | schematic |
| Worst on-resistance of the analog switch over 0.7-1.1 V (finding R6) | 0.373 (ff_105C_1v90) | 0.722 | 1.28 (ss_0C_1v70) | kohm | <= 1.5 kohm | schematic |
| Least gap between one switch opening and the next closing or the next step (finding R8) | 118 (ff_105C_1v90) | 170 | 253 (ss_0C_1v70) | ps | >= 100 ps | schematic |
| Tap window (AZTAP's width: Cin+ on its tap), 100 MS/s (design description, section 4; finding R22) | 5.12 (ff_105C_1v90) | 5.12 | 5.17 (ss_105C_1v70) | ns | >= 4.5 ns | schematic |
| Offset-storage switch closed, 100 MS/s (design description, section 4) | 2.63 (ff_105C_1v90) | 2.66 | 2.7 (ss_105C_1v70) | ns | >= 2 ns | schematic |
| AMP rise to the compare edge, 100 MS/s (design description, section 4) | 2.89 (ss_105C_1v70) | 3.1 | 3.22 (ff_105C_1v90) | ns | >= 1.5 ns | schematic |
| D-to-capture slack with the LAT tree counted and the decision-time limit taken (finding R5) | 0.805 (ss_0C_1v70) | 0.978 | 1.06 (ff_105C_1v90) | ns | >= 0 ns | schematic |
| Largest tap error at the compare edge under the slices' switching load (design description, section 4) | 0.0451 (ff_105C_1v90) | 0.0962 | 0.258 (ss_105C_1v70) | mV | <= 0.1 mV | schematic |
| Latch alone, 8 mV at its input (1 mV at the slice input times the loop gain): decision (design description, section 4) | 0.408 (ff_105C_1v90) | 0.465 | 0.6 (ss_105C_1v70) | ns | <= 1.2 ns | schematic |
| Control logic at transistor level: wrong phase levels and overlaps | 0 (tt_27C_1v80) | 0 | 0 (tt_27C_1v80) |  | <= 0 | schematic |
| Control logic at transistor level: wrong codes at DVALID | 0 (tt_27C_1v80) | 0 | 0 (tt_27C_1v80) |  | <= 0 | schematic |
| Least Vds - Vdsat of the preamp's tail and cascode at its own operating point (design description, section 8) | 73.6 (ss_105C_1v70) | 77.3 | 81.4 (ff_105C_1v90) | mV | >= 50 mV | schematic |
| Largest nominal threshold error of the whole core at T1, T8 and T15, no mismatch (finding R14) | 0.191 (tt_27C_1v80) | 0.191 | 0.7 (ss_0C_1v70) | mV | <= 2 mV | schematic |
| VIN's error at the compare edge in the whole core (design description, section 4) | 0.0771 (ff_105C_1v90) | 0.132 | 0.236 (ss_105C_1v70) | mV | <= 0.5 mV | schematic |
| Gate loop of auto-zero: (Ron of S_cm at 1.1 V + worst Ron of S_tap + ladder) x Cin (finding R22) | 0.179 (ff_105C_1v90) | 0.258 | 0.389 (ss_0C_1v70) | ns | <= 0.4 ns | schematic |
| Park: PARK rising to AZOOS closing, longer than one slot of recovery (finding R21) | 4.31 (ff_105C_1v90) | 5.48 | 6.67 (ss_105C_1v70) | ns | >= 2.5 ns | schematic |
| Park: AZCM, AZTAP, AZOOS on and AMP, LAT off in a held reset (finding R21) | 0 (tt_27C_1v80) | 0 | 0 (tt_27C_1v80) |  | <= 0 | schematic |
| AZCM falling to AZOOS falling: Coos follows S_cm's injection step (finding R15) | 2.05 (ss_0C_1v70) | 2.17 | 2.23 (ff_105C_1v90) | ns | >= 1.5 ns | schematic |
| A k k2 of the pair's first slice in place, extracted once drawn (findings R16, R23) | 5.48 (ff_105C_1v90) | 7.21 | 8.19 (ss_0C_1v70) |  | >= 7 | extracted pair |
| A k k2 of the pair's second slice in place, extracted once drawn (findings R16, R23) | 5.48 (ff_105C_1v90) | 7.21 | 8.19 (ss_0C_1v70) |  | >= 7 | extracted pair |
| Residual input offset after auto-zero of the pair's second slice, sigma over fixed-seed mismatch (sigma of 40 samples) | 0.76 (ss_0C_1v70) | 0.944 | 1.35 (ff_105C_1v90) | mV | <= 2 mV | extracted pair |
| Max DNL against ideal thresholds at typical, 99th percentile of 1,000 model instances: the locked dnl_p99 row at one corner, which the model's planted ladder slip is aimed at, so its fault rerun simulates the model bench at one corner and not four | 0.206 (tt_27C_1v80) | 0.206 | 0.206 (tt_27C_1v80) | LSB | <= 0.5 LSB | model |
| Supply power, VDDA and VDDD, 100 MS/s | 4.93 (ss_0C_1v70) | 5.58 | 6.53 (ff_105C_1v90) | mW | | schematic |
| Reference power, VREFH, VREFL and VCM, 100 MS/s | 0.336 (ss_105C_1v70) | 0.398 | 0.445 (ff_105C_1v90) | mW | | schematic |
| IBIAS power, 100 MS/s | 0.0169 (ff_105C_1v90) | 0.0174 | 0.0179 (ss_0C_1v70) | mW | | schematic |

Each power figure of this table (the supply power row above and the last three) is on the schematic with the floor-plan wire estimates and the kit cells' netlists without layout parasitics; the drawn layout's parasitics raise it and are not counted.
<!-- end of characteristics -->

Offset with auto-zero held off and on (the same comparator; auto-zero off means the
preamplifier and latch DC-coupled with inputs at VCM; benches offset_noaz and offset, 40
fixed-seed samples, extracted pair):

| Corner | Auto-zero off: mean / sigma, slice A (mV) | slice B (mV) |
|---|---|---|
| tt_27C_1v80 | 1.48 / 4.58 | 0.02 / 3.69 |
| ss_0C_1v70 | 1.47 / 4.59 | 0.02 / 3.68 |
| ss_105C_1v70 | 1.51 / 4.60 | 0.03 / 3.69 |
| ff_105C_1v90 | 1.50 / 4.60 | 0.04 / 3.70 |

With auto-zero on, at tt_27C_1v80 and the same 40 seeds: slice A mean 0.32 mV, sigma
0.84 mV; slice B mean -0.18 mV, sigma 0.95 mV. Auto-zero takes the sigma down about five
times; what is left is the latch's offset divided by the loop gain, S_cm's injection
mismatch and the residual of the stored offset (design description, section 1). Without
mismatch the offset with auto-zero off is 0.13-0.14 mV, so slice A's 1.5 mV mean is the
40 draws' sampling (about two standard errors), not a layout asymmetry. Runs: `make
datasheet-runs` on the fourth layout cut, 2026-12-24 (benches offset_noaz and offset, 40
samples, extracted pair); the sign-off run's residual sigmas at every corner are in
section 6's table and in doc/ds_offset.png.

<!-- pin currents: generated by scripts/ds_tables.py -->
Currents of the adc bench's staircase in the CI run of 2026-12-24 (`.ci/run` on a clean clone of commit ed21299, 45 minutes on 8 cores; the offset, decision, memory, pairgain and model rows on the drawn pair's extracted fourth cut) (scripts/ds_pins.py): the mean over the conversions and the extremes, sign as the source sees it (negative: the source delivers current into the pin).

| Corner | Pin | Mean (mA) | Least (mA) | Most (mA) |
|---|---|---|---|---|
| tt_27C_1v80 | VDDA | -2.474 | -13.92 | 0.57 |
| tt_27C_1v80 | VDDD | -0.633 | -4.28 | 0.97 |
| tt_27C_1v80 | VREFH | -1.002 | -1.57 | -0.17 |
| tt_27C_1v80 | VREFL | 1.004 | 0.33 | 1.99 |
| tt_27C_1v80 | VCM | 0.001 | -2.84 | 3.17 |
| ss_0C_1v70 | VDDA | -2.337 | -10.47 | 1.78 |
| ss_0C_1v70 | VDDD | -0.569 | -2.99 | 0.63 |
| ss_0C_1v70 | VREFH | -0.894 | -1.24 | -0.45 |
| ss_0C_1v70 | VREFL | 0.895 | 0.51 | 1.44 |
| ss_0C_1v70 | VCM | 0.001 | -2.38 | 2.03 |
| ss_105C_1v70 | VDDA | -2.427 | -11.66 | 0.94 |
| ss_105C_1v70 | VDDD | -0.591 | -3.26 | 0.33 |
| ss_105C_1v70 | VREFH | -0.849 | -1.29 | -0.21 |
| ss_105C_1v70 | VREFL | 0.852 | 0.35 | 1.54 |
| ss_105C_1v70 | VCM | 0.001 | -2.79 | 2.69 |
| ff_105C_1v90 | VDDA | -2.692 | -16.66 | 1.35 |
| ff_105C_1v90 | VDDD | -0.750 | -4.48 | 1.31 |
| ff_105C_1v90 | VREFH | -1.123 | -2.23 | 0.34 |
| ff_105C_1v90 | VREFL | 1.125 | 0.09 | 2.68 |
| ff_105C_1v90 | VCM | 0.002 | -3.75 | 3.53 |
<!-- end of pin currents -->

Decision time against overdrive (bench decision_od, slice A of the extracted pair, worst
of both polarities and both histories; `make datasheet-runs`, fourth cut, 2026-12-24):

| Overdrive (mV) | 0.25 | 0.5 | 1 | 2 | 5 | 10 | 25 |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 (ns) | wrong | 1.59 | 1.28 | 1.16 | 1.07 | 1.01 | 0.98 |
| ss_0C_1v70 (ns) | wrong | 2.33 | 1.60 | 1.46 | 1.35 | 1.30 | 1.26 |

At 0.25 mV the case below the threshold after a full-scale sample below it decides wrong
at both corners: the memory of the last sample (up to 0.6 mV, section 6's memory rows) is
larger than the overdrive. The 2 ns decision holds from 1 mV of overdrive, as the
specification asks; inputs closer to a threshold than the memory term may decide either
way, which the bubble-tolerant encoder absorbs as at most one LSB.

## 7. Curves

Written by scripts/datasheet_plots.py from the run's figures; each plot names its run.

| Curve | File |
|---|---|
| Transfer curve (staircase, tt) | doc/ds_transfer.png |
| INL and DNL over the 1,000 model instances | doc/ds_inl_dnl.png |
| SNDR spread over the 1,000 model instances | doc/ds_sndr.png |
| Decision time against overdrive | doc/ds_tdec_od.png |
| Offset with auto-zero off and on | doc/ds_offset.png |
| Layout of the slice pair | doc/adc_pair.png |

## 8. Layout

The drawn block is the slice pair (two mirrored slices with their two ladder units):
104.7 x 137.5 um, 14,399 um2, fourth cut (layout/adc_pair.tcl, Magic with the kit's device generators;
DRC, LVS and extraction pass in `signoff run signoff/adc_pair.toml`). The macro's other
blocks (ladder ends, bias, phase generator, logic) are not drawn yet; the logic's routed
area is the flow bench's figure.

## 9. Using adc_top

Transistor level (cells/adc_top.spice with its levels and leaf cells):

```
.include cells/adc_top.spice
.include cells/adc_core.spice
.include cells/adc_slice.spice
.include cells/adc_ctrl.spice
* and the leaf cells: adc_ladder, adc_ladder_unit, adc_bias, adc_tgate, adc_pswitch,
* adc_phgen, adc_preamp, adc_latch (cells/NAME.spice)
XADC vdda vddd vss vin vrefh vrefl vcm ibias clk rst_n dout0 dout1 dout2 dout3 dvalid adc_top
```

For the host chip's logic simulation a behavioural Verilog view with the same pins and
power pins is in rtl/ (section 10).

## 10. Behavioural view

rtl/adc_top_beh.sv (module adc_top_beh, not synthesisable) has adc_top's pins in the same
order: VDDA, VDDD and VSS as supply nets (on: VDDA and VDDD at 1, VSS at 0), VIN, VREFH,
VREFL and VCM as real voltages, IBIAS as a real current. It converts VIN against the ideal
ladder's thresholds at CLK's fall in slot 0 (the macro compares later, at LAT's rise:
section 5), reproduces the logic's slots, park, release (two-flop synchroniser, slot 1 at
the third rising edge with RST_N high) and the 4.5-period latency, with DOUT and DVALID
T_CO (1.1 ns by default) after their edge. DOUT and DVALID change together, as they do on
the macro, so take DOUT on DVALID's falling edge there too. A supply off makes the
outputs X until the next reset; references, common mode or bias missing make the code X.
It models no offset, noise, kick or settling, nor the bias's settling after power-up: for
those use sections 5 and 6. tests/test_adc_top_beh.py runs its own test in Icarus.
