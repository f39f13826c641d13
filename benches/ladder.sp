ladder bench: tap error at the compare edge under the slices' switching load
* The real ladder loaded by 15 real slices (ideal phases, real bias), VIN swinging between
* 0.7 V and 1.1 V every conversion: the largest kick the input capacitors give the taps.
* tap_err_mv: the largest |tap - its DC value| at the compare edges of conversions 2 and 3,
* over the 15 taps (the plan, section 4: within 0.1 mV at the compare edge, where the
* threshold is set by the tap through Cin-). tap_dc_err_mv: the largest |DC tap - ideal
* tap|, the ladder's own static error (zero but for mismatch with equal units).
.include cells/adc_slice.spice
.include benches/inc/phases.sp
Vdda vdda 0 {vdd}
Vvcm vcm 0 1.1
Vrefh vrefh 0 1.1
Vrefl vrefl 0 0.7
Iref vdda ibias 20u
XB vdda 0 ibias vbn vbnc vbl adc_bias
* VIN toggles each conversion, changing in slot 1 (auto-zero)
Vin vin_src 0 pulse(0.7 1.1 {3*ts-t0+0.5n} 50p 50p {per-50p} {2*per})
Rin vin_src vin 100
XLAD vrefl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vrefh 0 adc_ladder
XS1  vdda 0 vin t1  vcm vbn vbnc vbl azcm azoos aztap amp lat d1  adc_slice
XS2  vdda 0 vin t2  vcm vbn vbnc vbl azcm azoos aztap amp lat d2  adc_slice
XS3  vdda 0 vin t3  vcm vbn vbnc vbl azcm azoos aztap amp lat d3  adc_slice
XS4  vdda 0 vin t4  vcm vbn vbnc vbl azcm azoos aztap amp lat d4  adc_slice
XS5  vdda 0 vin t5  vcm vbn vbnc vbl azcm azoos aztap amp lat d5  adc_slice
XS6  vdda 0 vin t6  vcm vbn vbnc vbl azcm azoos aztap amp lat d6  adc_slice
XS7  vdda 0 vin t7  vcm vbn vbnc vbl azcm azoos aztap amp lat d7  adc_slice
XS8  vdda 0 vin t8  vcm vbn vbnc vbl azcm azoos aztap amp lat d8  adc_slice
XS9  vdda 0 vin t9  vcm vbn vbnc vbl azcm azoos aztap amp lat d9  adc_slice
XS10 vdda 0 vin t10 vcm vbn vbnc vbl azcm azoos aztap amp lat d10 adc_slice
XS11 vdda 0 vin t11 vcm vbn vbnc vbl azcm azoos aztap amp lat d11 adc_slice
XS12 vdda 0 vin t12 vcm vbn vbnc vbl azcm azoos aztap amp lat d12 adc_slice
XS13 vdda 0 vin t13 vcm vbn vbnc vbl azcm azoos aztap amp lat d13 adc_slice
XS14 vdda 0 vin t14 vcm vbn vbnc vbl azcm azoos aztap amp lat d14 adc_slice
XS15 vdda 0 vin t15 vcm vbn vbnc vbl azcm azoos aztap amp lat d15 adc_slice
.save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)

.control
* vectors made here live in the const plot, seen from every later analysis
setplot const
let tc2 = tlat0 + 2*per
let tc3 = tlat0 + 3*per
let tstop = tc3 + 0.1n
let err = 0
let dcerr = 0
* time 0 of the transient is its operating point: the DC taps (the loads are capacitors)
tran 10p $&tstop 0 20p
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let v0 = -1
  let va = -1
  let vb = -1
  meas tran v0 find v(t$k) at=0
  meas tran va find v(t$k) at=$&tc2
  meas tran vb find v(t$k) at=$&tc3
  if (v0 lt 0) or (va lt 0) or (vb lt 0)
    echo "ladder: tap $k not read"
    quit 1
  end
  let e = abs(v0 - (0.7 + 0.025*$k))
  if e gt dcerr
    let dcerr = e
  end
  let ea = abs(va - v0)
  let eb = abs(vb - v0)
  if ea gt err
    let err = ea
  end
  if eb gt err
    let err = eb
  end
end
let tap_err_mv = 1e3*err
let tap_dc_err_mv = 1e3*dcerr
echo "tap_err_mv = $&tap_err_mv"
echo "tap_dc_err_mv = $&tap_dc_err_mv"
.endc
.end
