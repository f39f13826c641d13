adc bench: the whole ADC on transistors converts the staircase; supply power; reset case
* The specification, Part 3. Conditions: VREFL = 0.7 V and VREFH = 1.1 V ideal behind
* 0.25 ohm, VCM = 1.1 V ideal behind 50 ohm (the source impedances of the datasheet's pin
* table); 20 uA into IBIAS; VDDA = VDDD = {vdd}; VIN through 100 ohm from an ideal source; CLK at
* 4 fs (fs_mhz, default 100), 50% duty, 50 ps edges; RST_N low for the first two periods.
* CLK rises at (n + 0.5) tclk. The control logic's release enters slot 1 at the edge
* e_r = 4.5 tclk (two synchroniser edges after RST_N rises, then the counter), so
* conversion j has slot 1 at e_r + 4 j tclk and its compare edge (CLK's falling edge in
* slot 0) at e_r + (4 j + 3.5) tclk, and its DVALID rises 4.5 periods later (the latency
* stated by the logic).
* Staircase: step k (VIN = VREFL + (k + 0.5) LSB, k = 0..15) for conversions 2k and 2k+1,
* VIN changing in the middle of slot 1 (auto-zero, S_amp open).
* Reset case (design-review findings R4, R17): after the staircase VIN rests at 9.5 LSB
* (code 9); RST_N falls in slot 3 of conversion 33 (mid-conversion) for three periods, VIN
* moves to 4.5 LSB (code 4) while the reset is held, and the reset is released; every
* DVALID after RST_N falls must carry code 4 (a stale code 9 is an error), and at least two
* must come. The reset case runs up to 100 MS/s, where the row reset_first_codes judges it;
* a faster run (the 150 MS/s stretch, whose row judges the staircase alone) ends just after
* the staircase's last code, which saves about a seventh of its run (reset_case = 0 in
* adc_meta.txt).
* Saved: DOUT, DVALID, VIN's source, the supply, reference and bias quantities only.
* benches/adc_post.py judges the waveform: code_errors, reset_errors, p_supply_mw,
* p_ref_mw, p_bias_mw.
.include cells/adc_top.spice
.include cells/adc_core.spice
.include cells/adc_slice.spice
.include cells/adc_ctrl.spice
.include cells/adc_wires.spice

.param fs_mhz=100
.param tclk={1e-6/(4*fs_mhz)} tr=50p
.param e_r={4.5*tclk} tq={8*tclk} tv0={e_r+0.5*tclk}
.param rcase={fs_mhz > 100 ? 0 : 1}
.param trst={e_r+134.3*tclk} tstop={rcase > 0.5 ? trst+22*tclk : trst+0.5*tclk}
.param lsb=0.025
.csparam tclk={tclk}
.csparam e_r={e_r}
.csparam trst={trst}
.csparam tstop={tstop}
.csparam fs_mhz={fs_mhz}
.csparam rcase={rcase}

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vrefh vrefh_src 0 1.1
Vrefl vrefl_src 0 0.7
Rrefh vrefh_src vrefh 0.25
Rrefl vrefl_src vrefl 0.25
Vvcm vcm_src 0 1.1
Rvcm vcm_src vcm 50
Iref 0 ibias 20u
Vclk clk 0 pulse(0 {vdd} {0.5*tclk-0.5*tr} {tr} {tr} {0.5*tclk-tr} {tclk})
Vrst rst_n 0 pwl(0 0 {2*tclk} 0 {2*tclk+tr} {vdd} {trst} {vdd} {trst+tr} 0
+ {trst+3*tclk} 0 {trst+3*tclk+tr} {vdd})
Vin vin_src 0 pwl(0 {0.7+0.5*lsb}
+ {tv0+1*tq} {0.7+0.5*lsb}  {tv0+1*tq+tr} {0.7+1.5*lsb}
+ {tv0+2*tq} {0.7+1.5*lsb}  {tv0+2*tq+tr} {0.7+2.5*lsb}
+ {tv0+3*tq} {0.7+2.5*lsb}  {tv0+3*tq+tr} {0.7+3.5*lsb}
+ {tv0+4*tq} {0.7+3.5*lsb}  {tv0+4*tq+tr} {0.7+4.5*lsb}
+ {tv0+5*tq} {0.7+4.5*lsb}  {tv0+5*tq+tr} {0.7+5.5*lsb}
+ {tv0+6*tq} {0.7+5.5*lsb}  {tv0+6*tq+tr} {0.7+6.5*lsb}
+ {tv0+7*tq} {0.7+6.5*lsb}  {tv0+7*tq+tr} {0.7+7.5*lsb}
+ {tv0+8*tq} {0.7+7.5*lsb}  {tv0+8*tq+tr} {0.7+8.5*lsb}
+ {tv0+9*tq} {0.7+8.5*lsb}  {tv0+9*tq+tr} {0.7+9.5*lsb}
+ {tv0+10*tq} {0.7+9.5*lsb}  {tv0+10*tq+tr} {0.7+10.5*lsb}
+ {tv0+11*tq} {0.7+10.5*lsb} {tv0+11*tq+tr} {0.7+11.5*lsb}
+ {tv0+12*tq} {0.7+11.5*lsb} {tv0+12*tq+tr} {0.7+12.5*lsb}
+ {tv0+13*tq} {0.7+12.5*lsb} {tv0+13*tq+tr} {0.7+13.5*lsb}
+ {tv0+14*tq} {0.7+13.5*lsb} {tv0+14*tq+tr} {0.7+14.5*lsb}
+ {tv0+15*tq} {0.7+14.5*lsb} {tv0+15*tq+tr} {0.7+15.5*lsb}
+ {tv0+16*tq} {0.7+15.5*lsb} {tv0+16*tq+tr} {0.7+9.5*lsb}
+ {trst+tclk} {0.7+9.5*lsb} {trst+tclk+tr} {0.7+4.5*lsb})
Rin vin_src vin 100

* adc_top with the schematic's estimated wire loads (cells/adc_wires.spice)
XDUT vdda vddd 0 vin vrefh vrefl vcm ibias clk rst_n dout0 dout1 dout2 dout3 dvalid adc_top_est
* the output pins' loads (a register of the host chip and its wire)
Cl0 dout0 0 10f
Cl1 dout1 0 10f
Cl2 dout2 0 10f
Cl3 dout3 0 10f
Cl4 dvalid 0 10f

.save v(dout0) v(dout1) v(dout2) v(dout3) v(dvalid) v(vin_src) v(ibias)
+ i(vdda) i(vddd) i(vrefh) i(vrefl) i(vvcm)
.options savecurrents=0
* KLU and a 100 ps step limit: against SPARSE with a 20 ps limit a 20 ns run at tt took
* 44 s with a 50 ps limit and 88 s without; the whole staircase at tt took 636 s at 100 ps
* against about 840 s at 50 ps, with the same codes and 5.003 against 4.994 mW (hand run,
* 2026-12-24). Each staircase input lies half an LSB from its thresholds, far from where
* the step could matter. No .noise runs here.
* Device bypass (a device whose terminal voltages moved less than the tolerances is not
* evaluated again): in a 60 ns run at tt the transient took 104 s against 131 s without it
* (hand runs side by side, 2026-12-24); whole runs with it gave the CI run's codes (0 wrong,
* reset case right) and supply power within 0.1% (5.582 against 5.580 mW at tt_27C_1v80,
* 5.957 against 5.953 mW at ss_105C_1v70 and 150 MS/s). Of the transistor benches only
* this one and the logic's (ctrl, phgen) use it: here every input lies half an LSB from
* its thresholds, while the pair benches resolve inputs to 0.05 mV.
.options klu bypass=1

.control
set wr_singlescale
set wr_vecnames
set wr_digits=8
echo "tclk = $&tclk" > adc_meta.txt
echo "e_r = $&e_r" >> adc_meta.txt
echo "trst = $&trst" >> adc_meta.txt
echo "tstop = $&tstop" >> adc_meta.txt
echo "fs_mhz = $&fs_mhz" >> adc_meta.txt
echo "reset_case = $&rcase" >> adc_meta.txt
tran 100p $&tstop
wrdata adc_wave.txt v(dout0) v(dout1) v(dout2) v(dout3) v(dvalid) v(vin_src) v(ibias) i(vdda) i(vddd) i(vrefh) i(vrefl) i(vvcm)
echo "adc_wave_written = 1"
.endc
.end
