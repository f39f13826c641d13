offset bench: residual input offset of both slices of the pair after auto-zero
* The specification, Part 3: V_th - V_tap with the tap held at 0.9 V, V_th the DC input at
* which the slice's decision flips, by bisection to 0.05 mV or finer, with at least two
* full conversions after each change of the input: each trial is a new transient from the
* park with the new input (conversions 0 and 1 after the release both see it) and the
* decision of conversion 1 is judged at its capture edge (start of its slot 2).
* The bracket is +/-10 mV (+/-30 mV if the decision does not flip inside it), halved to
* 0.04 mV or less (nine steps); an end is simulated only if the search never left it.
* Slice A is searched with TA at 0.9 V (TL 0.875, TB 0.925 V), then slice B with TB at
* 0.9 V (TA 0.875, TL 0.85 V), in one run, so under mismatch both slices of one sample are
* measured. Prints vos_mv (slice A, the specification's figure) and vos_b_mv (slice B),
* each with its sign, and vos_worst_mv, the larger |vos| of the two.
.include benches/inc/pair_fixture.sp
Vin vin_src 0 dc 0.9

.control
* Vectors that outlive one analysis are made here, in the const plot, before the first
* one (a vector first made after a tran lives in that tran's plot and is gone at the
* next); measures are read at once, in their own plot. Every loop is bounded by count.
setplot const
let half = 0.5*vddv
let lo = 0
let hi = 0
let mid = 0
let vv = 0
let n = 0
let dm = -1
let ok = 1
let vos = 0
let vos_a = 0
let vos_b = 0
let tj = t1 + 2*per + ts
let tstop = tj + 0.1n
let w = 0
let tries = 0
let k = 0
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
  * the bracket: +/-10 mV (about ten sigma). The bisection tests only midpoints; an end of
  * the bracket that the search never left is tested at the end (it must decide as
  * expected), and if it does not, the search is run again once in +/-30 mV, so a flip
  * outside the bracket is never read as one at its edge
  let ok = 0
  let w = 0.01
  let tries = 0
  while (ok lt 1) and (tries lt 2)
    let ok = 1
    let lo = -w
    let hi = w
    let n = 0
    while ((hi - lo) gt 0.04e-3) and (n lt 16)
      let mid = 0.5*(lo + hi)
      let vv = 0.9 + mid
      alter vin dc = $&vv
      tran 50p $&tstop
      let dm = -1
      meas tran dm find v(d$s) at=$&tj
      if dm lt -0.5
        echo "offset: no decision read at trial $&n of slice $s"
        quit 1
      end
      if dm gt half
        let hi = mid
      else
        let lo = mid
      end
      let n = n + 1
    end
    if lo le -w
      let vv = 0.9 - w
      alter vin dc = $&vv
      tran 50p $&tstop
      meas tran d_lo find v(d$s) at=$&tj
      if d_lo ge half
        let ok = 0
      end
    end
    if hi ge w
      let vv = 0.9 + w
      alter vin dc = $&vv
      tran 50p $&tstop
      meas tran d_hi find v(d$s) at=$&tj
      if d_hi le half
        let ok = 0
      end
    end
    if ok lt 1
      let w = 0.03
    end
    let tries = tries + 1
  end
  if ok lt 1
    echo "offset: slice $s does not flip between -30 mV and +30 mV"
    quit 1
  end
  if (hi - lo) gt 0.05e-3
    echo "offset: the bisection of slice $s did not reach 0.05 mV"
    quit 1
  end
  let vos = 1e3*0.5*(lo + hi)
  if k eq 1
    let vos_a = vos
  else
    let vos_b = vos
  end
end
echo "vos_mv = $&vos_a"
echo "vos_b_mv = $&vos_b"
let vos_worst = max(abs(vos_a), abs(vos_b))
echo "vos_worst_mv = $&vos_worst"
echo "bisection_steps = $&n"
.endc
.end
