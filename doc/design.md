# delta-tare: design description

The design of the 4-bit, 100 MS/s auto-zeroed flash ADC: its signal path, slots and phase
order, blocks, budgets and benches. The specification's limits are the project's; the
budgets below are the design's own targets, which tighten a limit and never ease one.
Each figure names the run that made it: "(BENCH, CORNERS)" is
`signoff sim signoff/adc.toml BENCH` on 2026-12-24 on the schematic with the floor-plan
wire estimates, "(BENCH, extracted)" the same run on the drawn pair's extracted netlist,
and "(CI)" the sign-off run that `.ci/run` makes (README, Results).

## 1. Signal path

```
 VREFH ─ R ─ T15 ─ R ─ … ─ T1 ─ R ─ VREFL        adc_ladder: 16 units of 25 ohm
 VIN (100 ohm source) ──────────────┐
   slice k (x15)                    │
   TAP_k ─ S_tap ─┬─ bp ─ Cin+ ─ gp ─┬─ preamp ─ outp ─ Coos+ ─ lp ─┬─ latch ─ SR ─ D_k
   VIN ── S_amp ──┘                  S_cm ─ VCM                  S_oos ─ VCM
   TAP_k ─ S_tapn (always on) ─ bn ─ Cin- ─ gn ─┬─ preamp ─ outn ─ Coos- ─ ln ─┘
                                                S_cm ─ VCM                 S_oos ─ VCM
 IBIAS ─ adc_bias ─ VBN, VBNC (preamp tails), VBL (latch tails)
 CLK, RST_N ─ adc_ctrl ─ AZR OOSR AMPR LATR PARK ─ adc_phgen ─ AZCM AZOOS AZTAP AMP LAT
```

Each slice samples its tap on Cin+ while both preamplifier gates are held at VCM = 1.1 V,
then switches Cin+'s bottom plate to VIN, so the gates move by k (VIN - TAP) around 1.1 V:
the NMOS pair never sees the 0.7-1.1 V input range, which is too low for it at ss_0C_1v70.
Cin- carries the tap to the other gate, so the threshold is the tap's value at the compare
edge and the two S_cm injections are common mode. Its bottom plate bn is fed through
S_tapn, an always-on replica of S_tap, so that both gates see the same network when S_cm
opens: without it S_cm's charge split unequally between gp (behind S_tap) and gn (on the
tap) and left +0.8 to +1.7 mV of offset on every slice (section 9). The preamplifier's
output offset is stored on Coos with the latch-side plates held at VCM (output offset
storage); the latch then sees A k k2 (VIN - TAP), with k = Cin/(Cin + Cgate + Cpar) and
k2 = Coos/(Coos + Clatch + Cpar).

## 2. Blocks (one block a file, hand-written SPICE in cells/)

| Block | Ports | Content |
|---|---|---|
| adc_ladder, adc_ladder_unit | VREFL T1..T15 VREFH VSS | 16 units of 16 parallel res_high_po strips (5.73 x 5.77 um): 25 ohm a unit, 1 mA from the references |
| adc_bias | VDDA VSS IBIAS VBN VBNC VBL | 20 uA diode, PMOS mirror, wide-swing cascode replica of one tail, VBL diode with a kick filter |
| adc_tgate | A B EN VDDA VSS | lvt NMOS 7/0.15 + PMOS 10/0.35 switch with its inverter: S_tap, S_amp, S_tapn |
| adc_pswitch | A B EN VDDA VSS | lvt PMOS 10/0.35 alone with its inverter: S_oos, which passes only VCM |
| adc_cmswitch | A B EN VDDA VSS | lvt PMOS 20/0.35 alone with its inverter: S_cm at the gates (the gate loop's settling) |
| adc_preamp | VDDA VSS INP INN OUTP OUTN VBN VBNC | lvt pair 12/0.25, 17.5 kohm poly loads, cascoded 100 uA tail, Miller neutralisation caps |
| adc_latch | VDDA VSS INP INN LAT VBL D | Yin two-latch comparator (NMOS inputs, PMOS W1, lvt PMOS isolating W3, footed NMOS W2), output inverters strong enough for the drawn wire, NAND SR latch |
| adc_phgen | VDDD VSS AZR OOSR AMPR LATR PARK -> AZCM AZOOS AZTAP AMP LAT | transistor delay chains (unit delay D, 150-300 ps), the park's RC delay, five line buffers |
| adc_slice (level) | VDDA VSS VIN TAP VCM VBN VBNC VBL AZCM AZOOS AZTAP AMP LAT D | Cin+ Cin- (10 x 10 um MIM), Coos+ Coos- (8 x 8 um), seven switches, preamp, latch |
| adc_pair (level, drawn) | two slices, taps TL TA TB, decisions DA DB | two mirrored slices and the two ladder units below their taps |
| adc_core, adc_top (levels) | core: ladder, bias, phgen, 15 slices; top: core and adc_ctrl | the macro |
| adc_ctrl (rtl/, generated netlist) | clk rst_n d[15:1] -> azr oosr ampr latr park dout[3:0] dvalid | slot counter, registered phases, reset synchroniser, park, capture, popcount encoder |
| wire estimates (cells/adc_wires.spice) | the slices' inner nets | schematic only: 11 fF a gate plus 2 fF gp-gn, 6 fF a latch input plus 1 fF lp-ln, 5 fF a preamp output and a bottom plate, 0.1 pF a core line |

## 3. Slots and phase order

CLK runs at 4 fs; a slot is one CLK period (2.5 ns at 100 MS/s).

| Slot | Phases | What happens |
|---|---|---|
| 0 | AMP; LAT from its middle | the compare edge is LAT's rise at the slices, which follows CLK's falling edge in mid-slot 0 by the delays of adc_ctrl's LATR flop and adc_phgen's line buffers; VIN must be settled by then and held until AMP falls; the latch regenerates and the SR latch holds D until the next compare edge |
| 1 | AZCM, AZTAP (LAT until mid-slot) | Cin+ on its tap, gates on VCM; S_oos open, so the preamplifier recovers from the last sample into its light load |
| 2 | AZTAP, AZOOS; AZCM for its first 2D | capture flops take D at the slot's start; S_oos closes on a recovered output; AZCM falls 2D after AZOOS rises, so Coos stores S_cm's injection step for about 2 ns |
| 3 | AMP | auto-zero ends in the order AZOOS, AZTAP falling, AMP rising, one D apart; VIN reaches the gates through Cin+ |

AMP lasts 2.89 ns at ss (phgen, four corners: 2.89-3.22 ns), so the preamplifier settles
from the kick that the other slices' bottom plates give VIN. Every switch opens before the
next closes: the least gap is 118 ps (phgen, ff_105C_1v90). DVALID rises 4.5 CLK periods
(11.25 ns at 100 MS/s) after CLK's falling edge in slot 0, at the start of the next conversion's
slot 1 (the popcount encoder in three registered stages, one a period, so that the logic
closes timing at the flow's slow corner); D-to-capture
slack, with the 2 ns decision limit and 0.3 ns of setup taken, is 0.80 ns (phgen,
ss_0C_1v70).

**Park.** While RST_N is low the logic holds PARK high (asynchronously, without a clock),
AZR high and the other phases low. adc_phgen turns AZCM and AZTAP on at once (a DC path on
every gate and bottom plate), AMP and LAT off, and AZOOS on only after an RC delay of
res_high_po and MIM (4.3-6.7 ns, phgen, four corners), longer than one slot of recovery,
so a reset never stores a saturated output. The park vector differs from every slot's in
PARK. Release enters slot 1 at the third CLK edge after RST_N rises; PARK falls at that
edge and AZOOS opens at once. A primed flag holds DVALID low until the first conversion
with a whole auto-zero, AMP and LAT after release. The flag knows nothing of the bias: after
power-up VBN and VBNC charge the gates of fifteen tails and cascodes from adc_bias's 20 uA
and 10 uA branches, and codes taken before they settle can be wrong with DVALID high, so
the datasheet (section 5) asks for RST_N held low for a time after the supplies and IBIAS.

## 4. Budgets

| Quantity | Budget | Figure (run) |
|---|---|---|
| Supply power, tt, 100 MS/s | <= 6 mW (limit 7) | 5.58 mW (CI), on the schematic with the floor-plan wire estimates and the kit cells' netlists without layout parasitics (the drawn layout's parasitics raise it and are not counted); reference 0.40 mW and IBIAS 0.017 mW apart |
| Whole-core threshold error at T1, T8, T15, no mismatch | <= 2 mV | 0.78 mV (core, ss_0C_1v70); 0.25-0.78 mV over the four corners |
| VIN at the compare edge, whole core | within 0.5 mV | 0.24 mV (core, ss_105C_1v70) |
| Loop gain A k k2 | >= 7 at every corner | 5.97 (preamp, ff_105C_1v90); in place 5.48 (pairgain, ff, extracted fourth cut): open |
| Residual offset sigma, 40 samples | <= 1.5 mV (limit 2, stretch 1) | see README, Results (CI, extracted) |
| Memory after a full-scale sample, and after a reset | <= 0.5 mV | memory and memory_reset benches (CI) |
| Ladder tap at the compare edge | within 0.1 mV | 0.06-0.24 mV (ladder, four corners): open |
| Gate loop (S_cm + S_tap + ladder) x Cin | <= 0.4 ns | 0.389 ns (tgate, ss_0C_1v70) with the 20 um S_cm |
| Switch on-resistance over 0.7-1.1 V | <= 1.5 kohm at ss_0C | 1.28 kohm (tgate, ss_0C_1v70) |
| Tap window (AZTAP) | >= 4.5 ns | 5.12 ns (phgen, ff_105C_1v90) |
| S_oos closed / after AZCM falls | >= 2.0 ns / >= 1.5 ns | 2.63 / 2.08 ns (phgen, least of four corners) |
| Latch decision at 8 mV latch input | <= 1.2 ns | latch bench (CI) |
| Tail headroom (Vds - Vdsat) | >= 50 mV | 73.6 mV (bias, ss_105C_1v70) |
| CI | <= 30 min on 8 cores, 200 CPU-minutes | README, Results |

INL budget: 3.4 x 1.22 x sigma + systematic + ladder <= 10 mV (99th percentile of the
largest of 15 thresholds; 1.22 is the 95% confidence factor of a 60-seed sigma). It is
judged by the model's rows inl_p99 and dnl_p99 (section 8; README, Results).

## 5. Benches (plain ngspice decks in benches/; figures printed as name = value)

| Bench | Holds | Figures |
|---|---|---|
| adc | adc_top, staircase at 100 and 150 MS/s, reset with VIN moved across it | code_errors, reset_errors, p_supply_mw, p_ref_mw, p_bias_mw |
| core | adc_core, the ideal logic | th_t1_mv, th_t8_mv, th_t15_mv, threshold_error_mv, vin_error_mv |
| offset, decision, memory, memory_reset, pairgain | adc_pair (extracted once drawn), through benches/pair_run.py | vos_mv and vos_b_mv; tdec_ns and tdec_b_ns; shift_mv; reset_shift_mv; akk2 |
| ladder | adc_core, VIN toggling | tap_err_mv, tap_dc_err_mv |
| preamp, latch, bias, tgate, phgen, ctrl | one block each | the block's budget figures |

The core bench finds T1, T8 and T15 from slice k's latch input difference at the compare
edge with VIN 3 mV below and 3 mV above the ideal threshold, two conversions each, every
slice clocked: the zero of that difference by linear interpolation (a latch with no
mismatch flips where its input difference does).

The pair benches run adc_phgen once at their own corner and sample, copy each line's edge
times and transition times into ideal pulses, and then run the bisection on the pair
alone (benches/pair_run.py): the pair sees adc_phgen's timing at its corner without
simulating adc_phgen's 150 transistors in every trial. At tt the copy gave the same
offsets as adc_phgen in every trial, to the bisection's resolution (0.98 and 0.72 mV in
both, first schematic). memory_reset needs every edge of a mid-run park, so it runs
adc_phgen itself.

## 6. Pins and their sources

The benches feed VREFH and VREFL through 0.25 ohm and VCM through 50 ohm from ideal
sources, VIN through 100 ohm, IBIAS 20 uA. With 25 ohm ladder units a reference source
impedance of 0.25 ohm already moves the end taps by 0.2 mV (ladder, tap_dc_err_mv), so the
references need a stiff, sensed source. The datasheet (not written yet) turns each pin's
load into a requirement.

## 7. Layout

layout/adc_pair.tcl draws two mirrored slices and their two ladder units with Magic's
sky130 device generators: each preamplifier pair in one row (dummy, four fingers of one
side, dummy, four of the other, dummy), latch pairs interdigitated, Cin and Coos as matched
MIM units in one orientation, guard rings, each slice drawn as mirror images about its
centre line so that the gate nets gp/gn, the latch-side nets lp/ln and the outputs see
every phase line alike, and every port labelled on metal. `make layout` writes
build/layout/adc_pair.gds; signoff/adc_pair.toml holds drc, lvs, pex and the pair's own row
(the worse nominal |vos| of its two slices <= 1 mV at the four corners). The offset,
decision, memory and pairgain benches then simulate the extracted netlist.

## 8. Model (model/, the model bench)

T_k = V_tap,k + V_sys,k + e_k. V_tap from the ladder's DC solution at the corner (with the
units' mismatch from the kit's mismatch models); V_sys from the extracted pair at nominal,
for each of its two slices: the zero of the latch input difference, the threshold at three
tap levels alone and with the whole core's VIN waveform (the kick of the 15 input
capacitors) replayed on the pair's input, and the shift after a full-scale sample; e_k
drawn from a 60-seed mismatch run of the extracted pair with the sigma's 95% upper
confidence factor (1.22). Noise: kT/C and the preamplifier's and latch's noise from .noise,
labelled as estimated wherever printed (0.42 mV rms at tt, 0.84 mV at ss_0C_1v70: above
section 4's 0.4 mV budget, a conservative estimate; its effect on SNDR is small). The whole
core with every slice clocked gives the transistor thresholds at all 15 taps (VIN at the
16 code centres, each slice read 12.5 mV either side), which the model is judged against and
never fitted to. The model bench (benches/model_run.py) prints inl_p99_lsb, dnl_p99_lsb
(1,000 instances), sndr_median_db (the specification's 9.9 MHz sine) and
threshold_error_mv. Hand runs of 2026-12-24 on the fourth cut (`signoff sim ... model`,
each corner): INL p99 0.14-0.22 LSB, DNL p99 0.18-0.29 LSB, SNDR median 25.6-25.8 dB,
threshold error 0.47-1.02 mV; the sign-off run's figures are in the README. The
mismatch run's short search agrees with the offset bench in sigma within 0.02 mV at tt but
differs sample by sample by 0.12 mV rms (benches/model_run.py's header gives the
comparison); the model uses only the sigma. The bench costs 7.4-8.6 CPU-minutes a corner.
The extracted pair reacts to VIN's kick about ten times as strongly as the schematic slice
(a tilt of about 2 mV from T1 to T15 at tt), which the model carries and the layout has
not yet been examined for.

## 9. What changed from the first cut, and why

Fourth cut (2026-12-24, doc/failures.md has the runs):
- The latch's first output inverter has a strong PMOS (1.5/0.15, NMOS 1.9/0.15), its delay
  inverter a 0.84/0.15 PMOS and its SR latch doubled decision devices: on the extracted pair
  the decision took 3.00 ns at ss_0C_1v70 because these weak drivers pulled 13 fF of wire;
  now 1.60 ns there and 1.73 ns at ss_105C_1v70 (decision bench).
- S_cm is its own cell, adc_cmswitch, 20 um: the gate loop is 0.389 ns at ss_0C_1v70 and the
  memory shift at ss_105C_1v70 fell from 0.94 to 0.625 mV; it costs about 2% of loop gain.

Second and third cuts:

- The compare edge moved to mid-slot 0, LAT following CLK's falling edge (AMP 1.6 to 2.9 ns at ss), and
  AZCM now falls early in slot 2 with S_oos closed (S_cm's step stored on Coos): the
  whole core's T15 error at ss_105C_1v70 went from +7.4 mV (first cut) to +3.35 mV.
- S_cm and S_oos are PMOS alone (no NMOS junctions on the held nodes, no dummy).
- S_tapn, the replica of S_tap on Cin-'s bottom plate: with ideal S_cm switches the pair's
  offset was 0.10 mV against +1.0 mV with the real ones (a hand run of the offset deck at
  tt); S_tapn took the whole core's worst threshold error from 3.35 to 0.78 mV (core, four
  corners).
- The reset has its own park vector (PARK) instead of slot 2's.
- The estimated wire loads left the drawn cells for a schematic-only file.
