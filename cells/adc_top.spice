* adc_top: the 4-bit 100 MS/s flash ADC macro (a level): analog core plus the gate netlist
* of the conversion-control logic adc_ctrl (kit cells of sky130_fd_sc_hd, on VDDD).
* DOUT3..DOUT0 is the code (number of thresholds below VIN), registered once a conversion,
* with DVALID high for one CLK period. CLK runs at 4 fs. RST_N is asynchronous, active low.
.subckt adc_top VDDA VDDD VSS VIN VREFH VREFL VCM IBIAS CLK RST_N DOUT0 DOUT1 DOUT2 DOUT3 DVALID
XCORE VDDA VDDD VSS VIN VREFH VREFL VCM IBIAS azr oosr ampr latr park
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 adc_core
XCTRL VDDD VSS CLK RST_N d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ azr oosr ampr latr park DOUT0 DOUT1 DOUT2 DOUT3 DVALID adc_ctrl
.ends adc_top
