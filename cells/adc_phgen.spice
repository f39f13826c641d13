* adc_phgen: orders the switch edges of the 15 slices and buffers the five phase lines.
* Inputs are the registered slot phases of the control logic (kit flops on VDDD):
*   AZR (slots 1-2), OOSR (slot 2), AMPR (slots 3-0), LATR (slot 0).
* Outputs, each of one unit delay D (about 150-300 ps over corners) per step:
*   AZCM  = AZR  and AZR      rises at once,      falls at once      (gates let go first)
*   AZOOS = OOSR or  OOSR_d1  rises at once,      falls D after OOSR (offset stored second)
*   AZTAP = AZR_d1 or AZR_d2  rises D after AZR,  falls 2D after AZR (tap released third)
*   AMP   = AMPR and AMPR_d3  rises 3D after AMPR, falls at once     (input last; off first)
*   LAT   = LATR and LATR     same gate and buffer delay as the others (compare edge)
* So at the end of auto-zero the order is AZCM, AZOOS, AZTAP falling, then AMP rising,
* and at its start AMP falls before AZTAP rises (S_amp and S_tap share the input
* capacitor's bottom plate): every switch opens before the next closes (the plan,
* section 3; design-review finding R8). AZCM may close as AMP opens (S_cm only holds the
* gates at VCM), so it rises with AZR: auto-zero keeps the whole of its two slots less the
* gate delays (4.49 ns at ss_0C_1v70 when AZCM waited one D, against 4.5 ns).
* Every output passes the same two-input gate and the same three-inverter buffer, so the
* steps are set by D alone.
* Written as transistors on purpose: delay chains written in RTL do not survive synthesis.
* Junction areas: ad = as = 0.29 W, pd = ps = 2 (W + 0.29) for single-finger devices.

* Inverter; wn, wp, l in um.
.subckt phg_inv A Y VDDD VSS wn=0.42 wp=0.84 l=0.15
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP Y A VDDD VDDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends phg_inv

* NAND2: series NMOS twice as wide as one inverter's so rise and fall stay balanced.
.subckt phg_nand2 A B Y VDDD VSS
XMN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 Y A VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 Y B VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends phg_nand2

* NOR2: series PMOS wide (2 x 2 um) against the PMOS's lower mobility.
.subckt phg_nor2 A B Y VDDD VSS
XMN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1 p1 A VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 Y B p1 VDDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends phg_nor2

* Unit delay D: four small inverters with l = 0.25 um (about 40-60 ps each at tt); the
* slightly long channel keeps D well above the skew between the output paths.
.subckt phg_dly A Y VDDD VSS
X1 A  n1 VDDD VSS phg_inv wn=0.42 wp=0.84 l=0.25
X2 n1 n2 VDDD VSS phg_inv wn=0.42 wp=0.84 l=0.25
X3 n2 n3 VDDD VSS phg_inv wn=0.42 wp=0.84 l=0.25
X4 n3 Y  VDDD VSS phg_inv wn=0.42 wp=0.84 l=0.25
.ends phg_dly

* Output path: two-input gate output (inverted sense) into three inverters, fan-out about 4
* each, the last sized for 15 slices and their phase line (about 0.3-0.4 pF).
.subckt phg_buf A Y VDDD VSS
X1 A  b1 VDDD VSS phg_inv wn=0.65 wp=1.3 l=0.15
X2 b1 b2 VDDD VSS phg_inv wn=2.5  wp=5   l=0.15
X3 b2 Y  VDDD VSS phg_inv wn=8    wp=16  l=0.15
.ends phg_buf

.subckt adc_phgen VDDD VSS AZR OOSR AMPR LATR AZCM AZOOS AZTAP AMP LAT
* delay chains
XDA1 AZR   azr_d1  VDDD VSS phg_dly
XDA2 azr_d1 azr_d2 VDDD VSS phg_dly
XDO1 OOSR  oosr_d1 VDDD VSS phg_dly
XDM1 AMPR  ampr_d1 VDDD VSS phg_dly
XDM2 ampr_d1 ampr_d2 VDDD VSS phg_dly
XDM3 ampr_d2 ampr_d3 VDDD VSS phg_dly
* edge logic (inverted sense), then the buffers restore it
XGCM  AZR    AZR     azcm_b  VDDD VSS phg_nand2
XGOOS OOSR   oosr_d1 azoos_b VDDD VSS phg_nor2
XGTAP azr_d1 azr_d2  aztap_b VDDD VSS phg_nor2
XGAMP AMPR   ampr_d3 amp_b   VDDD VSS phg_nand2
XGLAT LATR   LATR    lat_b   VDDD VSS phg_nand2
XBCM  azcm_b  AZCM  VDDD VSS phg_buf
XBOOS azoos_b AZOOS VDDD VSS phg_buf
XBTAP aztap_b AZTAP VDDD VSS phg_buf
XBAMP amp_b   AMP   VDDD VSS phg_buf
XBLAT lat_b   LAT   VDDD VSS phg_buf
.ends adc_phgen
