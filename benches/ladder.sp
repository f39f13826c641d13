ladder bench: tap error at the compare edge under the slices' switching load
* The whole analog core (adc_core: the real ladder, bias, adc_phgen and 15 slices, with the
* schematic's estimated wire loads) driven by the ideal logic (benches/inc/logic.sp), VIN
* swinging between 0.7 V and 1.1 V every conversion (changing in slot 1): the largest kick
* the input capacitors give the taps. VREFH and VREFL ideal behind 0.25 ohm, VCM behind
* 50 ohm (the datasheet's pin table).
* tap_err_mv: the largest |tap - its DC value| at the compare edges (LAT's 50% point at the
* slices) of conversions 2 and 3, over the 15 taps (design description, section 4: within
* 0.1 mV at the compare edge, where the threshold is set by the tap through Cin-).
* tap_dc_err_mv: the largest |DC tap - ideal tap|, the ladder's own static error with its
* source impedances (zero but for them and mismatch with equal units). The DC taps are read
* at time 0, the operating point of the park, where the slices draw no current.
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
Vin vin_src 0 pulse(0.7 1.1 {t1+0.5*ts} 50p 50p {per-50p} {2*per})
Rin vin_src vin 100
XDUT vdda vddd 0 vin vrefh vrefl vcm ibias azr oosr ampr latr park
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 adc_core_est
.save v(xdut.xcore.lat) v(xdut.xcore.t1) v(xdut.xcore.t2) v(xdut.xcore.t3) v(xdut.xcore.t4)
+ v(xdut.xcore.t5) v(xdut.xcore.t6) v(xdut.xcore.t7) v(xdut.xcore.t8) v(xdut.xcore.t9)
+ v(xdut.xcore.t10) v(xdut.xcore.t11) v(xdut.xcore.t12) v(xdut.xcore.t13) v(xdut.xcore.t14)
+ v(xdut.xcore.t15)

.control
* vectors made here live in the const plot, seen from every later analysis
setplot const
let half = 0.5*vddv
let tstop = t1 + 4*per
let err = 0
let dcerr = 0
tran 50p $&tstop
meas tran tc2 when v(xdut.xcore.lat)=$&half rise=3
meas tran tc3 when v(xdut.xcore.lat)=$&half rise=4
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let v0 = -1
  let va = -1
  let vb = -1
  meas tran v0 find v(xdut.xcore.t$k) at=0
  meas tran va find v(xdut.xcore.t$k) at=tc2
  meas tran vb find v(xdut.xcore.t$k) at=tc3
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
