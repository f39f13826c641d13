* adc_ladder: reference ladder of the 4-bit flash ADC.
* 16 equal res_high_po units from VREFL to VREFH; tap Tk = VREFL + k (VREFH - VREFL)/16.
* Unit (adc_ladder_unit): sixteen parallel strips, w = 5.73 um, l = 5.77 um, each about
*   400 ohm at tt (325 ohm/sq body plus one 346 ohm um head a strip), so a unit is about
*   50 ohm and the ladder about 800 ohm: 0.5 mA from the 0.4 V span (0.2 mW, p_ref).
* Why 50 ohm: each tap carries Cin- of its slice always and Cin+ in auto-zero (about
*   6.5 pF over the ladder); the distributed time constant R C / pi^2 is about 0.5 ns, so
*   the kick of 15 input capacitors returning to their taps at the start of auto-zero
*   (up to about 0.1 V at a tap) has decayed far below 0.1 mV at the compare edge three
*   slots later, at 150 MS/s too (the plan, section 4, ladder row). Threshold k is the
*   tap's value at the compare edge (Cin- makes it follow the tap then).
* Each strip is its own instance, so matched resistors draw their own mismatch; wide,
*   long strips (33 um2 each, 264 um2 a unit) keep a unit's random error small.
* The body terminal of every strip goes to VSS (the substrate under the poly).

.subckt adc_ladder_unit A B VSS
XR0 A B VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XR1 A B VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XR2 A B VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XR3 A B VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XR4 A B VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XR5 A B VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XR6 A B VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XR7 A B VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XR8 A B VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XR9 A B VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XR10 A B VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XR11 A B VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XR12 A B VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XR13 A B VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XR14 A B VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
XR15 A B VSS sky130_fd_pr__res_high_po w=5.73 l=5.77
.ends adc_ladder_unit

.subckt adc_ladder VREFL T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VREFH VSS
XU1  VREFL T1  VSS adc_ladder_unit
XU2  T1  T2  VSS adc_ladder_unit
XU3  T2  T3  VSS adc_ladder_unit
XU4  T3  T4  VSS adc_ladder_unit
XU5  T4  T5  VSS adc_ladder_unit
XU6  T5  T6  VSS adc_ladder_unit
XU7  T6  T7  VSS adc_ladder_unit
XU8  T7  T8  VSS adc_ladder_unit
XU9  T8  T9  VSS adc_ladder_unit
XU10 T9  T10 VSS adc_ladder_unit
XU11 T10 T11 VSS adc_ladder_unit
XU12 T11 T12 VSS adc_ladder_unit
XU13 T12 T13 VSS adc_ladder_unit
XU14 T13 T14 VSS adc_ladder_unit
XU15 T14 T15 VSS adc_ladder_unit
XU16 T15 VREFH VSS adc_ladder_unit
.ends adc_ladder
