* Estimated wire loads of the schematic pair's inner nets (cells/adc_wires.spice).
.include cells/adc_wires.spice
XWA xp.xsa.gp xp.xsa.gn xp.xsa.outp xp.xsa.outn xp.xsa.lp xp.xsa.ln xp.xsa.bp xp.xsa.bn 0 adc_slice_wires
XWB xp.xsb.gp xp.xsb.gn xp.xsb.outp xp.xsb.outn xp.xsb.lp xp.xsb.ln xp.xsb.bp xp.xsb.bn 0 adc_slice_wires
