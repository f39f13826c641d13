* adc_phgen: orders the switch edges of the 15 slices and buffers the five phase lines.
* Inputs are the registered slot phases of the control logic (kit flops on VDDD):
*   AZR (slots 1-2), OOSR (slot 2), AMPR (slots 3-0), LATR (from a falling-edge flop: the
*   middle of slot 0 to the middle of slot 1), PARK (high while the reset is held; the
*   logic then holds AZR = 1 and OOSR = AMPR = LATR = 0).
* Outputs, each of one unit delay D (about 150-300 ps over corners) per step:
*   AZCM  = PARK or (AZR and not OOSR_d2)  rises with AZR, falls 2D after OOSR rises: early
*           in slot 2, while S_oos is still closed, so Coos stores S_cm's injection step
*   AZOOS = OOSR or OOSR_d1 or (PARK and PARK_rc)  rises at once, falls D after OOSR; in a
*           park it closes only after an RC delay (res_high_po and MIM, 2.5 ns or more at
*           every corner), so the preamp recovers before its output is stored
*   AZTAP = PARK or AZR_d1 or AZR_d2       rises D after AZR, falls 2D after AZR
*   AMP   = AMPR and AMPR_d3               rises 3D after AMPR, falls at once
*   LAT   = LATR                           same gate and buffer delay as the others
* So auto-zero ends at the slot-3 edge in the order AZOOS, AZTAP falling, then AMP rising,
* and starts with AMP falling before AZTAP rises (S_amp and S_tap share the input
* capacitor's bottom plate): every switch opens before the next closes (design
* description, section 3). AZCM only holds the gates at VCM, so it may close as AMP opens.
* The park vector needs no clock: PARK turns AZCM and AZTAP on at once (the gates and the
* input capacitor keep a DC path in a held reset), AZOOS follows after the RC delay, and a
* release (PARK falling with AZR rising at slot 1's start) opens AZOOS at once.
* Every output passes the same kind of gate and the same three-inverter buffer, so the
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

* NOR3: series PMOS three high, so 3 um each.
.subckt phg_nor3 A B C Y VDDD VSS
XMN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN3 Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1 p1 A VDDD VDDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP2 p2 B p1 VDDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP3 Y C p2 VDDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends phg_nor3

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

.subckt adc_phgen VDDD VSS AZR OOSR AMPR LATR PARK AZCM AZOOS AZTAP AMP LAT
* delay chains
XDA1 AZR   azr_d1  VDDD VSS phg_dly
XDA2 azr_d1 azr_d2 VDDD VSS phg_dly
XDO1 OOSR  oosr_d1 VDDD VSS phg_dly
XDO2 oosr_d1 oosr_d2 VDDD VSS phg_dly
XDM1 AMPR  ampr_d1 VDDD VSS phg_dly
XDM2 ampr_d1 ampr_d2 VDDD VSS phg_dly
XDM3 ampr_d2 ampr_d3 VDDD VSS phg_dly
* park delay: PARK buffered, then 28 kohm (res_high_po 0.69 x 60 um, about 29 kohm at tt)
* into a 206 fF MIM (10 x 10 um): tau about 6 ns, the inverter trips near half of it,
* about 4 ns at tt and 3 ns or more at ff with res and cap low, against one slot (2.5 ns)
* of recovery in a normal conversion. One slow edge a reset; its inverter's crowbar
* current flows only then.
XPB1 PARK pk_b VDDD VSS phg_inv
XPB2 pk_b pk_s VDDD VSS phg_inv
XRPK pk_s pk_rc VSS sky130_fd_pr__res_high_po w=0.69 l=60
XCPK pk_rc VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XPR1 pk_rc pk_rcb VDDD VSS phg_inv
XPR2 pk_rcb pk_rcd VDDD VSS phg_inv
XGPK PARK pk_rcd pkd_b VDDD VSS phg_nand2
XPK3 pkd_b pkd VDDD VSS phg_inv
* AZCM: x = AZR and not OOSR_d2, then PARK or x
XIAZ AZR azr_n VDDD VSS phg_inv
XGX  azr_n oosr_d2 cmx VDDD VSS phg_nor2
* edge logic (inverted sense), then the buffers restore it
XGCM  PARK   cmx     azcm_b  VDDD VSS phg_nor2
XGOOS OOSR   oosr_d1 pkd azoos_b VDDD VSS phg_nor3
XGTAP azr_d1 azr_d2  PARK aztap_b VDDD VSS phg_nor3
XGAMP AMPR   ampr_d3 amp_b   VDDD VSS phg_nand2
XGLAT LATR   LATR    lat_b   VDDD VSS phg_nand2
XBCM  azcm_b  AZCM  VDDD VSS phg_buf
XBOOS azoos_b AZOOS VDDD VSS phg_buf
XBTAP aztap_b AZTAP VDDD VSS phg_buf
XBAMP amp_b   AMP   VDDD VSS phg_buf
XBLAT lat_b   LAT   VDDD VSS phg_buf
.ends adc_phgen
