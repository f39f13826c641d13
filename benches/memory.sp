memory bench: threshold shift of both slices of the pair after a full-scale sample (finding R1)
* For taps T1, T8 and T15 (0.725, 0.9, 1.075 V): the threshold after a full-scale sample
* below (0.7 V) and after one above (1.1 V), minus the threshold with no history (the same
* input in both conversions). Each threshold is a bisection to 0.05 mV or finer on the
* input of conversion 1, conversion 0 (from the park) carrying the history; VIN steps in
* the middle of conversion 1's slot 1 (auto-zero), when S_amp is open, and conversion 1's
* decision is judged at its capture edge (start of its slot 2). shift_mv is the largest
* |shift| of the six for slice A, shift_b_mv for slice B; th_t1_mv, th_t8_mv, th_t15_mv
* are slice A's thresholds with no history minus the tap, each with its sign.
* The design description's budget (section 4): memory <= 0.5 mV (the recovery-before-store order of section 3).
* The slice under test has its own tap at the test value and the pair's other taps one
* unit (25 mV) apart: slice A with TL, TA, TB = tap - 25 mV, tap, tap + 25 mV; slice B
* with TL, TA, TB = tap - 50 mV, tap - 25 mV, tap.
* Brackets, small where it is safe: with no history +/-10 mV around the tap (nine halvings
* to a final step d of 0.039 mV), with a history 64 d (2.5 mV) centred on the no-history
* result and on its grid (six halvings), so an unchanged threshold gives a shift of exactly
* zero and any shift is a whole number of steps d; a bracket holds only when trials at
* both its final ends have decided as expected, else the search is repeated once over
* +/-30 mV around the tap, and a search that still does not hold stops the bench.
.include benches/inc/pair_fixture.sp
* VIN = history value until tsw, then the test value (two DC sources switched by a ramp)
.param tsw={t1+per+0.5*ts}
Vhist vh 0 dc 0.9
Vtest vt 0 dc 0.9
Vsw sw 0 pwl(0 0 {tsw} 0 {tsw+50p} 1)
Bin vin_src 0 V = v(vh)*(1 - v(sw)) + v(vt)*v(sw)

.control
* Vectors that outlive one analysis are made here, in the const plot, before the first
* one (a vector first made after a tran lives in that tran's plot and is gone at the
* next); measures are read at once, in their own plot. Every loop is bounded by count.
setplot const
let half = 0.5*vddv
let tj = t1 + 2*per + ts
let tstop = tj + 0.1n
let kk = 0
let worst = 0
let worst_a = 0
let worst_b = 0
let taps = 0
let lo0 = 0
let d0 = 0
let lo = 0
let hi = 0
let mid = 0
let hv = 0
let n = 0
let tries = 0
let held = 0
let sawlo = 0
let sawhi = 0
let dm = -1
let th = 0
let th0 = 0
let sh = 0
let v1 = 0
let v2 = 0
let v3 = 0
let md = 0
foreach s a b
  let kk = kk + 1
  let worst = 0
  foreach k 1 8 15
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
    alter vtl dc = $&v1
    alter vta dc = $&v2
    alter vtb dc = $&v3
    * mode 0: no history; mode 1: history 0.7 V; mode 2: history 1.1 V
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
            let hv = 0.7
          end
          if md eq 2
            let hv = 1.1
          end
          alter vhist dc = $&hv
          alter vtest dc = $&mid
          tran 50p $&tstop
          let dm = -1
          meas tran dm find v(d$s) at=$&tj
          if dm lt -0.5
            echo "memory: no decision read (slice $s, tap T$k, history mode $mode)"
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
        echo "memory: slice $s at tap T$k, history mode $mode, does not flip within +/-30 mV"
        quit 1
      end
      if (hi - lo) gt 0.05e-3
        echo "memory: a threshold search did not reach 0.05 mV (slice $s, tap T$k)"
        quit 1
      end
      let th = 0.5*(lo + hi)
      if md eq 0
        let th0 = th
        let lo0 = lo
        let d0 = hi - lo
        let sh = 1e3*(th0 - taps)
        echo "th_{$s}_t{$k}_mv = $&sh"
      else
        let sh = 1e3*(th - th0)
        echo "shift_{$s}_t{$k}_h{$mode}_mv = $&sh"
        if abs(sh) gt worst
          let worst = abs(sh)
        end
      end
    end
    if kk eq 1
      let sh = 1e3*(th0 - taps)
      echo "th_t{$k}_mv = $&sh"
    end
  end
  if kk eq 1
    let worst_a = worst
  else
    let worst_b = worst
  end
end
echo "shift_mv = $&worst_a"
echo "shift_b_mv = $&worst_b"
.endc
.end
