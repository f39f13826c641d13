* adc_wires: estimated wire loads for schematic benches (schematic only: never part of a
* drawn cell, never added to an extracted netlist). Floor-plan figures of the design
* description, section 4: a preamp gate 11 fF to ground plus 2 fF of gp-gn coupling
* (13 fF a gate, in the 10-15 fF range), a latch input 6 fF plus 1 fF of lp-ln coupling
* (7 fF, in the 5-8 fF range), 5 fF on each preamp output and on the Cin+ bottom plate.
* A level instantiates adc_slice_wires on a slice's inner nets by their hierarchical names
* (XW1 xs1.gp xs1.gn xs1.outp xs1.outn xs1.lp xs1.ln xs1.bp VSS adc_slice_wires).
.subckt adc_slice_wires GP GN OUTP OUTN LP LN BP VSS
Cgp GP VSS 11f
Cgn GN VSS 11f
Cgg GP GN 2f
Clp LP VSS 6f
Cln LN VSS 6f
Cll LP LN 1f
Cop OUTP VSS 5f
Con OUTN VSS 5f
Cbp BP VSS 5f
.ends adc_slice_wires

* The core's phase and bias lines: about 500 um of metal over 15 slice pitches, 0.1 pF.
.subckt adc_line_wires AZCM AZOOS AZTAP AMP LAT VBN VBNC VBL VSS
Cw1 AZCM VSS 100f
Cw2 AZOOS VSS 100f
Cw3 AZTAP VSS 100f
Cw4 AMP VSS 100f
Cw5 LAT VSS 100f
Cw6 VBN VSS 100f
Cw7 VBNC VSS 100f
Cw8 VBL VSS 100f
.ends adc_line_wires
