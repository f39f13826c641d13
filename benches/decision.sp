decision bench: valid decision time of one slice at 1 mV overdrive, after either history
* The specification, Part 3: time from the 50% point of the latch strobe at the slice to
* the decision passing 90% (rising) or 10% (falling) of VDDA in the correct direction,
* with the input 1 mV above and 1 mV below the slice's own threshold (found first by the
* same bisection as the offset bench), each after a full-scale conversion on the same
* side and after one on the opposite side; the worst of the four is printed.
* The SR latch holds D, so after a same-side history D is already at the answer and has
* no crossing to time (design-review case: the decision bench cannot time its same-side
* cases). So every case is timed at the latch's pre-SR node of the correct side (sn falls
* for a 1, rn for a 0; both reset high every cycle) crossing 10% of VDDA, plus the SR
* latch's own delay from that crossing to D's 90%/10%, measured in the opposite-side case
* of the same polarity, where D does toggle. D's level at the end of the compare slot is
* checked in all four cases; a wrong or missing decision counts in wrong_decisions and
* sets that case's time to a whole conversion period.
* Timeline: conversion 1 (compare edge tlat0) sees the history input, VIN then steps to
* V_th +/- 1 mV in the next auto-zero (slot 1), and conversion 2 (tlat0 + P) is timed.
.include benches/inc/slice_fixture.sp
* VIN = history value until tsw, then the test value (two DC sources switched by a ramp).
.param tsw={3*ts-t0+0.5n}
Vhist vh 0 dc 0.9
Vtest vt 0 dc 0.9
Vsw sw 0 pwl(0 0 {tsw} 0 {tsw+50p} 1)
Bin vin_src 0 V = v(vh)*(1 - v(sw)) + v(vt)*v(sw)

.control
* Vectors that outlive one analysis are made here, in the const plot, before the first
* one; measures are read at once, in their own plot. Every loop is bounded by count.
setplot const
let half = 0.5*vddv
let lo10 = 0.1*vddv
let hi90 = 0.9*vddv
let tj = tlat0 + 2*per + ts
let tstop = tj + 0.1n
let lo = 0.87
let hi = 0.93
let mid = 0
let n = 0
let dm = -1
let vth = 0
let vabove = 0
let vbelow = 0
let t1 = tlat0 + per
let tend = t1 + ts
let tstop2 = tend + 0.1n
let tpre_a = 0
let tpre_b = 0
let tpre_c = 0
let tpre_d = 0
let tsr_rise = 0
let tsr_fall = 0
let wa = 0
let wb = 0
let wc = 0
let wd = 0

* --- DC threshold: history = test input, judged at the third compare edge ---
while ((hi - lo) gt 0.04e-3) and (n lt 16)
  let mid = 0.5*(lo + hi)
  alter vhist dc = $&mid
  alter vtest dc = $&mid
  tran 20p $&tstop
  meas tran dm find v(d) at=$&tj
  if dm lt -0.5
    echo "decision: no decision read in the threshold search"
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
  echo "decision: the threshold search did not reach 0.05 mV"
  quit 1
end
let vth = 0.5*(lo + hi)
let vabove = vth + 1e-3
let vbelow = vth - 1e-3

* case A: history below (0.7 V), input 1 mV above: D toggles 0 -> 1
alter vhist dc = 0.7
alter vtest dc = $&vabove
tran 20p $&tstop2
meas tran a_pre when v(xs.xlat.sn)=$&lo10 fall=1 td=$&t1
meas tran a_d when v(d)=$&hi90 rise=1 td=$&t1
meas tran a_end find v(d) at=$&tend
let tpre_a = a_pre - t1
let tsr_rise = a_d - a_pre
if a_end lt hi90
  let wa = 1
end

* case B: history above (1.1 V), input 1 mV above: D already high (same side)
alter vhist dc = 1.1
alter vtest dc = $&vabove
tran 20p $&tstop2
meas tran b_pre when v(xs.xlat.sn)=$&lo10 fall=1 td=$&t1
meas tran b_end find v(d) at=$&tend
let tpre_b = b_pre - t1
if b_end lt hi90
  let wb = 1
end

* case C: history above (1.1 V), input 1 mV below: D toggles 1 -> 0
alter vhist dc = 1.1
alter vtest dc = $&vbelow
tran 20p $&tstop2
meas tran c_pre when v(xs.xlat.rn)=$&lo10 fall=1 td=$&t1
meas tran c_d when v(d)=$&lo10 fall=1 td=$&t1
meas tran c_end find v(d) at=$&tend
let tpre_c = c_pre - t1
let tsr_fall = c_d - c_pre
if c_end gt lo10
  let wc = 1
end

* case D: history below (0.7 V), input 1 mV below: D already low (same side)
alter vhist dc = 0.7
alter vtest dc = $&vbelow
tran 20p $&tstop2
meas tran dd_pre when v(xs.xlat.rn)=$&lo10 fall=1 td=$&t1
meas tran dd_end find v(d) at=$&tend
let tpre_d = dd_pre - t1
if dd_end gt lo10
  let wd = 1
end

setplot const
let ta = 1e9*(tpre_a + tsr_rise)
let tb = 1e9*(tpre_b + tsr_rise)
let tc = 1e9*(tpre_c + tsr_fall)
let tdd = 1e9*(tpre_d + tsr_fall)
* a case whose D ends wrong had no valid decision within the conversion
let tper = 1e9*per
if wa gt 0
  let ta = tper
end
if wb gt 0
  let tb = tper
end
if wc gt 0
  let tc = tper
end
if wd gt 0
  let tdd = tper
end
let wrong = wa + wb + wc + wd
let tdec_ns = max(max(ta, tb), max(tc, tdd))
let tsr_rise_ns = 1e9*tsr_rise
let tsr_fall_ns = 1e9*tsr_fall
let vth_offset_mv = 1e3*(vth - 0.9)
echo "vth_offset_mv = $&vth_offset_mv"
echo "tdec_above_opposite_ns = $&ta"
echo "tdec_above_same_ns = $&tb"
echo "tdec_below_opposite_ns = $&tc"
echo "tdec_below_same_ns = $&tdd"
echo "tsr_rise_ns = $&tsr_rise_ns"
echo "tsr_fall_ns = $&tsr_fall_ns"
echo "wrong_decisions = $&wrong"
echo "tdec_ns = $&tdec_ns"
.endc
.end
