phgen bench: edge order, gaps and widths of the five phase lines, and D-to-capture slack
* The phases come from kit flops (sky130_fd_sc_hd__dfxtp_1) clocked by CLK = 4 fs, as in the
* control logic, so clock-to-Q is counted. Loads: the phase lines of 15 slices, drawn as the
* real switches and latches (adc_tgate, adc_latch) with their wire (0.1 pF a line).
* Figures (the plan, section 4 and finding R8; finding R5 for the slack):
*   gap_cm_oos_ps, gap_oos_tap_ps, gap_tap_amp_ps  steps at the end of auto-zero (50% to 50%)
*   gap_amp_tap_ps   AMP falling to AZTAP rising at the start of auto-zero (S_amp and S_tap
*                    share the input capacitor's bottom plate: both on shorts VIN to the tap)
*   gap_min_ps       the least of the four; order_ok = 1 when every gap is positive
*   az_ns, oos_ns, amp_ns  auto-zero width (AZCM), S_oos closed, AMP rise to LAT rise
*   lat_delay_ns     CLK edge to LAT at the slices
*   slack_ns         D-to-capture slack: two slots less LAT's delay, the decision-time limit
*                    of the specification (2 ns) and 0.3 ns for the capture flop's setup
*                    (an estimate for dfxtp_1 at ss, not simulated here)
.include cells/adc_phgen.spice
.include cells/adc_tgate.spice
.include cells/adc_latch.spice
.param fs_mhz=100
.param tclk={1e-6/(4*fs_mhz)}
.csparam tclk={tclk}

Vdd vddd 0 {vdd}
* CLK rises at (n + 0.5) tclk: slot n mod 4 starts there
Vclk clk 0 pulse(0 {vdd} {0.5*tclk-25p} 50p 50p {0.5*tclk-50p} {tclk})
* flop inputs: the slot pattern half a clock early
Vdlat dlat 0 pulse(0 {vdd} 0 50p 50p {tclk-50p} {4*tclk})
Vdaz  daz  0 pulse(0 {vdd} {tclk} 50p 50p {2*tclk-50p} {4*tclk})
Vdoos doos 0 pulse(0 {vdd} {2*tclk} 50p 50p {tclk-50p} {4*tclk})
Vdamp damp 0 pulse(0 {vdd} {3*tclk} 50p 50p {2*tclk-50p} {4*tclk})
XFL clk dlat 0 0 vddd vddd latr sky130_fd_sc_hd__dfxtp_1
XFA clk daz  0 0 vddd vddd azr  sky130_fd_sc_hd__dfxtp_1
XFO clk doos 0 0 vddd vddd oosr sky130_fd_sc_hd__dfxtp_1
XFM clk damp 0 0 vddd vddd ampr sky130_fd_sc_hd__dfxtp_1

XDUT vddd 0 azr oosr ampr latr azcm azoos aztap amp lat adc_phgen

* loads of 15 slices: two S_cm and two S_oos a slice, one S_tap, one S_amp, one latch
Vcm vcm 0 1.1
Vtp tp 0 0.9
Vbl vbl 0 0.6
.subckt phg_load_slice AZCM AZOOS AZTAP AMP LAT VDDA VSS VCM TP VBL
X1 g1 VCM AZCM VDDA VSS adc_tgate
X2 g2 VCM AZCM VDDA VSS adc_tgate
X3 l1 VCM AZOOS VDDA VSS adc_tgate
X4 l2 VCM AZOOS VDDA VSS adc_tgate
X5 TP b1 AZTAP VDDA VSS adc_tgate
X6 TP b1 AMP VDDA VSS adc_tgate
X7 VDDA VSS VCM VCM LAT VBL d adc_latch
C1 g1 VSS 200f
C2 g2 VSS 200f
C3 l1 VSS 100f
C4 l2 VSS 100f
C5 b1 VSS 200f
.ends phg_load_slice
XL1  azcm azoos aztap amp lat vddd 0 vcm tp vbl phg_load_slice
XL2  azcm azoos aztap amp lat vddd 0 vcm tp vbl phg_load_slice
XL3  azcm azoos aztap amp lat vddd 0 vcm tp vbl phg_load_slice
XL4  azcm azoos aztap amp lat vddd 0 vcm tp vbl phg_load_slice
XL5  azcm azoos aztap amp lat vddd 0 vcm tp vbl phg_load_slice
XL6  azcm azoos aztap amp lat vddd 0 vcm tp vbl phg_load_slice
XL7  azcm azoos aztap amp lat vddd 0 vcm tp vbl phg_load_slice
XL8  azcm azoos aztap amp lat vddd 0 vcm tp vbl phg_load_slice
XL9  azcm azoos aztap amp lat vddd 0 vcm tp vbl phg_load_slice
XL10 azcm azoos aztap amp lat vddd 0 vcm tp vbl phg_load_slice
XL11 azcm azoos aztap amp lat vddd 0 vcm tp vbl phg_load_slice
XL12 azcm azoos aztap amp lat vddd 0 vcm tp vbl phg_load_slice
XL13 azcm azoos aztap amp lat vddd 0 vcm tp vbl phg_load_slice
XL14 azcm azoos aztap amp lat vddd 0 vcm tp vbl phg_load_slice
XL15 azcm azoos aztap amp lat vddd 0 vcm tp vbl phg_load_slice
* phase-line wire, 0.1 pF each (about 500 um of metal over 15 slice pitches)
Cw1 azcm 0 100f
Cw2 azoos 0 100f
Cw3 aztap 0 100f
Cw4 amp 0 100f
Cw5 lat 0 100f

.control
* vectors made here live in the const plot, seen from every later analysis
setplot const
let tstop = 14*tclk
tran 5p $&tstop
let tc = tclk
let h = vecmax(v(vddd))/2
let ta = 9.2*tc
let tb = 10.2*tc
let tcc = 11.2*tc
let tdd = 12.2*tc
* conversion 2: slot 1 starts at 9.5 tclk, slot 2 at 10.5, slot 3 at 11.5, slot 0 at 12.5
meas tran t_amp_f when v(amp)=$&h fall=1 td=$&ta
meas tran t_tap_r when v(aztap)=$&h rise=1 td=$&ta
meas tran t_cm_r  when v(azcm)=$&h rise=1 td=$&ta
meas tran t_oos_r when v(azoos)=$&h rise=1 td=$&tb
meas tran t_cm_f  when v(azcm)=$&h fall=1 td=$&tcc
meas tran t_oos_f when v(azoos)=$&h fall=1 td=$&tcc
meas tran t_tap_f when v(aztap)=$&h fall=1 td=$&tcc
meas tran t_amp_r when v(amp)=$&h rise=1 td=$&tcc
meas tran t_lat_r when v(lat)=$&h rise=1 td=$&tdd
meas tran t_clk_r when v(clk)=$&h rise=1 td=$&tdd
let gap_cm_oos_ps = 1e12*(t_oos_f - t_cm_f)
let gap_oos_tap_ps = 1e12*(t_tap_f - t_oos_f)
let gap_tap_amp_ps = 1e12*(t_amp_r - t_tap_f)
let gap_amp_tap_ps = 1e12*(t_tap_r - t_amp_f)
let gap_min_ps = min(vecmin(gap_cm_oos_ps), vecmin(gap_oos_tap_ps))
let gap_min_ps = min(vecmin(gap_min_ps), vecmin(gap_tap_amp_ps))
let gap_min_ps = min(vecmin(gap_min_ps), vecmin(gap_amp_tap_ps))
let order_ok = gap_min_ps gt 0
let az_ns = 1e9*(t_cm_f - t_cm_r)
let oos_ns = 1e9*(t_oos_f - t_oos_r)
let amp_ns = 1e9*(t_lat_r - t_amp_r)
let lat_delay_ns = 1e9*(t_lat_r - t_clk_r)
let slack_ns = 2e9*tc - lat_delay_ns - 2.0 - 0.3
echo "gap_cm_oos_ps = $&gap_cm_oos_ps"
echo "gap_oos_tap_ps = $&gap_oos_tap_ps"
echo "gap_tap_amp_ps = $&gap_tap_amp_ps"
echo "gap_amp_tap_ps = $&gap_amp_tap_ps"
echo "gap_min_ps = $&gap_min_ps"
echo "order_ok = $&order_ok"
echo "az_ns = $&az_ns"
echo "oos_ns = $&oos_ns"
echo "amp_ns = $&amp_ns"
echo "lat_delay_ns = $&lat_delay_ns"
echo "slack_ns = $&slack_ns"
.endc
.end
