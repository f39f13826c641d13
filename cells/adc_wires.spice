* adc_wires: estimated wire loads for schematic benches (schematic only: never part of a
* drawn cell, never added to an extracted netlist). Floor-plan figures of the design
* description, section 4: a preamp gate 11 fF to ground plus 2 fF of gp-gn coupling
* (13 fF a gate, in the 10-15 fF range), a latch input 6 fF plus 1 fF of lp-ln coupling
* (7 fF, in the 5-8 fF range), 5 fF on each preamp output and on each input capacitor's bottom plate.
* A level instantiates adc_slice_wires on a slice's inner nets by their hierarchical names
* (XW1 xs1.gp xs1.gn xs1.outp xs1.outn xs1.lp xs1.ln xs1.bp xs1.bn VSS adc_slice_wires);
* adc_core_est and adc_top_est wrap the core and the macro with all their estimates.
.subckt adc_slice_wires GP GN OUTP OUTN LP LN BP BN VSS
Cgp GP VSS 11f
Cgn GN VSS 11f
Cgg GP GN 2f
Clp LP VSS 6f
Cln LN VSS 6f
Cll LP LN 1f
Cop OUTP VSS 5f
Con OUTN VSS 5f
Cbp BP VSS 5f
Cbn BN VSS 5f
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

* adc_core with the estimated wire loads of its 15 slices and of its lines.
.subckt adc_core_est VDDA VDDD VSS VIN VREFH VREFL VCM IBIAS AZR OOSR AMPR LATR PARK
+ D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
XCORE VDDA VDDD VSS VIN VREFH VREFL VCM IBIAS AZR OOSR AMPR LATR PARK
+ D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 adc_core
XW1 xcore.xs1.gp xcore.xs1.gn xcore.xs1.outp xcore.xs1.outn xcore.xs1.lp xcore.xs1.ln xcore.xs1.bp xcore.xs1.bn VSS adc_slice_wires
XW2 xcore.xs2.gp xcore.xs2.gn xcore.xs2.outp xcore.xs2.outn xcore.xs2.lp xcore.xs2.ln xcore.xs2.bp xcore.xs2.bn VSS adc_slice_wires
XW3 xcore.xs3.gp xcore.xs3.gn xcore.xs3.outp xcore.xs3.outn xcore.xs3.lp xcore.xs3.ln xcore.xs3.bp xcore.xs3.bn VSS adc_slice_wires
XW4 xcore.xs4.gp xcore.xs4.gn xcore.xs4.outp xcore.xs4.outn xcore.xs4.lp xcore.xs4.ln xcore.xs4.bp xcore.xs4.bn VSS adc_slice_wires
XW5 xcore.xs5.gp xcore.xs5.gn xcore.xs5.outp xcore.xs5.outn xcore.xs5.lp xcore.xs5.ln xcore.xs5.bp xcore.xs5.bn VSS adc_slice_wires
XW6 xcore.xs6.gp xcore.xs6.gn xcore.xs6.outp xcore.xs6.outn xcore.xs6.lp xcore.xs6.ln xcore.xs6.bp xcore.xs6.bn VSS adc_slice_wires
XW7 xcore.xs7.gp xcore.xs7.gn xcore.xs7.outp xcore.xs7.outn xcore.xs7.lp xcore.xs7.ln xcore.xs7.bp xcore.xs7.bn VSS adc_slice_wires
XW8 xcore.xs8.gp xcore.xs8.gn xcore.xs8.outp xcore.xs8.outn xcore.xs8.lp xcore.xs8.ln xcore.xs8.bp xcore.xs8.bn VSS adc_slice_wires
XW9 xcore.xs9.gp xcore.xs9.gn xcore.xs9.outp xcore.xs9.outn xcore.xs9.lp xcore.xs9.ln xcore.xs9.bp xcore.xs9.bn VSS adc_slice_wires
XW10 xcore.xs10.gp xcore.xs10.gn xcore.xs10.outp xcore.xs10.outn xcore.xs10.lp xcore.xs10.ln xcore.xs10.bp xcore.xs10.bn VSS adc_slice_wires
XW11 xcore.xs11.gp xcore.xs11.gn xcore.xs11.outp xcore.xs11.outn xcore.xs11.lp xcore.xs11.ln xcore.xs11.bp xcore.xs11.bn VSS adc_slice_wires
XW12 xcore.xs12.gp xcore.xs12.gn xcore.xs12.outp xcore.xs12.outn xcore.xs12.lp xcore.xs12.ln xcore.xs12.bp xcore.xs12.bn VSS adc_slice_wires
XW13 xcore.xs13.gp xcore.xs13.gn xcore.xs13.outp xcore.xs13.outn xcore.xs13.lp xcore.xs13.ln xcore.xs13.bp xcore.xs13.bn VSS adc_slice_wires
XW14 xcore.xs14.gp xcore.xs14.gn xcore.xs14.outp xcore.xs14.outn xcore.xs14.lp xcore.xs14.ln xcore.xs14.bp xcore.xs14.bn VSS adc_slice_wires
XW15 xcore.xs15.gp xcore.xs15.gn xcore.xs15.outp xcore.xs15.outn xcore.xs15.lp xcore.xs15.ln xcore.xs15.bp xcore.xs15.bn VSS adc_slice_wires
XWL xcore.azcm xcore.azoos xcore.aztap xcore.amp xcore.lat xcore.vbn xcore.vbnc xcore.vbl VSS adc_line_wires
.ends adc_core_est

* adc_top with the same estimates on its core.
.subckt adc_top_est VDDA VDDD VSS VIN VREFH VREFL VCM IBIAS CLK RST_N DOUT0 DOUT1 DOUT2 DOUT3 DVALID
XTOP VDDA VDDD VSS VIN VREFH VREFL VCM IBIAS CLK RST_N DOUT0 DOUT1 DOUT2 DOUT3 DVALID adc_top
XW1 xtop.xcore.xs1.gp xtop.xcore.xs1.gn xtop.xcore.xs1.outp xtop.xcore.xs1.outn xtop.xcore.xs1.lp xtop.xcore.xs1.ln xtop.xcore.xs1.bp xtop.xcore.xs1.bn VSS adc_slice_wires
XW2 xtop.xcore.xs2.gp xtop.xcore.xs2.gn xtop.xcore.xs2.outp xtop.xcore.xs2.outn xtop.xcore.xs2.lp xtop.xcore.xs2.ln xtop.xcore.xs2.bp xtop.xcore.xs2.bn VSS adc_slice_wires
XW3 xtop.xcore.xs3.gp xtop.xcore.xs3.gn xtop.xcore.xs3.outp xtop.xcore.xs3.outn xtop.xcore.xs3.lp xtop.xcore.xs3.ln xtop.xcore.xs3.bp xtop.xcore.xs3.bn VSS adc_slice_wires
XW4 xtop.xcore.xs4.gp xtop.xcore.xs4.gn xtop.xcore.xs4.outp xtop.xcore.xs4.outn xtop.xcore.xs4.lp xtop.xcore.xs4.ln xtop.xcore.xs4.bp xtop.xcore.xs4.bn VSS adc_slice_wires
XW5 xtop.xcore.xs5.gp xtop.xcore.xs5.gn xtop.xcore.xs5.outp xtop.xcore.xs5.outn xtop.xcore.xs5.lp xtop.xcore.xs5.ln xtop.xcore.xs5.bp xtop.xcore.xs5.bn VSS adc_slice_wires
XW6 xtop.xcore.xs6.gp xtop.xcore.xs6.gn xtop.xcore.xs6.outp xtop.xcore.xs6.outn xtop.xcore.xs6.lp xtop.xcore.xs6.ln xtop.xcore.xs6.bp xtop.xcore.xs6.bn VSS adc_slice_wires
XW7 xtop.xcore.xs7.gp xtop.xcore.xs7.gn xtop.xcore.xs7.outp xtop.xcore.xs7.outn xtop.xcore.xs7.lp xtop.xcore.xs7.ln xtop.xcore.xs7.bp xtop.xcore.xs7.bn VSS adc_slice_wires
XW8 xtop.xcore.xs8.gp xtop.xcore.xs8.gn xtop.xcore.xs8.outp xtop.xcore.xs8.outn xtop.xcore.xs8.lp xtop.xcore.xs8.ln xtop.xcore.xs8.bp xtop.xcore.xs8.bn VSS adc_slice_wires
XW9 xtop.xcore.xs9.gp xtop.xcore.xs9.gn xtop.xcore.xs9.outp xtop.xcore.xs9.outn xtop.xcore.xs9.lp xtop.xcore.xs9.ln xtop.xcore.xs9.bp xtop.xcore.xs9.bn VSS adc_slice_wires
XW10 xtop.xcore.xs10.gp xtop.xcore.xs10.gn xtop.xcore.xs10.outp xtop.xcore.xs10.outn xtop.xcore.xs10.lp xtop.xcore.xs10.ln xtop.xcore.xs10.bp xtop.xcore.xs10.bn VSS adc_slice_wires
XW11 xtop.xcore.xs11.gp xtop.xcore.xs11.gn xtop.xcore.xs11.outp xtop.xcore.xs11.outn xtop.xcore.xs11.lp xtop.xcore.xs11.ln xtop.xcore.xs11.bp xtop.xcore.xs11.bn VSS adc_slice_wires
XW12 xtop.xcore.xs12.gp xtop.xcore.xs12.gn xtop.xcore.xs12.outp xtop.xcore.xs12.outn xtop.xcore.xs12.lp xtop.xcore.xs12.ln xtop.xcore.xs12.bp xtop.xcore.xs12.bn VSS adc_slice_wires
XW13 xtop.xcore.xs13.gp xtop.xcore.xs13.gn xtop.xcore.xs13.outp xtop.xcore.xs13.outn xtop.xcore.xs13.lp xtop.xcore.xs13.ln xtop.xcore.xs13.bp xtop.xcore.xs13.bn VSS adc_slice_wires
XW14 xtop.xcore.xs14.gp xtop.xcore.xs14.gn xtop.xcore.xs14.outp xtop.xcore.xs14.outn xtop.xcore.xs14.lp xtop.xcore.xs14.ln xtop.xcore.xs14.bp xtop.xcore.xs14.bn VSS adc_slice_wires
XW15 xtop.xcore.xs15.gp xtop.xcore.xs15.gn xtop.xcore.xs15.outp xtop.xcore.xs15.outn xtop.xcore.xs15.lp xtop.xcore.xs15.ln xtop.xcore.xs15.bp xtop.xcore.xs15.bn VSS adc_slice_wires
XWL xtop.xcore.azcm xtop.xcore.azoos xtop.xcore.aztap xtop.xcore.amp xtop.xcore.lat xtop.xcore.vbn xtop.xcore.vbnc xtop.xcore.vbl VSS adc_line_wires
.ends adc_top_est
