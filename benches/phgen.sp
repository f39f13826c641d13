phgen bench: edge order, gaps and widths of the five phase lines, park, D-to-capture slack
* The slot phases come from kit flops (sky130_fd_sc_hd__dfxtp_1) clocked by CLK = 4 fs, as
* in the control logic, so clock-to-output is counted; LATR's flop is clocked by CLK
* inverted (the compare edge is CLK's falling edge in slot 0). PARK is the logic's park
* output (high while the reset is held). Loads: the phase lines of 15 slices, drawn as the
* real switches and latches (adc_tgate, adc_pswitch, adc_latch) with their wire (0.1 pF a
* line). Figures (design description, sections 3 and 4):
*   cm_after_oos_ps  AZOOS rising to AZCM falling in slot 2 (S_cm opens with S_oos closed)
*   store_ns         AZCM falling to AZOOS falling: how long Coos follows S_cm's step
*   gap_oos_tap_ps, gap_tap_amp_ps  steps at the end of auto-zero (50% to 50%)
*   gap_amp_tap_ps   AMP falling to AZTAP rising at the start of auto-zero (S_amp and S_tap
*                    share the input capacitor's bottom plate)
*   gap_min_ps       the least of the four; order_ok = 1 when every gap is positive
*   tap_ns           the tap window (AZTAP's width, Cin+ on its tap)
*   cm_ns            the gate window (AZCM's width)
*   oos_ns           S_oos closed (AZOOS's width)
*   amp_ns           AMP rise to LAT rise (the compare edge)
*   lat_delay_ns     CLK's falling edge to LAT at the slices
*   slack_ns         D-to-capture slack: capture at slot 2's CLK edge, (2 - duty) slots after
*                    the falling edge that raises LAT, less LAT's delay, the decision-time limit
*                    of the specification (2 ns) and 0.3 ns for the capture flop's setup
*                    (an estimate for dfxtp_1 at ss, not simulated here)
*   park_cm_ps       PARK rising to AZCM and AZTAP on (the later of the two)
*   park_oos_ns      PARK rising to AZOOS on: the RC delay, to be longer than one slot of
*                    recovery (2.5 ns at 100 MS/s)
*   park_release_ps  PARK falling to AZOOS off at the release
.include cells/adc_phgen.spice
.include cells/adc_tgate.spice
.include cells/adc_pswitch.spice
.include cells/adc_cmswitch.spice
.include cells/adc_latch.spice
.param fs_mhz=100
.param tclk={1e-6/(4*fs_mhz)}
.csparam tclk={tclk}

Vdd vddd 0 {vdd}
* CLK rises at (n + 0.5) tclk: slot n mod 4 starts there; it falls at (n + 0.5 + duty) tclk
* (duty 0.5 in the sign-off; hand runs with --at duty=0.4,0.6 give the datasheet's CLK duty
* range, the design review's case of the compare edge on CLK's fall)
.param duty=0.5
.csparam dutyv={duty}
Vclk clk 0 pulse(0 {vdd} {0.5*tclk-25p} 50p 50p {duty*tclk-50p} {tclk})
XCI clk 0 0 vddd vddd clkb sky130_fd_sc_hd__inv_2
* flop inputs: the slot pattern half a clock early; LATR's flop (on CLK's falling edge) sees
* slot 0 from its start to the middle of slot 1
Vdlat dlat 0 pulse(0 {vdd} {0.5*tclk} 50p 50p {tclk-50p} {4*tclk})
Vdaz  daz  0 pulse(0 {vdd} {tclk} 50p 50p {2*tclk-50p} {4*tclk})
Vdoos doos 0 pulse(0 {vdd} {2*tclk} 50p 50p {tclk-50p} {4*tclk})
Vdamp damp 0 pulse(0 {vdd} {3*tclk} 50p 50p {2*tclk-50p} {4*tclk})
XFL clkb dlat 0 0 vddd vddd latr sky130_fd_sc_hd__dfxtp_1
XFA clk daz  0 0 vddd vddd azr  sky130_fd_sc_hd__dfxtp_1
XFO clk doos 0 0 vddd vddd oosr sky130_fd_sc_hd__dfxtp_1
XFM clk damp 0 0 vddd vddd ampr sky130_fd_sc_hd__dfxtp_1
* PARK: a reset held from 60 ns to 80 ns (the logic then holds AZR at 1 and the others
* at 0; here the flops keep running, which changes no figure taken from PARK's edges)
Vpark park 0 pwl(0 0 60.3n 0 60.35n {vdd} 80.3n {vdd} 80.35n 0)

XDUT vddd 0 azr oosr ampr latr park azcm azoos aztap amp lat adc_phgen

* loads of 15 slices: two S_cm and two S_oos a slice, one S_tap, one S_amp, one latch
Vcm vcm 0 1.1
Vtp tp 0 0.9
Vbl vbl 0 0.6
.subckt phg_load_slice AZCM AZOOS AZTAP AMP LAT VDDA VSS VCM TP VBL
X1 g1 VCM AZCM VDDA VSS adc_cmswitch
X2 g2 VCM AZCM VDDA VSS adc_cmswitch
X3 l1 VCM AZOOS VDDA VSS adc_pswitch
X4 l2 VCM AZOOS VDDA VSS adc_pswitch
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

* KLU: the same figures as the default solver in 88% of its time (tt_27C_1v80, side by
* side: 234 s against 266 s); the 5 ps step stays, since 20 ps moved gap_min_ps by 4 ps at
* ff_105C_1v90 and 10 ps stopped on 'timestep too small' at 37.5 ns at ff_105C_1v90 and
* ss_105C_1v70 (hand runs, 2026-12-24). Device bypass (a device whose terminal voltages
* moved less than the tolerances is not evaluated again): every printed edge figure within
* 1 ps of the run
* without it (gap_min_ps 169.88 against 169.91 at tt_27C_1v80, 117.71 against 117.71 at
* ff_105C_1v90), in 166 s against 218 s at tt (hand runs side by side, 2026-12-24)
.options klu bypass=1

.control
* vectors made here live in the const plot, seen from every later analysis
setplot const
let tstop = 96n
tran 5p $&tstop
let tc = tclk
let h = vecmax(v(vddd))/2
* conversion 2: slot 1 starts at 9.5 tclk, slot 2 at 10.5, slot 3 at 11.5, slot 0 at 12.5
let ta = 9.2*tc
let tb = 10.2*tc
let tcc = 11.2*tc
let tdd = 12.2*tc
let te = 13.2*tc
meas tran t_amp_f when v(amp)=$&h fall=1 td=$&ta
meas tran t_tap_r when v(aztap)=$&h rise=1 td=$&ta
meas tran t_cm_r  when v(azcm)=$&h rise=1 td=$&ta
meas tran t_oos_r when v(azoos)=$&h rise=1 td=$&tb
meas tran t_cm_f  when v(azcm)=$&h fall=1 td=$&tb
meas tran t_oos_f when v(azoos)=$&h fall=1 td=$&tcc
meas tran t_tap_f when v(aztap)=$&h fall=1 td=$&tcc
meas tran t_amp_r when v(amp)=$&h rise=1 td=$&tcc
meas tran t_lat_r when v(lat)=$&h rise=1 td=$&tdd
meas tran t_clk_f when v(clk)=$&h fall=1 td=$&tdd
* the park at 60.3 ns and the release at 80.3 ns
meas tran t_pk_r  when v(park)=$&h rise=1
meas tran t_pk_f  when v(park)=$&h fall=1
meas tran t_pcm   when v(azcm)=$&h rise=1 td=60.3n
meas tran t_ptap  when v(aztap)=$&h rise=1 td=60.3n
meas tran t_poos  when v(azoos)=$&h rise=1 td=60.3n
meas tran t_prel  when v(azoos)=$&h fall=1 td=80.3n
meas tran v_pcm   find v(azcm) at=79n
meas tran v_ptap  find v(aztap) at=79n
meas tran v_poos  find v(azoos) at=79n
meas tran v_pamp  find v(amp) at=79n
meas tran v_plat  find v(lat) at=79n
let cm_after_oos_ps = 1e12*(t_cm_f - t_oos_r)
let store_ns = 1e9*(t_oos_f - t_cm_f)
let gap_oos_tap_ps = 1e12*(t_tap_f - t_oos_f)
let gap_tap_amp_ps = 1e12*(t_amp_r - t_tap_f)
let gap_amp_tap_ps = 1e12*(t_tap_r - t_amp_f)
let gap_min_ps = min(vecmin(cm_after_oos_ps), vecmin(gap_oos_tap_ps))
let gap_min_ps = min(vecmin(gap_min_ps), vecmin(gap_tap_amp_ps))
let gap_min_ps = min(vecmin(gap_min_ps), vecmin(gap_amp_tap_ps))
let order_ok = gap_min_ps gt 0
let tap_ns = 1e9*(t_tap_f - t_tap_r)
let cm_ns = 1e9*(t_cm_f - t_cm_r)
let oos_ns = 1e9*(t_oos_f - t_oos_r)
let amp_ns = 1e9*(t_lat_r - t_amp_r)
let lat_delay_ns = 1e9*(t_lat_r - t_clk_f)
let slack_ns = 1e9*(2 - dutyv)*tc - lat_delay_ns - 2.0 - 0.3
let park_cm_ps = 1e12*(max(t_pcm, t_ptap) - t_pk_r)
let park_oos_ns = 1e9*(t_poos - t_pk_r)
let park_release_ps = 1e12*(t_prel - t_pk_f)
* the park vector, read just before the release: AZCM, AZTAP, AZOOS on, AMP, LAT off
let park_vector_errors = 0
if v_pcm lt h
  let park_vector_errors = park_vector_errors + 1
end
if v_ptap lt h
  let park_vector_errors = park_vector_errors + 1
end
if v_poos lt h
  let park_vector_errors = park_vector_errors + 1
end
if v_pamp gt h
  let park_vector_errors = park_vector_errors + 1
end
if v_plat gt h
  let park_vector_errors = park_vector_errors + 1
end
echo "cm_after_oos_ps = $&cm_after_oos_ps"
echo "store_ns = $&store_ns"
echo "gap_oos_tap_ps = $&gap_oos_tap_ps"
echo "gap_tap_amp_ps = $&gap_tap_amp_ps"
echo "gap_amp_tap_ps = $&gap_amp_tap_ps"
echo "gap_min_ps = $&gap_min_ps"
echo "order_ok = $&order_ok"
echo "tap_ns = $&tap_ns"
echo "cm_ns = $&cm_ns"
echo "oos_ns = $&oos_ns"
echo "amp_ns = $&amp_ns"
echo "lat_delay_ns = $&lat_delay_ns"
echo "slack_ns = $&slack_ns"
echo "park_cm_ps = $&park_cm_ps"
echo "park_oos_ns = $&park_oos_ns"
echo "park_release_ps = $&park_release_ps"
echo "park_vector_errors = $&park_vector_errors"
.endc
.end
