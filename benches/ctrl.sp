ctrl bench: adc_ctrl (synthesised kit cells) at transistor level, 100 MS/s
* The conversion-control logic of the design description (sections 2-3) from its
* generated netlist. Slots: 0 compare (LATR rises at CLK's fall in the slot), 1 auto-zero
* (LATR falls at CLK's fall), 2 auto-zero with offset storage, 3 amplify.
* CLK 400 MHz (2.5 ns, 50% duty, 50 ps edges); RST_N low for the first two CLK periods;
* d[15:1] from PWL sources, one thermometer code a conversion, changed 0.5 ns after the
* compare edge (CLK's fall in slot 0) as the slices' SR latches would; 10 fF on every
* output. The sign-off command supplies the models and the kit's standard cells.
* Figures:
*   phase_errors  wrong levels of azr, oosr, ampr, latr and park (at VDD/2), sampled 0.1 ns
*                 before each CLK edge, in both halves of every slot from t = 0 to 8
*                 conversions after release (73 samples), plus the times ampr and azr are
*                 both above VDD/2 (overlap events, any instant), plus window_misses
*   window_misses edges below that did not cross VDD/2 inside their 2 ns window
*   code_errors   dout at the middle of each expected dvalid pulse against the code
*                 decided at the compare edge 4.5 CLK periods earlier (the RTL's latency),
*                 7 conversions
*   dvalid_pulses rises of dvalid through VDD/2 over the whole run (7 expected)
*   p_ctrl_uw     mean VDDD power over 8 whole conversions after release
*   c_clk_ff      CLK pin load, from the charge of one rising edge
*   p_clkpin_uw   power a clock driver spends on that load at 400 MHz (not in p_ctrl_uw)
*   ovl_ps        total time ampr and azr are both above VDD/2
*   gap_min_ps    smallest gap between one of ampr, azr falling and the other rising
*                 through VDD/2 at the handovers (negative: overlap); the least of
*   gap_amp_ps    azr falling to ampr rising at the slot-3 edges (ampr's interlock)
*   gap_az_ps     ampr falling to azr rising at the slot-1 edges
*   lat_dly_ps    largest delay from CLK's fall to a LATR edge (50% to 50%), 7 rises and
*                 7 falls
*   amp_lat_ns    least time from AMPR's rise to LATR's rise (AMP before the compare edge)
*   park_dly_ps   CLK's rise that enters slot 1 after release to PARK's fall
.include cells/adc_ctrl.spice

* Supplies and clock. CLK rise m (50% point) at 1.275 ns + m * 2.5 ns, fall m at
* 2.525 ns + m * 2.5 ns.
Vdd vddd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 1.25n 50p 50p 1.2n 2.5n)
* Release at 5 ns, between rises 1 and 2: the synchroniser passes it at rise 3 and
* rise 4 (11.275 ns) enters slot 1 and clears PARK; slot 0 starts at rises 7, 11, 15, ...
* and the compare edges are the falls 7, 11, 15, ... (20.025 ns + 10 ns j).
Vrst rst_n 0 pwl(0 0 5n 0 5.05n {vdd})

* Thermometer codes: 5 before the first compare edge (a stale decision from before
* reset), then 10, 15, 0, 10, 15, 0, ... from 0.5 ns after each compare edge (20.5 ns +
* 10 ns j). dn1 drives D1-D5 (ones in codes 5, 10, 15), dn2 D6-D10 (codes 10, 15), dn3
* D11-D15 (code 15).
Vg1 dn1 0 pwl(0 {vdd} 40.50n {vdd} 40.55n 0 50.50n 0 50.55n {vdd}
+ 70.50n {vdd} 70.55n 0 80.50n 0 80.55n {vdd})
Vg2 dn2 0 pwl(0 0 20.50n 0 20.55n {vdd} 40.50n {vdd} 40.55n 0 50.50n 0 50.55n {vdd}
+ 70.50n {vdd} 70.55n 0 80.50n 0 80.55n {vdd})
Vg3 dn3 0 pwl(0 0 30.50n 0 30.55n {vdd} 40.50n {vdd} 40.55n 0
+ 60.50n 0 60.55n {vdd} 70.50n {vdd} 70.55n 0 90.50n 0 90.55n {vdd})

Xdut vddd 0 clk rst_n dn1 dn1 dn1 dn1 dn1 dn2 dn2 dn2 dn2 dn2 dn3 dn3 dn3 dn3 dn3
+ azr oosr ampr latr park dout0 dout1 dout2 dout3 dvalid adc_ctrl

* Light loads: the phase generator's inputs and the output port.
Cazr azr 0 10f
Coosr oosr 0 10f
Campr ampr 0 10f
Clatr latr 0 10f
Cpark park 0 10f
Cd0 dout0 0 10f
Cd1 dout1 0 10f
Cd2 dout2 0 10f
Cd3 dout3 0 10f
Cdv dvalid 0 10f

* KLU: the same figures as the default solver in 74% of its time (tt_27C_1v80, side by
* side: 93 s against 126 s, on the netlist of the one-stage encoder; the netlist of the
* three-stage encoder with its 56 flops and clock gates takes 226 s with KLU, to 95 ns).
* Device bypass (a device whose terminal voltages moved less than the tolerances is not
* evaluated again): the same checks and printed delays at tt_27C_1v80 in 86 s against
* 120 s on a 50 ps step, the logic's power 0.7% apart (hand runs side by side,
* 2026-12-24); on the 20 ps step, phase_errors 0 at ss_0C_1v70 with LATR at 1.145 ns
.options klu bypass=1

.control
save v(vddd) v(clk) v(azr) v(oosr) v(ampr) v(latr) v(park) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) i(vdd) i(vclk)
* to 95 ns: the last dvalid pulse (rise 36, 91.275 ns) and its code sample 1.25 ns later.
* The 20 ps step ceiling stays: a 50 ps one printed LATR's edge 20-55 ps late and failed
* the phase check at ss_0C_1v70, where LATR rises 5 ps before the bench reads it (CI run of
* commit 3cad2c2, 2026-12-24; doc/failures.md)
tran 5p 95n 0 20p
* Everything below reads a copy on a uniform 5 ps grid (linearize), by index, so no
* measure can fail and none prints. Comparisons are written gt, lt, eq, ne, le: '>' on a
* control line would be a redirection.
linearize
let tstep = time[1] - time[0]
let npt = length(time)
let vdd_v = v(vddd)[0]
let vh = vdd_v / 2

* -- phases, sampled 0.1 ns before each CLK edge: late in the high half of the slot after
* rise m (h = 0, at 2.425 ns + 2.5 ns m) and late in its low half (h = 1, at 3.675 ns +
* 2.5 ns m); m = -1 is the low half before the first rise. The slot after rise m is the
* park for m <= 3, else (m - 3) mod 4. LATR is high in the low half of slot 0 and the high
* half of slot 1, except the first slot 1 after release (no compare edge before it).
let perr = 0
let m = -1
while m le 35
  let h = 0
  if m lt 0
    let h = 1
  end
  while h le 1
    let k = floor((2.425n + 2.5n * m + 1.25n * h) / tstep + 0.5)
    let e_az = 1
    let e_oo = 0
    let e_am = 0
    let e_la = 0
    let e_pk = 1
    if m gt 3
      let s = m - 3 - 4 * floor((m - 3) / 4)
      let e_az = (s eq 1) or (s eq 2)
      let e_oo = s eq 2
      let e_am = (s eq 3) or (s eq 0)
      let e_la = ((h eq 0) and (s eq 1) and (m gt 4)) or ((h eq 1) and (s eq 0))
      let e_pk = 0
    end
    let perr = perr + ((v(azr)[k] gt vh) ne e_az) + ((v(oosr)[k] gt vh) ne e_oo)
    let perr = perr + ((v(ampr)[k] gt vh) ne e_am) + ((v(latr)[k] gt vh) ne e_la)
    let perr = perr + ((v(park)[k] gt vh) ne e_pk)
    let h = h + 1
  end
  let m = m + 1
end

* -- ampr and azr both above VDD/2 at any instant: the number of such events (rises of
* the 0/1 overlap vector: the positive part of its derivative times the step, summed) and
* their total length.
let both = (v(azr) gt vh) and (v(ampr) gt vh)
let ovl_ps = mean(both) * npt * tstep * 1e12
let dboth = deriv(both) * tstep
let nov = floor(mean((dboth gt 0) * dboth) * npt + 0.5)
let phase_errors = perr + nov

* Edge times below are read in windows of 2 ns from 0.2 ns before a CLK edge (each line
* changes at most once in one): the crossing time of a falling line is the window start plus
* its samples above VDD/2, of a rising one its samples below. A line that does not cross
* inside its window (starts or ends on the wrong side) counts in window_misses, which adds
* to phase_errors, so that no edge time is read from a window that missed it. (Windows of
* 1 ns, 0.8 ns after the edge, missed AZR's and AMPR's edges and LATR's at the ss corners.)
let wl = floor(2n / tstep)
let wmiss = 0

* Handover gaps: at slot 0->1 ampr falls and azr rises, at slot 2->3 azr falls and ampr
* rises.
let gap_amp_ps = 1e6
let gap_az_ps = 1e6
let m = 6
while m le 34
  let i0 = floor((1.275n + 2.5n * m - 0.2n) / tstep)
  let i1 = i0 + wl
  let az_w = v(azr)[i0,i1]
  let am_w = v(ampr)[i0,i1]
  let nw = length(az_w)
  let hi_az = mean(az_w gt vh) * nw
  let hi_am = mean(am_w gt vh) * nw
  if (m - 4 * floor(m / 4)) eq 0
    let wmiss = wmiss + (az_w[0] gt vh) + (az_w[nw - 1] lt vh) + (am_w[0] lt vh) + (am_w[nw - 1] gt vh)
    let gap = ((nw - hi_az) - hi_am) * tstep * 1e12
    if gap lt gap_az_ps
      let gap_az_ps = gap
    end
  else
    let wmiss = wmiss + (az_w[0] lt vh) + (az_w[nw - 1] gt vh) + (am_w[0] gt vh) + (am_w[nw - 1] lt vh)
    let gap = ((nw - hi_am) - hi_az) * tstep * 1e12
    if gap lt gap_amp_ps
      let gap_amp_ps = gap
    end
  end
  let m = m + 2
end
let gap_min_ps = gap_amp_ps
if gap_az_ps lt gap_min_ps
  let gap_min_ps = gap_az_ps
end

* -- LATR's edges against CLK's falls 7, 8, 11, 12, ... (rise at a fall in slot 0, fall
* at the next fall, in slot 1), and AMPR's rise (rise 6, 10, ...) to LATR's rise.
let lat_dly_ps = -1e6
let amp_lat_ns = 1e6
let j = 0
while j le 6
  let tf = 2.525n + 2.5n * (7 + 4 * j)
  let i0 = floor((tf - 0.2n) / tstep)
  let i1 = i0 + wl
  let w = v(latr)[i0,i1]
  let nw = length(w)
  let wmiss = wmiss + (w[0] gt vh) + (w[nw - 1] lt vh)
  let t_lr = i0 * tstep + (nw - mean(w gt vh) * nw) * tstep
  let dly = (t_lr - tf) * 1e12
  if dly gt lat_dly_ps
    let lat_dly_ps = dly
  end
  let i0 = floor((tf + 2.5n - 0.2n) / tstep)
  let i1 = i0 + wl
  let w = v(latr)[i0,i1]
  let wmiss = wmiss + (w[0] lt vh) + (w[nw - 1] gt vh)
  let dly = (i0 * tstep + mean(w gt vh) * nw * tstep - tf - 2.5n) * 1e12
  if dly gt lat_dly_ps
    let lat_dly_ps = dly
  end
  let tr = 1.275n + 2.5n * (6 + 4 * j)
  let i0 = floor((tr - 0.2n) / tstep)
  let i1 = i0 + wl
  let w = v(ampr)[i0,i1]
  let wmiss = wmiss + (w[0] gt vh) + (w[nw - 1] lt vh)
  let t_ar = i0 * tstep + (nw - mean(w gt vh) * nw) * tstep
  if (t_lr - t_ar) * 1e9 lt amp_lat_ns
    let amp_lat_ns = (t_lr - t_ar) * 1e9
  end
  let j = j + 1
end

* -- PARK's fall after rise 4 (11.275 ns), the edge that enters slot 1.
let i0 = floor((11.275n - 0.2n) / tstep)
let i1 = i0 + wl
let w = v(park)[i0,i1]
let nw = length(w)
let wmiss = wmiss + (w[0] lt vh) + (w[nw - 1] gt vh)
let park_dly_ps = (i0 * tstep + mean(w gt vh) * nw * tstep - 11.275n) * 1e12
let window_misses = wmiss
let phase_errors = phase_errors + wmiss

* -- dvalid rises through VDD/2 over the whole run.
let dv = v(dvalid) gt vh
let ddv = deriv(dv) * tstep
let dvalid_pulses = floor(mean((ddv gt 0) * ddv) * npt + 0.5)

* -- codes: the expected dvalid pulses follow rises 12, 16, ... (31.275 ns + 10 ns j), 4.5
* periods after the compare edges, and are sampled 1.25 ns later; conversion j carries code
* 10, 15, 0 for j mod 3 = 0, 1, 2.
let cerr = 0
let j = 0
while j le 6
  let k = floor((32.525n + 10n * j) / tstep + 0.5)
  let code = (v(dout0)[k] gt vh) + 2 * (v(dout1)[k] gt vh)
  let code = code + 4 * (v(dout2)[k] gt vh) + 8 * (v(dout3)[k] gt vh)
  let jm = j - 3 * floor(j / 3)
  let ecode = 10 * (jm eq 0) + 15 * (jm eq 1)
  let cerr = cerr + ((code ne ecode) or (v(dvalid)[k] lt vh))
  let j = j + 1
end
let code_errors = cerr

* -- power over 8 whole conversions from the first slot-1 edge (11.275 ns).
let k0 = floor(11.275n / tstep + 0.5)
let k1 = floor(91.275n / tstep + 0.5)
let p_ctrl_uw = -mean(i(vdd)[k0,k1]) * vdd_v * 1e6
* The CLK pin's load, charged by the bench's ideal source, is not in p_ctrl_uw: its charge
* over one rising edge gives the power a clock driver would draw from its supply.
let k0 = floor(51.175n / tstep + 0.5)
let k1 = floor(51.875n / tstep + 0.5)
let q_clk = -mean(i(vclk)[k0,k1]) * (k1 - k0 + 1) * tstep
let c_clk_ff = q_clk / vdd_v * 1e15
let p_clkpin_uw = q_clk * vdd_v * 400e6 * 1e6

echo "phase_errors = $&phase_errors"
echo "code_errors = $&code_errors"
echo "dvalid_pulses = $&dvalid_pulses"
echo "p_ctrl_uw = $&p_ctrl_uw"
echo "p_clkpin_uw = $&p_clkpin_uw"
echo "c_clk_ff = $&c_clk_ff"
echo "ovl_ps = $&ovl_ps"
echo "window_misses = $&window_misses"
echo "gap_min_ps = $&gap_min_ps"
echo "gap_amp_ps = $&gap_amp_ps"
echo "gap_az_ps = $&gap_az_ps"
echo "lat_dly_ps = $&lat_dly_ps"
echo "amp_lat_ns = $&amp_lat_ns"
echo "park_dly_ps = $&park_dly_ps"
.endc
.end
