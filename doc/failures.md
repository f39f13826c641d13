# Design failures

Each failure met while building, with its cause and fix. Figures name the bench and corner
that showed them (`signoff sim signoff/adc.toml BENCH --corner CORNER`).

## Preamplifier (adc_preamp, adc_bias)
- **Gain far below the estimate.** A plain nfet_01v8_lvt 4/0.15 pair gave A = 6.5, not about
  11. Cause: the pair's output resistance at L = 0.15 um (about 19 kohm) in parallel with the
  16 kohm load. Fix: L = 0.25 um (about 55 kohm).
- **Miller capacitance cut k.** Widening the pair for gm/I took k from 0.93 (W = 4) to 0.59
  (W = 24), and A k k2 topped out near 6.5 at ff_105C_1v90. Cause: Cgd of about 0.5 fF/um
  times (1 + A). Fix: a small MIM capacitor from each gate to the output of its own side
  cancels most of it, sized to stay under full cancellation (k 0.87-0.99 over the corners).
- **Cascode and tail in triode.** The first bias (tail 10/1, VBNC diode 0.5/2) put VBNC at
  1.19 V. Cause: devices too small for 100 uA, VBNC diode too weak. Fix: tail 60/1, cascode
  60/0.5, VBNC diode 1.45/2: 74-81 mV of Vds - Vdsat at every corner (bias bench).
- **Tail current moved the wrong way** when the replica was trimmed. Cause: the mirror ratio's
  direction taken backwards. Fix: replica width 11.4 um, 100.4 uA at tt.
- **Tuning decks disagreed with signoff** by about 4% in gain at 0 C and 105 C. Cause: signoff
  runs ngspice with `ngbehavior=hsa`; the tuning decks did not. Fix: the same `.spiceinit`
  settings in any deck run by hand.
- **.noise gave no data** after a `save` of a few vectors. Fix: `save all` before .noise.
- **A k k2 = 6.78 at ff_105C_1v90** against the plan's 7 (preamp bench). Cause: the poly
  load's spread over corners; RL's ceiling at ss_105C_1v70 already puts the output common
  mode at 0.68 V. Attempts: RL to l = 38 um gave 6.99 with the output CM at 0.63 V at
  ss_105C_1v70; a wider pair with more neutralisation gave 6.88 with k above 1 at ss_0C.
  Fix: Coos from 7 x 7 um to 8 x 8 um (132 fF), k2 from 0.855 to 0.885: 7.07 at
  ff_105C_1v90; RL Coos grows to 2.4 ns at ss_0C_1v70, and the memory bench still gives at
  most 0.21 mV of threshold shift (against 0.5 mV).

## Latch (adc_latch)
- **Upper latch stuck in reset.** With a regular-Vt PMOS cross pair as the only load and a
  regular-Vt equaliser, the pair's drains sat at 0.43 V at tt; the pair went into triode and
  the latch repeated its last state. Cause: the kit's pfet_01v8 has |Vt| near 1 V. Fix:
  res_high_po loads set the drains near VDDA - 0.3 V, and the upper latch became low-Vt.
- **The pair conducted backwards** (about 150 uA while LAT was high) with a transmission-gate
  W3 and the lower nodes reset to VSS. Fix: W3 is a low-Vt PMOS and the lower nodes are
  precharged high.
- **The lower latch fought its precharge** (160 uA in reset). Fix: a foot switch.
- **Regular-Vt W3 did not conduct at the compare edge.** Fix: low-Vt W3 with the drains raised
  by the resistor loads. pfet_01v8_lvt at L = 0.15 has no model ('could not find a valid
  modelname'): its shortest length is 0.35 um.
- **The lower latch dominated the offset** (a 10 mV shift of one of its devices moved the
  offset 14 mV). Cause: its foot closed on LAT itself, so it regenerated before the pair's
  imbalance arrived. Fix: the foot closes one slow inverter after LAT (shift 3.4-4.1 mV), and
  the lower pair is 2/0.3.
- **Open: 66.6 uA at tt** against the plan's 60 uA (latch bench): the 30 uA tail plus the
  loser's load current while LAT is high. The whole ADC stays at 5.06 mW at tt against the
  7 mW limit (adc bench), so this is left for now.

## Phase generator (adc_phgen)
- **Unit delay four times too long.** The first delay unit, four inverters at L = 0.5 um, gave
  600-750 ps steps at tt: AZ 4.17 ns and AMP 0.6 ns (phgen bench) against 4.5 ns and 1.5 ns.
  Fix: L = 0.25 um: 190-270 ps steps at tt, AZ 4.56 ns and AMP 1.66 ns at ss_105C_1v70.
- **Auto-zero 7 ps short at ss_0C_1v70** (4.49 ns against 4.5 ns): AZCM waited one unit delay
  at its rise. Cause: the first cut made every switch wait for AMP to open, though only
  S_tap shares a node with S_amp. Fix: AZCM rises with AZR (4.84 ns at ss_0C_1v70).

## Ladder (adc_ladder)
- **Tap error at the compare edge 0.72 mV** with 50 ohm units against the plan's 0.1 mV
  (ladder bench, tt). Cause, read from the tap waveform: the taps are kicked by 29 mV when
  AZCM falls (the S_cm switches' gate feedthrough reaches the taps through Cin-) and again
  when AMP rises, and the ladder's slowest mode is about 0.87 ns, not the 0.5 ns estimated.
  Attempt 1: 25 ohm units (16 strips a unit, 0.4 mW of reference power, which the supply
  limit does not count): 0.35 mV at tt, kept. Attempt 2: 12.5 ohm units: 0.17 mV at tt and
  0.24 mV at ss_105C_1v70, at twice the area and power, not kept. Still open, listed in
  signoff/pending: the kick must shrink at its source.

## Whole core and slice, second cut (2026-12-24)
- **Whole-core thresholds off by up to +3.35 mV** (core bench, ss_105C_1v70, T15) and every
  slice +0.8 to +1.7 mV (T8), after the compare edge moved to mid-slot 0 (first cut: T15
  +7.4 mV). Cause, found by hand runs of the offset deck at tt with ideal switches: S_cm's
  charge split unequally between gp (Cin+ behind S_tap's Ron and bp's junctions) and gn
  (Cin- straight on the tap); ideal S_cm gave 0.10 mV against +1.0 mV. Fix: S_tapn, an
  always-on replica of S_tap between the tap and Cin-'s bottom plate: the pair's offset
  -0.06 mV at tt, the core's worst threshold error 0.78 mV (core bench, four corners).
- **A slower S_cm turn-off made it worse**, not better: the S_cm inverter's pull-up at
  l = 1, 2, 4 um gave +0.49, +3.4 and +5.6 mV (hand runs at tt). Not kept.
- **Gate loop 0.49 ns at ss_0C_1v70** against 0.4 ns (tgate bench): PMOS-only S_cm at
  1.1 V is 1.01 kohm there, S_tap 1.28 kohm. Open (signoff/pending).
- **Loop gain 6.08 at ff_105C_1v90** on the floor-plan wire estimates with the real
  switches and latch (preamp bench), against 7. It follows the resistor and capacitor
  corner (low RL and low Cin, Coos), not the transistors (the crossings). Open.
- **Extracted pair, first layout cut: +12.8 mV of nominal offset** on both slices (offset
  bench, tt). Cause: phase lines coupled to one side of the held nets (AMP to gn 1.16 fF
  against 0.11 to gp; AZOOS to lp 1.49 against 0.36; LAT to lp 0.68 against 0.08). Fix:
  the second cut draws each slice as mirror images about its centre line, twin nets on
  one track level, S_amp shielded: those couplings alike within 0.05 fF, offset -2.2 and
  -2.4 mV, the rest traced to the latch's inner nodes la/lb (latb to la 2.87 fF against
  1.22 to lb).

- **Extracted pair, decision time 2.99 ns at tt** (decision bench; 0.80 ns on the
  schematic). Cause: the latch's inner nets (la, lb, xa, xb, lan, lbn, sn, rn) carry
  13-23 fF of wiring against a few fF of gate load in the schematic, and the first output
  inverter (0.42 um) drove lan's 13 fF slowly. Fixes tried: that inverter 0.84 um on both
  devices (2.59 ns at tt, second cut); third cut with the latch crossover and the strobe,
  foot and SR latch moved out of the latch channel (2.25 ns at tt, 3.00 ns at ss_0C_1v70,
  sign-off run 2026-12-24). Fixed in the fourth cut, below.
- **Extracted pair, memory shift 0.90 mV at ss_105C_1v70** (sign-off run 2026-12-24; 0.04
  mV at tt on the schematic). The cause first named here, the slow latch, was wrong: with
  the latch made fast (fourth cut, below) the shift was 0.94 mV. See the fourth cut.

## Fourth cut of the pair (2026-12-24, second session of the day)
- **Decision time 3.00 ns at ss_0C_1v70 on the extracted pair, cause found.** Node times
  on the extracted netlist (one 1 mV trial at ss_0C_1v70, from LAT's 50% point): the foot
  closed at 0.83 ns (the delay inverter's 0.42/0.3 PMOS into 7 fF of wire), la crossed
  half supply at 1.09 ns and was at 0.06 V by 1.4 ns, but lan, the first output inverter's
  output, crossed half supply only at 2.00 ns: its PMOS (0.84/0.5, long to skew the
  threshold low) pulled about 30 uA into 13 fF of wire plus 3.6 fF of coupling to la. The
  SR latch took another 0.45 ns. So the wire costs time through weak drivers, not through
  the regeneration. Fix (cells/adc_latch.spice): that inverter's PMOS 1.5/0.15 with an
  NMOS of 1.9/0.15 (switching at 0.76-0.85 V over the corners, under the loser's dip to
  1.03 V at ff_105C_1v90; an NMOS of 0.84 switched at 0.95 V there and the loser's lbn rose
  to 0.22 V), the delay inverter's PMOS 0.84/0.15, the SR latch's decision devices doubled.
  Decision 1.60 ns at ss_0C_1v70 and 1.73 ns at ss_105C_1v70 on the extracted fourth cut
  (decision bench, hand runs), 1.26 ns at tt; the latch bench 0.60 ns at 8 mV (was 0.94).
- **The layout generator broke on the new sizes three times:** (1) 3 um SR devices drawn as
  two 1.5 um fingers at L = 0.15 broke poly and li spacing (per-finger gate contacts 0.44
  um apart); (2) a device slot padded to keep its neighbours in place left gaps between
  guard rings that broke tap spacing; (3) the shorter PMOS moved two pins of lan 0.43 um
  apart in the latch channel, and the gate pin's via pad stood 0.13 um from the other
  pin's metal2 (metal2 spacing). Fix: single-finger devices no taller than their row, no
  padding, and the channel drawing joins two pins of one net that stand under 0.6 um
  apart with metal2.
- **Memory shift: the gate loop, not the latch.** On the extracted netlist at ss_105C_1v70
  the worst case (T15 after a sample at 0.7 V) moved 0.94 mV; S_cm twice as wide moved it
  0.70 mV, S_tap twice as wide 0.51 mV (hand runs of the memory deck on edited extracted
  netlists). Fix: S_cm became its own cell, adc_cmswitch, 20 um (Ron 0.50 kohm at
  ss_0C_1v70): the gate loop is 0.389 ns at ss_0C_1v70 (tgate bench; row gate_loop_tau
  met) and the memory shift 0.625 mV at ss_105C_1v70 (memory bench, extracted fourth cut).
  Cost: loop gain 6.08 to 5.97 at ff_105C_1v90 (preamp bench), and the drawn pair's
  nominal offset 0.61 to 0.80 mV at ss_105C_1v70 (limit 1 mV). Still open: a wider S_tap
  with S_tapn, which needs the switch rows of the layout redrawn.
- **KLU slowed the pair benches by about 45%** (one transient of the offset deck at tt: 2.43
  s with KLU against 1.68 s without, 3553 against 2247 Newton iterations, the same netlist),
  where a first comparison, run while other jobs loaded the machine, had shown it 11%
  faster. Fix: the pair fixture uses the default solver; phgen (234 against 266 s) and
  ctrl (93 against 126 s) keep KLU, measured side by side.
- **The offset bench's 50 ps step leaves about 0.12 mV of numerical error**: one mismatch
  sample at tt gave vos -0.41 / -0.02 mV (slices A / B) at a 50 ps step limit, -0.29 /
  +0.10 mV at 20 ps and at 10 ps (equal), +0.02 / +0.21 mV at 200 ps. Left at 50 ps: the
  error is a tenth of the sigma and the 20 ps run costs 30% more CI time; stated here.
- **Third layout cut, offset +9.0 / +8.8 mV with D at mid-rail at capture:** the foot-delay
  net latd grew from 10 to 30 fF on its weak inverter, so the foot closed late. Fix: the
  foot halves moved under W2's sources, latd 7.4 fF.
- **Decision bench voided on the extracted pair** (a missing pre-SR vector): probes built
  with the slice letter spliced in were not renamed to the flat extracted names. Fix:
  literal probes per slice.
- **Memory shifts read +/-0.016 mV with no real shift:** the history and no-history
  bisections used different grids. Fix: one grid, centred on the no-history result.

## Layout of the pair (layout/adc_pair.tcl)
- Square vias failed the one-side enclosure rules (via.5a, via2.4a, via3.4). Fix: via1
  0.26 x 0.32 um, via2 and via3 0.34 x 0.40 um.
- Resistor guard rings of unequal height, abutted in different subcells, failed. Fix: the
  resistor columns stand apart.
- 0.34 um metal3 tracks under 0.40 um via pads left 0.28 um notches (met3.2). Fix: tracks
  0.40 um wide.
- Gate via stacks landed beside the same device's source and drain stubs (met1.2, met2.2).
  Fix: tracks ordered by the stubs' clearances, a second track and a metal4 link for a net
  caught in a loop.
- LVS shorted AZTAP and AMP: a line whose pins all came from below had no full-width track.
  Fix: each global net's first track runs the full width.
- Dummies with gate on VSS and drain = source = S were not dropped by LVS. Fix: dummy gate
  on S as well.
- Channel tracks within 1.34 um of a MIM top plate (capm.11). Fix: tracks start 1.7 um
  from it.
- Unused gate pads of multi-finger devices under metal1 minimum area. Fix: small metal1
  patches.
- Twin nets' metal4 links came out at non-mirrored positions (grid rounding). Fix: a pair's
  links placed together as mirror images.
- S_amp's enable-bar reached gp with 0.14 fF from 4-6 um away. Fix: VSS metal4 shields.
- Moving S_cm inwards made Cin+'s bottom plate touch CN1's (bp-outp short in LVS). Fix:
  S_cm kept at its place.

## Benches, second cut
- **The pair's offset bench would have taken about 190 CPU-minutes** for 160 mismatch
  runs: adc_phgen's 150 transistors simulated in every trial (2.8 s a trial). Fix:
  benches/pair_run.py runs adc_phgen once at the corner and sample and copies its edges
  into ideal pulses (0.7 s a trial); the offsets agreed to the bisection's resolution at tt.
- **signoff did not supply adc_ladder_unit**, a subcircuit defined inside adc_ladder's
  file ('unknown subckt'). Fix: the unit is its own leaf cell file.
- **The park's PWL had equal time points** when the re-park and release defaults were
  equal. Fix: distinct defaults beyond every run.
- **phgen bench: LAT a whole period late** (AMP 10.6 ns, slack -6.5 ns at tt): the falling-
  edge flop's input pattern was timed for a rising edge. Fix: the pattern moved half a
  period.
- **preamp bench: gain 0.3 at ss_0C_1v70** once the ideal 1 Gohm gate resistors were
  replaced by the open switches alone: the gates had no DC level in the operating point.
  Fix: the open switches for their junctions and 1 Gohm for the DC level.
- **ngspice read `xp.xs$s.lp` as the variable `s.lp`**. Fix: the nodes written out per
  slice.

## Control logic, timing and flow (2026-12-24)
- **Setup slack -2.72 ns at the flow's slow Liberty** (ss_100C_1v60, 5% derate, 400 MHz;
  flow bench). Causes: the popcount encoder had one period between the capture and output
  registers and needs about 5 ns there; the latch-based clock gates missed their
  latch-to-AND check by 0.52 ns; latr's half-period decode missed by 0.62 ns. Fix: the
  encoder in three registered stages (latency 2.5 to 4.5 periods), the kit's clock-gate
  cells, latr from its own flop, ampr interlocked on azr: +0.115 ns (CI run).
- **The flow's output buffers broke the phase order** at transistor level (ctrl bench: AMPR
  rose before AZR fell, 8 errors at tt). Fix: the phase outputs unbuffered and kept, and
  ampr gated by azr (azr falls 90-175 ps before ampr rises over the corners).
- **The ctrl bench mismeasured at ss**: its 1 ns windows ended before the slow edges, so a
  0 ps gap and an 805 ps LAT delay were its window's limit. Fix: 2 ns windows, and an edge
  missing from its window counts as a phase error (window_misses).

## Model (2026-12-24)
- **The input kick modelled as VIN's error at the compare edge missed** the slices' slow
  recovery from it (+1 mV at T15 at ss_105C_1v70). Fix: the whole core's VIN waveform
  replayed on the pair's input; on the schematic the model then predicts the core's
  thresholds to 0.22 mV.
- **ngspice pasted `{...}` inside a behavioural source as text** (`/{2*per}` read as
  `/2*per`). Fix: brackets round every such expression.
- **KLU stopped three of the model's runs with 'timestep too small'** that passed with the
  default solver. Fix: the model's decks use the default solver.

## Control logic (adc_ctrl)
- **Yosys would not run a .ys script with read_slang** (`-c` runs Tcl). Fix: rtl/synth.tcl.
- **The RTL test hung at time zero**: the encoder added into its output inside the same
  always_comb, which Icarus re-triggered forever. Fix: a local sum, assigned once.
- **Mapped outputs 'used but has no driver'**: the kit cells were blackboxes without pin
  directions. Fix: `read_liberty -lib` before synthesis.
- **abc picked low-power isolation cells as logic.** Fix: `-dont_use` on lpflow_* and probe_*.
- **A testbench race stalled the mid-conversion reset loop** (the stimulus read the reference
  model's slot before it updated). Fix: the model raises an event after each update.
- **Every X/Z check failed (3882 false failures)** after the park was added: in Icarus
  Verilog 13, `!$isunknown(...)` passed to a task's `bit` input arrives as 0. Fix: a
  `known()` function using `(^v) !== 1'bx`.
- **The gate-level test flagged a legal latr rise 'in slot -1'**: a reset 0.3 ns after the
  compare edge parked the model before the gate-level latr rose. Fix: the check uses the
  slot at the last CLK fall.
- **The gate-level test failed at a 2.5 ns period**: the kit's unit-delay models give each
  flop 1 ns. Fix: the gate-level run uses a 10 ns period; the 2.5 ns period runs at
  transistor level in the ctrl bench.

## Benches
- **A bisection ran away** (the offset bench looped without end). Cause: in an ngspice control
  block a vector first made after a `tran` lives in that analysis's plot and is gone at the
  next one, so the search bounds vanished. Fix: every vector that outlives an analysis is
  made in the const plot before the first one, measures are read at once, and every loop is
  bounded by count.
- **The whole-ADC transient was too slow for CI** (88 s for 20 ns at tt, about 30 minutes for
  the staircase). Fix: KLU and a 50 ps step limit (44 s for 20 ns).
- **A decision read as 'no decision'** at ss_0C_1v70 (decision and memory benches): D at
  -3.5e-7 V, zero with numerical noise, tripped a guard `dm lt 0` meant to catch a failed
  measure. Fix: the guard's sentinel is -1 and the test `dm lt -0.5`.
- **The ctrl bench failed at ss_0C_1v70 on a 50 ps step** (phase_errors 8 in the clean-clone
  CI run of commit 3cad2c2, 2026-12-24; 0 at tt_27C_1v80 and ss_105C_1v70 in the hand runs
  that chose the step). Cause: the bench reads LATR 0.1 ns before the CLK rise that ends the
  low half of slot 0, and at ss_0C_1v70 LATR rises 1.145 ns after CLK's fall (20 ps step),
  5 ps before that read; the 50 ps step printed the edge 55 ps later (1.200 ns), past it.
  Fix: the 20 ps step ceiling is back (phase_errors 0 at ss_0C_1v70 with device bypass, hand
  run). The 5 ps margin of that read at ss_0C is the bench's convention, not a limit of the
  logic: the phgen bench's capture_slack carries LAT's delay to the capture edge.
- **The phgen bench stopped on a 10 ps step** ('timestep too small' at 37.5 ns, trouble at
  the branch of the ideal source on vbl, at ff_105C_1v90 and ss_105C_1v70; hand runs of
  2026-12-24 choosing a cheaper step for CI time). Cause: not found; the same deck runs at
  5 ps and at 20 ps. Fix: the 5 ps step stays (20 ps moved gap_min_ps by 3-4 ps), and
  device bypass alone cuts the run by about a quarter.
