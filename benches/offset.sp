offset bench: residual input offset of one slice after auto-zero
* The specification, Part 3: V_th - V_tap with the tap at 0.9 V, V_th the DC input at which
* the decision flips, by bisection to 0.05 mV or finer, with at least two full conversions
* after each change of the input (each trial starts from a settled auto-zero at the new
* input and the third decision is judged, the two before it being whole conversions).
* Prints vos_mv with its sign. Under mismatch each sample is one slice.
.include benches/inc/slice_fixture.sp
Vin vin_src 0 dc 0.9

.control
* Vectors that outlive one analysis are made here, in the const plot, before the first
* one (a vector first made after a tran lives in that tran's plot and is gone at the
* next); measures are read at once, in their own plot. Every loop is bounded by count.
setplot const
let half = 0.5*vddv
let vtap = 0.9
let lo = -0.03
let hi = 0.03
let mid = 0
let vv = 0
let n = 0
let dm = -1
let ok = 1
let tj = tlat0 + 2*per + ts
let tstop = tj + 0.1n
* both ends must decide as expected, else the search is void
alter vin dc = 0.87
tran 20p $&tstop
meas tran d_lo find v(d) at=$&tj
if d_lo ge half
  let ok = 0
end
alter vin dc = 0.93
tran 20p $&tstop
meas tran d_hi find v(d) at=$&tj
if d_hi le half
  let ok = 0
end
if ok lt 1
  echo "offset: the decision does not flip between -30 mV and +30 mV"
  quit 1
end
while ((hi - lo) gt 0.04e-3) and (n lt 16)
  let mid = 0.5*(lo + hi)
  let vv = vtap + mid
  alter vin dc = $&vv
  tran 20p $&tstop
  meas tran dm find v(d) at=$&tj
  if dm lt -0.5
    echo "offset: no decision read at trial $&n"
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
  echo "offset: the bisection did not reach 0.05 mV"
  quit 1
end
let vos_mv = 1e3*0.5*(lo + hi)
echo "vos_mv = $&vos_mv"
echo "bisection_steps = $&n"
.endc
.end
