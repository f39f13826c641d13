adc_tgate bench: on-resistance over the signal range, charge injection into a hold capacitor
* ron_max_kohm, ron_min_kohm: A and B forced 1 mV apart about V = 0.7, 0.8, 0.9, 1.0,
*   1.1 V with EN high (operating point); Ron = 1 mV / current.
* qinj_fc: A held at 1.1 V by an ideal source, B on a 100 fF hold capacitor; EN falls
*   with a 50 ps edge at 1 ns; the charge left on the hold capacitor, signed, in fC.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/adc_tgate.spice

Vdd vdda 0 {vdd}
Ven en 0 {vdd}
Va a 0 0.9
Vb b 0 0.899
X1 a b en vdda 0 adc_tgate

Vdd2 vdda2 0 {vdd}
Ven2 en2 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
Va2 a2 0 1.1
Chold b2 0 100f
X2 a2 b2 en2 vdda2 0 adc_tgate

.control
let rmax = 0
let rmin = 1e12
foreach v 0.7 0.8 0.9 1.0 1.1
  alter va dc = $v
  let vbv = $v - 0.001
  alter vb dc = vbv
  op
  let r = 0.001/i(vb)
  if r gt rmax
    let rmax = r
  end
  if r lt rmin
    let rmin = r
  end
end
let ron_max_kohm = rmax/1000
let ron_min_kohm = rmin/1000
echo "ron_max_kohm = $&ron_max_kohm"
echo "ron_min_kohm = $&ron_min_kohm"
save v(b2)
tran 1p 3n
meas tran vh0 find v(b2) at=0.95n
meas tran vh1 find v(b2) at=3n
let qinj_fc = (vh1 - vh0)*100f*1e15
echo "qinj_fc = $&qinj_fc"
.endc
.end
