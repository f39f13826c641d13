* adc_pair: the drawn block: two adjacent, mirrored comparator slices with the two ladder
* units below their taps (a level of leaf cells; devices only, no estimated wire load).
* Slice A compares VIN with tap TA, slice B with tap TB = the next tap up; the ladder units
* run TL-TA and TA-TB, so the pair tiles the core (TB of one pair is TL of the next).
* Ports: supplies VDDA VSS; VIN and VCM; the bias lines VBN VBNC VBL; the phase lines AZCM
* AZOOS AZTAP AMP LAT; taps TL TA TB; decisions DA (slice A) and DB (slice B).
* The layout (layout/adc_pair.tcl) mirrors slice B about the line between the slices,
* draws each input pair common-centroid and routes the gate and latch-side nets symmetric
* to the phase lines; the offset, decision and memory benches measure both slices.
.subckt adc_pair VDDA VSS VIN VCM VBN VBNC VBL AZCM AZOOS AZTAP AMP LAT TL TA TB DA DB
XSA VDDA VSS VIN TA VCM VBN VBNC VBL AZCM AZOOS AZTAP AMP LAT DA adc_slice
XSB VDDA VSS VIN TB VCM VBN VBNC VBL AZCM AZOOS AZTAP AMP LAT DB adc_slice
XUA TL TA VSS adc_ladder_unit
XUB TA TB VSS adc_ladder_unit
.ends adc_pair
