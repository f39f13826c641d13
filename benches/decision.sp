decision bench: valid decision time of both slices of the pair at 1 mV, after either history
* The specification, Part 3: time from the 50% point of the latch strobe at the slice
* (v(lat)) to the slice's decision passing 90% (rising) or 10% (falling) of VDDA in the
* correct direction, with the input 1 mV above and 1 mV below the slice's own threshold
* (found first by the same bisection as the offset bench, to 0.05 mV or finer), each after
* a full-scale conversion on the same side and after one on the opposite side; the worst
* of the four is printed.
* The SR latch holds D, so after a same-side history D is already at the answer and has
* no crossing to time (design-review case: the decision bench cannot time its same-side
* cases). So every case is timed at the latch's pre-SR node of the correct side (sn falls
* for a 1, rn for a 0; both reset high every cycle) crossing 10% of VDDA, plus the SR
* latch's own delay from that crossing to D's 90%/10%, measured in the opposite-side case
* of the same polarity, where D does toggle. D's level at the capture edge of the timed
* conversion is checked in all four cases; a wrong or missing decision counts in the
* wrong-decision count and sets that case's time to a whole conversion period.
* Timeline: conversion 0 (from the park) sees the history input (0.7 or 1.1 V); VIN steps
* to V_th +/- 1 mV in the middle of conversion 1's slot 1 (auto-zero, S_amp open), and
* conversion 1 is timed from its own LAT edge, read on v(lat) near tlatr0 + P.
* Slice A is measured with TA at 0.9 V (TL 0.875, TB 0.925 V), then slice B with TB at
* 0.9 V (TA 0.875, TL 0.85 V), in one run: tdec_ns and wrong_decisions are slice A's,
* tdec_b_ns and wrong_decisions_b slice B's.
.include benches/inc/pair_fixture.sp
* VIN = history value until tsw, then the test value (two DC sources switched by a ramp)
.param tsw={t1+per+0.5*ts}
Vhist vh 0 dc 0.9
Vtest vt 0 dc 0.9
Vsw sw 0 pwl(0 0 {tsw} 0 {tsw+50p} 1)
Bin vin_src 0 V = v(vh)*(1 - v(sw)) + v(vt)*v(sw)
* The pre-SR nodes of both slices, copied to top-level probes that the control section
* indexes by slice (benches/pair_run.py renames the schematic names for the extracted pair)
Bpsa psn_a 0 V = v(xp.xsa.xlat.sn)
Bpra prn_a 0 V = v(xp.xsa.xlat.rn)
Bpsb psn_b 0 V = v(xp.xsb.xlat.sn)
Bprb prn_b 0 V = v(xp.xsb.xlat.rn)

.control
* Vectors that outlive one analysis are made here, in the const plot, before the first
* one (a vector first made after a tran lives in that tran's plot and is gone at the
* next); measures are read at once, in their own plot. A crossing is measured only after
* a measure that cannot fail (min, find at) has shown it exists, so no measure fails.
* Every loop is bounded by count.
setplot const
let half = 0.5*vddv
let lo10 = 0.1*vddv
let hi90 = 0.9*vddv
* capture edge of conversion 1 (start of its slot 2, in conversion 2)
let tj = t1 + 2*per + ts
let tstop = tj + 0.1n
* LAT of conversion 1 is searched from the start of its slot 0
let tlw = t1 + per + 3*ts
let tper = 1e9*per
let lo = 0
let hi = 0
let mid = 0
let vv = 0
let n = 0
let w = 0
let tries = 0
let ok = 1
let vth = 0
let vabove = 0
let vbelow = 0
let k = 0
let c = 0
let hv = 0
let xv = 0
let up = 0
let tl = 0
let tpre = 0
let dend = 0
let pmin = 0
let tsr_rise = 0
let tsr_fall = 0
let have_rise = 0
let have_fall = 0
* per case (1: above after below, 2: above after above, 3: below after above,
* 4: below after below): pre-SR time and wrong flag
let tp1 = 0
let tp2 = 0
let tp3 = 0
let tp4 = 0
let wr1 = 0
let wr2 = 0
let wr3 = 0
let wr4 = 0
let tcase = 0
let tworst = 0
let wrong = 0
let tdec_a = 0
let tdec_b = 0
let wrong_a = 0
let wrong_b = 0
let vth_a = 0
let vth_b = 0
foreach s a b
  let k = k + 1
  if k eq 1
    alter vtl dc = 0.875
    alter vta dc = 0.9
    alter vtb dc = 0.925
  else
    alter vtl dc = 0.85
    alter vta dc = 0.875
    alter vtb dc = 0.9
  end

  * --- the slice's threshold: the offset bench's bisection (constant input from the
  * park, conversion 1 judged at its capture edge); +/-10 mV, widened once to +/-30 mV
  * if the decision does not flip inside it; both ends must decide as expected ---
  let ok = 0
  let w = 0.01
  let tries = 0
  while (ok lt 1) and (tries lt 2)
    let ok = 1
    let vv = 0.9 - w
    alter vhist dc = $&vv
    alter vtest dc = $&vv
    tran 50p $&tstop
    meas tran d_lo find v(d$s) at=$&tj
    if d_lo ge half
      let ok = 0
    end
    let vv = 0.9 + w
    alter vhist dc = $&vv
    alter vtest dc = $&vv
    tran 50p $&tstop
    meas tran d_hi find v(d$s) at=$&tj
    if d_hi le half
      let ok = 0
    end
    if ok lt 1
      let w = 0.03
    end
    let tries = tries + 1
  end
  if ok lt 1
    echo "decision: slice $s does not flip between -30 mV and +30 mV"
    quit 1
  end
  let lo = 0.9 - w
  let hi = 0.9 + w
  let n = 0
  while ((hi - lo) gt 0.04e-3) and (n lt 16)
    let mid = 0.5*(lo + hi)
    alter vhist dc = $&mid
    alter vtest dc = $&mid
    tran 50p $&tstop
    let dm = -1
    meas tran dm find v(d$s) at=$&tj
    if dm lt -0.5
      echo "decision: no decision read in the threshold search of slice $s"
      quit 1
    end
    if dm gt half
      let hi = mid
    else
      let lo = mid
    end
    let n = n + 1
  end
  if (hi - lo) gt 0.05e-3
    echo "decision: the threshold search of slice $s did not reach 0.05 mV"
    quit 1
  end
  let vth = 0.5*(lo + hi)
  let vabove = vth + 1e-3
  let vbelow = vth - 1e-3

  * --- the four cases; the opposite-side ones (1 and 3) first, for the SR delays ---
  let have_rise = 0
  let have_fall = 0
  let c = 0
  foreach cs 1 3 2 4
    let c = $cs
    let up = 1
    let hv = 0.7
    let xv = vabove
    if c eq 2
      let hv = 1.1
    end
    if c eq 3
      let up = 0
      let hv = 1.1
      let xv = vbelow
    end
    if c eq 4
      let up = 0
      let xv = vbelow
    end
    alter vhist dc = $&hv
    alter vtest dc = $&xv
    tran 10p $&tstop
    meas tran tl when v(lat)=$&half rise=1 td=$&tlw
    meas tran dend find v(d$s) at=$&tj
    let tpre = -1
    if up gt 0
      meas tran pmin min v(psn_$s) from=$&tlw to=$&tj
      if (pmin lt lo10) and (dend gt hi90)
        meas tran tx when v(psn_$s)=$&lo10 fall=1 td=$&tlw
        let tpre = tx - tl
        if c eq 1
          meas tran tdq when v(d$s)=$&hi90 rise=1 td=$&tlw
          let tsr_rise = tdq - tx
          let have_rise = 1
        end
      end
    else
      meas tran pmin min v(prn_$s) from=$&tlw to=$&tj
      if (pmin lt lo10) and (dend lt lo10)
        meas tran tx when v(prn_$s)=$&lo10 fall=1 td=$&tlw
        let tpre = tx - tl
        if c eq 3
          meas tran tdq when v(d$s)=$&lo10 fall=1 td=$&tlw
          let tsr_fall = tdq - tx
          let have_fall = 1
        end
      end
    end
    * a case without a right decision (no pre-SR fall or D wrong at capture) is wrong
    if c eq 1
      let tp1 = tpre
    end
    if c eq 2
      let tp2 = tpre
    end
    if c eq 3
      let tp3 = tpre
    end
    if c eq 4
      let tp4 = tpre
    end
  end
  setplot const
  * the same-side cases borrow the SR delay of the opposite-side case of their polarity;
  * without it (that case wrong), the polarity's cases count a whole period
  let wr1 = (tp1 lt 0) or (have_rise lt 1)
  let wr2 = (tp2 lt 0)
  let wr3 = (tp3 lt 0) or (have_fall lt 1)
  let wr4 = (tp4 lt 0)
  let wrong = wr1 + wr2 + wr3 + wr4
  let tworst = 0
  let tcase = tper
  if (wr1 lt 1)
    let tcase = 1e9*(tp1 + tsr_rise)
  end
  let tworst = max(tworst, tcase)
  echo "tdec_{$s}_above_opposite_ns = $&tcase"
  let tcase = tper
  if (wr2 lt 1) and (have_rise gt 0)
    let tcase = 1e9*(tp2 + tsr_rise)
  end
  let tworst = max(tworst, tcase)
  echo "tdec_{$s}_above_same_ns = $&tcase"
  let tcase = tper
  if (wr3 lt 1)
    let tcase = 1e9*(tp3 + tsr_fall)
  end
  let tworst = max(tworst, tcase)
  echo "tdec_{$s}_below_opposite_ns = $&tcase"
  let tcase = tper
  if (wr4 lt 1) and (have_fall gt 0)
    let tcase = 1e9*(tp4 + tsr_fall)
  end
  let tworst = max(tworst, tcase)
  echo "tdec_{$s}_below_same_ns = $&tcase"
  let tcase = 1e9*tsr_rise
  echo "tsr_{$s}_rise_ns = $&tcase"
  let tcase = 1e9*tsr_fall
  echo "tsr_{$s}_fall_ns = $&tcase"
  if k eq 1
    let tdec_a = tworst
    let wrong_a = wrong
    let vth_a = 1e3*(vth - 0.9)
  else
    let tdec_b = tworst
    let wrong_b = wrong
    let vth_b = 1e3*(vth - 0.9)
  end
end
echo "vth_offset_mv = $&vth_a"
echo "vth_offset_b_mv = $&vth_b"
echo "wrong_decisions = $&wrong_a"
echo "wrong_decisions_b = $&wrong_b"
echo "tdec_ns = $&tdec_a"
echo "tdec_b_ns = $&tdec_b"
.endc
.end
