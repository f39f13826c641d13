core_bisect bench: one threshold of the whole core by bisection of its decision
* A check of the core bench's method, run by hand (no row; `signoff sim signoff/adc.toml
* core_bisect --corner CORNER`): the same whole core, conditions and ideal logic as the core
* bench, VIN held at a DC value from the park on, slice 15's decision D15 judged at the
* capture edge of conversion 1 (two whole conversions with that input), and VIN bisected to
* 0.05 mV or finer around the ideal threshold T15 = 1.075 V.
* Prints th_t15_bisect_mv = T15 - ideal, signed.
.include cells/adc_core.spice
.include cells/adc_slice.spice
.include cells/adc_wires.spice
.include benches/inc/logic.sp
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vrefh vrefh_src 0 1.1
Vrefl vrefl_src 0 0.7
Rrefh vrefh_src vrefh 0.25
Rrefl vrefl_src vrefl 0.25
Vvcm vcm_src 0 1.1
Rvcm vcm_src vcm 50
Iref vdda ibias 20u
Vin vin_src 0 dc 1.075
Rin vin_src vin 100
XDUT vdda vddd 0 vin vrefh vrefl vcm ibias azr oosr ampr latr park
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 adc_core_est
Cd15 d15 0 20f
.save v(d15)

.control
setplot const
let half = 0.5*vddv
let tj = t1 + 2*per + ts
let tstop = tj + 0.1n
let lo = -0.008
let hi = 0.008
let mid = 0
let vv = 0
let n = 0
let dm = -1
while ((hi - lo) gt 0.04e-3) and (n lt 16)
  let mid = 0.5*(lo + hi)
  let vv = 1.075 + mid
  alter vin dc = $&vv
  tran 50p $&tstop
  let dm = -1
  meas tran dm find v(d15) at=$&tj
  if dm lt -0.5
    echo "core_bisect: no decision read"
    quit 1
  end
  if dm gt half
    let hi = mid
  else
    let lo = mid
  end
  let n = n + 1
end
let th = 1e3*0.5*(lo + hi)
echo "th_t15_bisect_mv = $&th"
.endc
.end
