* adc_preamp: resistor-loaded NMOS preamplifier of one slice, cascoded NMOS tail.
* Ports: VDDA VSS supply; INP INN gates (sit at VCM = 1.1 V, AC-coupled through Cin);
* OUTP OUTN outputs, OUTP - OUTN = +A (INP - INN) (OUTP is the drain of the INN device);
* VBN VBNC tail and cascode gates from adc_bias (100 uA tail at tt).
* Figures from the preamp bench (`signoff sim signoff/adc.toml preamp`, four corners,
* 2026-12-24, with the floor plan's wire estimates and the real switches and latch): A
* 9.1-12.2; A k k2 6.08 (ff_105C_1v90, against the design's floor of 7) to 9.59
* (ss_0C_1v70); output CM 0.68 V (ss_105C_1v70) to 1.08 V (ff_105C_1v90).
.subckt adc_preamp VDDA VSS INP INN OUTP OUTN VBN VBNC
* Loads: res_high_po 0.69 um x 36 um, about 17.5 kohm at tt (5.0 kohm of it per 10 um).
* Gain needs RL near 17.5k (A = gm RL with ro of the pair in parallel); the ceiling is
* ss_105C_1v70 (res high, hot): the output CM falls to 0.68 V there with 0.16 V of
* Vds - Vdsat left on the pair. RL Coos is 1.5-2.4 ns (auto-zero load, tau_az_ns).
XRP OUTP VDDA VSS sky130_fd_pr__res_high_po w=0.69 l=36
XRN OUTN VDDA VSS sky130_fd_pr__res_high_po w=0.69 l=36
* Input pair: lvt, so the common source sits at 0.37-0.47 V with the gates at 1.1 V and
* the cascoded tail keeps its headroom at ss_0C_1v70. L = 0.25: ro of 55 kohm (0.15 um
* gives 19 kohm and halves the gain); W = 12: gm/I 14-17, wider costs more Cgs than it gains.
XM1 OUTN INP S VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2 OUTP INN S VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
* Miller neutralisation: a MIM cap from each gate to the output of its own side cancels
* most of Cgd (1 + A) (about 5 fF against Cgd near 6 fF), which would otherwise pull k
* from 0.93 to 0.77. Kept under full cancellation: k stays below 1 at every corner
* (0.99 at ss_0C_1v70, the highest-gain corner).
XCN1 INP OUTP sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XCN2 INN OUTN sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
* Cascode: wide, Vdsat 0.08-0.12 V in the 0.21 V left between tail and pair source.
XMC S VBNC T VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
* Tail: 5.3x the bias replica (11.4/1, 20 uA) = 100 uA at tt; L = 1 for matching across
* the 15 slices, W = 60 for a Vdsat of 0.10-0.14 V.
XMT T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
.ends adc_preamp
