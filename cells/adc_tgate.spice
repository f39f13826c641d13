* adc_tgate: analog transmission gate with its own EN inverter (all six slice switches).
* Ports: A B the switched terminals; EN high = on (EN_B made inside); VDDA VSS supply.
* lvt devices: at ss_0C_1v70 standard-Vt devices barely conduct at 0.9-1.0 V.
* Sizes set by Ron <= 1.5 kohm at ss_0C_1v70, worst at 1.0 V where both devices are weak
* (tgate bench: 1.28 kohm there). The PMOS carries 1.1 V (S_cm, S_oos) alone, so it is
* the larger; the NMOS is widened past the PMOS's share of the charge to cancel part
* of its injection (the PMOS still dominates: +2 to +6 fC into 100 fF at 1.1 V).
.subckt adc_tgate A B EN VDDA VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
* pfet_01v8_lvt: L = 0.35 is its shortest.
XMP A ENB B VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
* EN_B inverter, sized to turn the 10 um PMOS gate (about 30 fF) in tens of ps.
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends adc_tgate
