pairgain bench: loop gain A k k2 of both slices of the pair, in the slice itself
* The gain from the input to the latch: VIN 3 mV below and 3 mV above the tap (0.9 V for
* the slice read), two conversions each from the park; slice k's latch input difference
* v(lp) - v(ln) is read at the compare edge of conversion 1 (LAT's 50% point), and
* A k k2 = its change over the 6 mV step. On the extracted pair it holds the layout's
* wiring on the gates, the latch inputs and the preamp outputs (design description,
* section 4: A k k2 >= 7 at ff_105C_1v90, never bought with capacitance).
* Prints akk2 (slice A) and akk2_b (slice B).
.include benches/inc/pair_fixture.sp
Vin vin_src 0 dc 0.897

.control
setplot const
let half = 0.5*vddv
let tstop = t1 + 2*per
let g = 0
let lov = 0
let upv = 0
let ga = 0
let gb = 0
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
  alter vin dc = 0.897
  tran 50p $&tstop
  meas tran tca when v(lat)=$&half rise=2
  if k eq 1
    let dl = v(xp.xsa.lp) - v(xp.xsa.ln)
  else
    let dl = v(xp.xsb.lp) - v(xp.xsb.ln)
  end
  meas tran lo find dl at=tca
  let lov = lo
  alter vin dc = 0.903
  tran 50p $&tstop
  meas tran tcb when v(lat)=$&half rise=2
  if k eq 1
    let dl = v(xp.xsa.lp) - v(xp.xsa.ln)
  else
    let dl = v(xp.xsb.lp) - v(xp.xsb.ln)
  end
  meas tran up find dl at=tcb
  let upv = up
  let g = (upv - lov)/6e-3
  if k eq 1
    let ga = g
  else
    let gb = g
  end
end
if (ga le 0) or (gb le 0)
  echo "pairgain: a latch input difference did not rise with VIN"
  quit 1
end
echo "akk2 = $&ga"
echo "akk2_b = $&gb"
.endc
.end
