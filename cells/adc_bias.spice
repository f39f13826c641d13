* adc_bias: cascode bias mirror for the 15 preamp tails and the 15 latch tails.
* Ports: VDDA VSS supply; IBIAS takes 20 uA in (sunk by a diode-connected NMOS);
* VBN preamp tail gate (tail nfet_01v8 60/1 carries 100 uA); VBNC preamp cascode gate;
* VBL latch tail gate: the gate voltage of a diode-connected nfet_01v8 w=2 l=1 carrying
* the 20 uA of IBIAS, so a latch tail nfet_01v8 l=1, w=2n carries about n x 20 uA.
* Supply current 50 uA (90 uW at 1.8 V) besides IBIAS.
.subckt adc_bias VDDA VSS IBIAS VBN VBNC VBL
* VBL reference: IBIAS into the contract device itself, w=2 l=1.
XM0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Kickback filter: about 4.5 kohm to a 0.47 pF MIM cap (tau 2 ns) so that 15 latch tails
* switching on VBL do not move the IBIAS diode that the other branches mirror.
XRL IBIAS VBL VSS sky130_fd_pr__res_high_po w=0.69 l=9
XCL VBL VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* 20 uA copy into a PMOS diode (no cascode here: a cascode on VBNC would give the loop
* VBNC -> VBP -> VBNC a zero-current state).
XM1 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS mirror, L = 1 against channel-length error, W = 4 keeps Vsg near 0.9-1.0 V at ss_0C.
XMP0 VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 VBN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 VBNC VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VBN: wide-swing cascode replica of one preamp tail at 1/5.3 scale (20 uA), so the
* replica tail sees the same Vds as the real one and the mirror ratio holds.
* W = 11.4 trims the tail to 100 uA at tt (the PMOS copy runs a few % low).
XMB1 VBN VBNC X VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMB0 X VBN VSS VSS sky130_fd_pr__nfet_01v8 w=11.4 l=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
XCN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* VBNC: 10 uA into a long, narrow diode (strong inversion) sets VBNC = Vgs of the
* cascode + about 0.2 V, leaving the tail and the cascode 73.6 mV or more of Vds - Vdsat
* (bias bench, four corners, 2026-12-24; the least at ss_105C_1v70).
XMCD VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=1.45 l=2 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XCC VBNC VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends adc_bias
