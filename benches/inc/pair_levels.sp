* The schematic levels of the pair and their estimated wire loads (cells/adc_wires.spice).
* benches/pair_run.py leaves this file out when the sign-off netlist already holds
* adc_pair (the extracted layout, which carries its own wiring).
.include cells/adc_pair.spice
.include cells/adc_slice.spice
.include cells/adc_wires.spice
XWA xp.xsa.gp xp.xsa.gn xp.xsa.outp xp.xsa.outn xp.xsa.lp xp.xsa.ln xp.xsa.bp 0 adc_slice_wires
XWB xp.xsb.gp xp.xsb.gn xp.xsb.outp xp.xsb.outn xp.xsb.lp xp.xsb.ln xp.xsb.bp 0 adc_slice_wires
