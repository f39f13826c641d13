memory_reset bench: threshold shift of both slices after a full-scale sample cut by a reset
* Run with adc_phgen itself in the deck (benches/pair_run.py --real), since the park comes
* in mid-run: the phase lines follow the ideal logic's park and release (benches/inc/
* logic.sp, parameters trst and trel; the park follows RST_N's fall at trst + tcq, through
* the synchroniser's asynchronous clear, and the release at trel + tcq).
* Reset cases (design-review finding R4; design description, section 3): conversion 0
* samples a full-scale input (VIN 1.1 V, then 0.7 V), and RST_N is held low for one CLK
* period ts from
*   (a) trst = t1 + 3 ts - 0.1 ns - tcq: the phases park 0.1 ns before the CLK edge that
*       enters slot 0 of conversion 0, before that conversion's compare edge;
*   (b) trst = t1 + 2.5 ts - tcq: the phases park in the middle of slot 3 of conversion 0,
*       while the preamp holds the full-scale sample.
* RST_N rises at trst + ts; the two-flop synchroniser and the counter release the park
* into slot 1 at the third rising CLK edge after that (the edges lie at t1 + m ts), trel,
* which begins grid B: conversion n of grid B has slot 1 at trel + n P. VIN moves to the
* test value in the middle of grid B's first slot 1 (S_amp open), and the decision of grid
* B's conversion 1 is judged at its capture edge (trel + 2 P + ts).
* Each threshold is a bisection to 0.05 mV or finer on the test value; the no-history
* threshold of each case is measured in this deck with the same reset and the test value
* in conversion 0 as well. reset_shift_mv (slice A) and reset_shift_b_mv (slice B) are
* the largest |threshold - no-history threshold| over the taps, the two cases and the two
* histories (limit as the memory bench: 0.5 mV).
* Held reset with the clock stopped (design-review finding R4): after conversion 0 has
* sampled a full-scale input, the phases park in the middle of its slot 3 and stay parked
* for five conversion periods (the park's RC delay, about 3-4 ns, has long run out); the
* release into slot 1 at trel = t1 + 6 ts + 5 P. The first conversion of grid B, with VIN
* moved in its slot 1 to 2 mV above and 2 mV below the slice's own threshold (the case
* (b) no-history threshold, so a wrong decision is the reset's and not the slice's
* offset), must decide right at its capture edge (trel + P + ts), after either history:
* held_reset_wrong counts the wrong decisions of both slices (four cases a slice and tap).
* Taps: T8 (0.9 V) for slice A with TL, TA, TB = 0.875, 0.9, 0.925 V and for slice B with
* 0.85, 0.875, 0.9 V; the list of taps (foreach k) may take 1 and 15 as well.
* Brackets, small where it is safe: with no history +/-10 mV around the tap (nine halvings
* to a final step d of 0.039 mV), with a history 64 d (2.5 mV) centred on the no-history
* result and on its grid (six halvings), so an unchanged threshold gives a shift of exactly
* zero and any shift is a whole number of steps d; a bracket holds only when trials at
* both its final ends have decided as expected, else the search is repeated once over
* +/-30 mV around the tap, and a search that still does not hold stops the bench.
.include benches/inc/pair_fixture.sp
.csparam tcqv={tcq}
* VIN = history value until the middle of grid B's first slot 1, then the test value
Vhist vh 0 dc 0.9
Vtest vt 0 dc 0.9
Vsw sw 0 pwl(0 0 {trel+0.5*ts} 0 {trel+0.5*ts+50p} 1)
Bin vin_src 0 V = v(vh)*(1 - v(sw)) + v(vt)*v(sw)

.control
* Vectors that outlive one analysis are made here, in the const plot, before the first
* one (a vector first made after a tran lives in that tran's plot and is gone at the
* next); measures are read at once, in their own plot. alterparam and reset re-read the
* netlist, so the taps are set again after each reset. Every loop is bounded by count.
setplot const
let half = 0.5*vddv
let kk = 0
let rr = 0
let md = 0
let taps = 0
let v1 = 0
let v2 = 0
let v3 = 0
let trs = 0
let trn = 0
let m1 = 0
let trl = 0
let tj = 0
let tstop = 0
let lo0 = 0
let d0 = 0
let lo = 0
let hi = 0
let mid = 0
let hv = 0
let xv = 0
let n = 0
let tries = 0
let held = 0
let sawlo = 0
let sawhi = 0
let dm = -1
let th = 0
let th0 = 0
let thb = 0
let sh = 0
let worst = 0
let worst_a = 0
let worst_b = 0
let wrong_held = 0
let want = 0
foreach s a b
  let kk = kk + 1
  let worst = 0
  foreach k 8
    let taps = 0.7 + 0.025*$k
    if kk eq 1
      let v1 = taps - 0.025
      let v2 = taps
      let v3 = taps + 0.025
    else
      let v1 = taps - 0.05
      let v2 = taps - 0.025
      let v3 = taps
    end
    * --- the reset cases (a) and (b) ---
    let rr = 0
    foreach r a b
      let rr = rr + 1
      if rr eq 1
        let trs = t1 + 3*ts - 0.1n - tcqv
      else
        let trs = t1 + 2.5*ts - tcqv
      end
      * RST_N rises at trst + ts; the third rising CLK edge after it releases the park
      let trn = trs + ts
      let m1 = floor((trn - t1)/ts) + 1
      let trl = t1 + (m1 + 2)*ts
      let tj = trl + 2*per + ts
      let tstop = tj + 0.1n
      alterparam trst = $&trs
      alterparam trel = $&trl
      reset
      alter vtl dc = $&v1
      alter vta dc = $&v2
      alter vtb dc = $&v3
      * mode 0: no history; mode 1: history 1.1 V; mode 2: history 0.7 V
      foreach mode 0 1 2
        let md = $mode
        let held = 0
        let tries = 0
        while (held lt 1) and (tries lt 2)
          let lo = taps - 0.03
          let hi = taps + 0.03
          if tries eq 0
            let lo = taps - 0.01
            let hi = taps + 0.01
            if md gt 0
              let lo = lo0 - 32*d0
              let hi = lo0 + 32*d0
            end
          end
          let sawlo = 0
          let sawhi = 0
          let n = 0
          while ((hi - lo) gt 0.04e-3) and (n lt 16)
            let mid = 0.5*(lo + hi)
            let hv = mid
            if md eq 1
              let hv = 1.1
            end
            if md eq 2
              let hv = 0.7
            end
            alter vhist dc = $&hv
            alter vtest dc = $&mid
            tran 50p $&tstop
            let dm = -1
            meas tran dm find v(d$s) at=$&tj
            if dm lt -0.5
              echo "memory_reset: no decision read (slice $s, T$k, case $r, mode $mode)"
              quit 1
            end
            if dm gt half
              let hi = mid
              let sawhi = 1
            else
              let lo = mid
              let sawlo = 1
            end
            let n = n + 1
          end
          if (sawlo gt 0) and (sawhi gt 0)
            let held = 1
          end
          let tries = tries + 1
        end
        if held lt 1
          echo "memory_reset: slice $s, T$k, case $r, mode $mode does not flip within +/-30 mV"
          quit 1
        end
        if (hi - lo) gt 0.05e-3
          echo "memory_reset: a threshold search did not reach 0.05 mV (slice $s, T$k)"
          quit 1
        end
        let th = 0.5*(lo + hi)
        if md eq 0
          let th0 = th
          let lo0 = lo
          let d0 = hi - lo
          let sh = 1e3*(th0 - taps)
          echo "reset_th_{$s}_t{$k}_{$r}_mv = $&sh"
        else
          let sh = 1e3*(th - th0)
          echo "reset_shift_{$s}_t{$k}_{$r}_h{$mode}_mv = $&sh"
          if abs(sh) gt worst
            let worst = abs(sh)
          end
        end
      end
    end
    let thb = th0

    * --- held reset with the clock stopped: park from the middle of conversion 0's slot 3
    * for five conversion periods, then release; the first conversion of grid B judged ---
    let trs = t1 + 2.5*ts - tcqv
    let trl = t1 + 6*ts + 5*per
    let tj = trl + per + ts
    let tstop = tj + 0.1n
    alterparam trst = $&trs
    alterparam trel = $&trl
    reset
    alter vtl dc = $&v1
    alter vta dc = $&v2
    alter vtb dc = $&v3
    * cases: (history, test) = (1.1 V, below), (0.7 V, above), (0.7 V, below), (1.1 V, above)
    foreach c 1 2 3 4
      let hv = 1.1
      let xv = thb - 2e-3
      let want = 0
      if ($c eq 2) or ($c eq 4)
        let xv = thb + 2e-3
        let want = 1
      end
      if ($c eq 2) or ($c eq 3)
        let hv = 0.7
      end
      alter vhist dc = $&hv
      alter vtest dc = $&xv
      tran 50p $&tstop
      let dm = -1
      meas tran dm find v(d$s) at=$&tj
      if dm lt -0.5
        echo "memory_reset: no decision read in the held-reset case $c (slice $s, T$k)"
        quit 1
      end
      if ((dm gt half) and (want lt 1)) or ((dm lt half) and (want gt 0))
        let wrong_held = wrong_held + 1
        echo "memory_reset: held reset, slice $s, T$k, case $c: wrong decision"
      end
    end
  end
  if kk eq 1
    let worst_a = worst
  else
    let worst_b = worst
  end
end
echo "reset_shift_mv = $&worst_a"
echo "reset_shift_b_mv = $&worst_b"
echo "held_reset_wrong = $&wrong_held"
.endc
.end
