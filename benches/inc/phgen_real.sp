* The real phase generator of the pair benches, driven by the ideal logic of
* benches/inc/logic.sp. Its load: the phase lines of 15 slices and their wire, an estimate
* (schematic only) of 220 fF a line (about 8 fF of switch and latch gates a slice and
* 0.1 pF of wire). Used by the phase-timing deck and by benches that need every edge
* simulated (a reset in mid-run).
.include cells/adc_phgen.spice
Vddph vddph 0 {vdd}
XPH vddph 0 azr oosr ampr latr park azcm azoos aztap amp lat adc_phgen
Cl1 azcm 0 220f
Cl2 azoos 0 220f
Cl3 aztap 0 220f
Cl4 amp 0 220f
Cl5 lat 0 220f
