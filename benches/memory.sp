memory bench: threshold shift after a full-scale sample (design-review finding R1)
* For taps T1, T8 and T15 (0.725, 0.9, 1.075 V): the threshold after a full-scale sample
* below (0.7 V) and after one above (1.1 V), minus the threshold with no history (the same
* input in both conversions). Each threshold is a bisection to 0.05 mV or finer on the
* input of conversion 2, conversion 1 carrying the history; VIN steps in conversion 2's
* auto-zero (slot 1), when S_amp is open. shift_mv is the largest |shift| of the six.
* The plan's budget: memory <= 0.5 mV (the recovery-before-store order of section 3).
.include benches/inc/slice_fixture.sp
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
let tj = tlat0 + per + ts
let tstop = tj + 0.1n
let worst = 0
let taps = 0
let lo = 0
let hi = 0
let mid = 0
let hv = 0
let n = 0
let dm = -1
let th = 0
let th0 = 0
let sh = 0
foreach k 1 8 15
  let taps = 0.7 + 0.025*$k
  alter vtap dc = $&taps
  * mode 0: no history; mode 1: history 0.7 V; mode 2: history 1.1 V
  foreach mode 0 1 2
    let lo = taps - 0.03
    let hi = taps + 0.03
    let n = 0
    while ((hi - lo) gt 0.04e-3) and (n lt 16)
      let mid = 0.5*(lo + hi)
      let hv = mid
      if $mode eq 1
        let hv = 0.7
      end
      if $mode eq 2
        let hv = 1.1
      end
      alter vhist dc = $&hv
      alter vtest dc = $&mid
      tran 20p $&tstop
      meas tran dm find v(d) at=$&tj
      if dm lt -0.5
        echo "memory: no decision read"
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
      echo "memory: a threshold search did not reach 0.05 mV"
      quit 1
    end
    let th = 0.5*(lo + hi)
    if $mode eq 0
      let th0 = th
    else
      let sh = 1e3*(th - th0)
      echo "shift_t{$k}_h{$mode}_mv = $&sh"
      if abs(sh) gt worst
        let worst = abs(sh)
      end
    end
  end
end
echo "shift_mv = $&worst"
.endc
.end
