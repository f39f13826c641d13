* Fixture of the one-slice benches (offset, decision, memory): one adc_slice with the real
* bias block, ideal references and ideal phases.
* Conditions (the specification, Part 3): VCM = 1.1 V ideal, IBIAS = 20 uA into the IBIAS
* pin, VDDA = {vdd}, VIN through 100 ohm from an ideal source, the tap from an ideal source.
* Ideal phases: see benches/inc/phases.sp.
* Each bench drives node vin_src (an ideal source); the fixture adds the 100 ohm. The
* slice's decision is v(d), its latch's pre-SR nodes v(xs.xlat.sn) and v(xs.xlat.rn).
.include cells/adc_slice.spice
.include benches/inc/phases.sp

Vdda vdda 0 {vdd}
Vvcm vcm 0 1.1
Iref vdda ibias 20u
XB vdda 0 ibias vbn vbnc vbl adc_bias
Vtap tap 0 dc 0.9
Rin vin_src vin 100

XS vdda 0 vin tap vcm vbn vbnc vbl azcm azoos aztap amp lat d adc_slice
* the capture flop's input and its wire
Cd d 0 20f
