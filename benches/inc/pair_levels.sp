* The schematic levels of the pair and their estimated wire loads. benches/pair_run.py
* leaves out a level that the sign-off netlist already holds, and the wire loads when that
* netlist holds the extracted pair (which carries its own wiring).
.include cells/adc_pair.spice
.include cells/adc_slice.spice
.include benches/inc/pair_wires.sp
