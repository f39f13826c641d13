* adc_ladder: reference ladder of the 4-bit flash ADC.
* 16 equal res_high_po units from VREFL to VREFH; tap Tk = VREFL + k (VREFH - VREFL)/16.
* Unit (adc_ladder_unit, its own leaf cell, also drawn in the pair): sixteen parallel strips, w = 5.73 um, l = 5.77 um, each about
*   400 ohm at tt (325 ohm/sq body plus one 346 ohm um head a strip), so a unit is about
*   25 ohm and the ladder about 400 ohm: 1 mA from the 0.4 V span (0.4 mW of reference
*   power, which the reference sources supply and the supply-power limit does not count).
* Why 25 ohm: each tap carries Cin- of its slice always and Cin+ in auto-zero. The taps are
*   kicked when the slices' switches move (through Cin- when AZCM falls and when AMP
*   rises), and the threshold is the tap's value at the compare edge (Cin- makes it follow
*   the tap then). The first cut's ladder bench gave a worst tap error at the compare edge
*   of 0.72 mV with 50 ohm units and 0.35 mV with 25 ohm at tt; 12.5 ohm gave 0.17 mV at
*   twice the area and power. With AZCM falling early in slot 2 and the compare edge moved
*   to mid-slot 0 the kick lands 4 ns earlier: 0.06-0.24 mV (ladder bench, four corners,
*   2026-12-24), still over the design description's 0.1 mV (section 4).
* Each strip is its own instance, so matched resistors draw their own mismatch; wide,
*   long strips (33 um2 each, 529 um2 a unit) keep a unit's random error small.
* The body terminal of every strip goes to VSS (the substrate under the poly).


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
