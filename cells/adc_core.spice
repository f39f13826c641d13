* adc_core: the analog core of the flash ADC (a level): ladder, bias, phase generator and
* 15 slices. Slice k compares VIN with tap Tk and gives Dk (1 when VIN is above Tk).
* PARK (from the control logic, high while the reset is held) puts every slice in the park
* through adc_phgen, with or without a clock. Devices and leaf cells only: the estimated
* wire loads of schematic benches are in cells/adc_wires.spice (adc_core_est).
.subckt adc_core VDDA VDDD VSS VIN VREFH VREFL VCM IBIAS AZR OOSR AMPR LATR PARK
+ D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
XLAD VREFL t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 VREFH VSS adc_ladder
XBIAS VDDA VSS IBIAS vbn vbnc vbl adc_bias
XPH VDDD VSS AZR OOSR AMPR LATR PARK azcm azoos aztap amp lat adc_phgen
XS1  VDDA VSS VIN t1  VCM vbn vbnc vbl azcm azoos aztap amp lat D1  adc_slice
XS2  VDDA VSS VIN t2  VCM vbn vbnc vbl azcm azoos aztap amp lat D2  adc_slice
XS3  VDDA VSS VIN t3  VCM vbn vbnc vbl azcm azoos aztap amp lat D3  adc_slice
XS4  VDDA VSS VIN t4  VCM vbn vbnc vbl azcm azoos aztap amp lat D4  adc_slice
XS5  VDDA VSS VIN t5  VCM vbn vbnc vbl azcm azoos aztap amp lat D5  adc_slice
XS6  VDDA VSS VIN t6  VCM vbn vbnc vbl azcm azoos aztap amp lat D6  adc_slice
XS7  VDDA VSS VIN t7  VCM vbn vbnc vbl azcm azoos aztap amp lat D7  adc_slice
XS8  VDDA VSS VIN t8  VCM vbn vbnc vbl azcm azoos aztap amp lat D8  adc_slice
XS9  VDDA VSS VIN t9  VCM vbn vbnc vbl azcm azoos aztap amp lat D9  adc_slice
XS10 VDDA VSS VIN t10 VCM vbn vbnc vbl azcm azoos aztap amp lat D10 adc_slice
XS11 VDDA VSS VIN t11 VCM vbn vbnc vbl azcm azoos aztap amp lat D11 adc_slice
XS12 VDDA VSS VIN t12 VCM vbn vbnc vbl azcm azoos aztap amp lat D12 adc_slice
XS13 VDDA VSS VIN t13 VCM vbn vbnc vbl azcm azoos aztap amp lat D13 adc_slice
XS14 VDDA VSS VIN t14 VCM vbn vbnc vbl azcm azoos aztap amp lat D14 adc_slice
XS15 VDDA VSS VIN t15 VCM vbn vbnc vbl azcm azoos aztap amp lat D15 adc_slice
.ends adc_core
