* adc_pswitch: PMOS-only analog switch with its own EN inverter, for the four switches that
* only ever pass VCM = 1.1 V: S_cm+ and S_cm- at the preamp gates, S_oos+ and S_oos- at the
* latch-side plates of Coos.
* Ports: A B the switched terminals; EN high = on (EN_B made inside); VDDA VSS supply.
* Why no NMOS half: at 1.1 V an nfet_01v8_lvt has 0.6-0.7 V of drive at ss_0C_1v70 and
* carries little of the current, while its junctions and overlap (about 6 fF at 7 um) sit on
* the held node and cost loop gain (about 0.4% a fF on a gate, 0.65% on a latch input).
* Why no dummy: S_cm's injection is stored on Coos (AZCM falls early in slot 2 while S_oos is
* still closed), and a dummy's channel would sit on the held node (design description,
* section 3).
* Size: the PMOS keeps the transmission gate's width (a narrower S_cm slows the gate loop,
* whose settling row is (Ron(S_cm) + Ron(S_tap) + ladder) Cin <= 0.4 ns at ss_0C_1v70, and
* multiplies the slot-2 memory term); pfet_01v8_lvt has no model below l = 0.35 um.
.subckt adc_pswitch A B EN VDDA VSS
XMP A ENB B VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
* EN_B inverter, sized to turn the 10 um PMOS gate (about 30 fF) in tens of ps.
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends adc_pswitch
