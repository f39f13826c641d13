phgen timing: adc_phgen's edges at the corner, for the ideal lines of the pair benches
* Run by benches/pair_run.py before a pair bench, with the sign-off header and netlist:
* the ideal logic (benches/inc/logic.sp) drives adc_phgen (benches/inc/phgen_real.sp) from
* the park through conversion 0 and slot 1 of conversion 1; each line's 50% edge times and
* 10-90% transition times are printed as the pulse parameters ph_* of
* benches/inc/phases_ideal.sp. A measure that fails stops it (exit 1).
.include benches/inc/logic.sp
.include benches/inc/phgen_real.sp
.control
setplot const
let ph_h = 0.5*vddv
let ph_l = 0.1*vddv
let ph_u = 0.9*vddv
let ph_stop = t1 + per + ts + 0.2n
let ph_a = t1
let ph_b = t1 + ts
let ph_c = t1 + 2*ts - 0.1n
let ph_d = t1 + 3*ts
let ph_ok = 1
tran 10p $&ph_stop
* AZCM: falls early in slot 2 of conversion 0, rises at slot 1 of conversion 1
meas tran cm_f  when v(azcm)=$&ph_h fall=1 td=$&ph_b
meas tran cm_f1 when v(azcm)=$&ph_u fall=1 td=$&ph_b
meas tran cm_f2 when v(azcm)=$&ph_l fall=1 td=$&ph_b
meas tran cm_r  when v(azcm)=$&ph_h rise=1 td=$&ph_b
meas tran cm_r1 when v(azcm)=$&ph_l rise=1 td=$&ph_b
meas tran cm_r2 when v(azcm)=$&ph_u rise=1 td=$&ph_b
* AZOOS: falls at the release, rises in slot 2, falls after slot 3's edge
meas tran oo_p  when v(azoos)=$&ph_h fall=1
meas tran oo_p1 when v(azoos)=$&ph_u fall=1
meas tran oo_p2 when v(azoos)=$&ph_l fall=1
meas tran oo_r  when v(azoos)=$&ph_h rise=1 td=$&ph_a
meas tran oo_r1 when v(azoos)=$&ph_l rise=1 td=$&ph_a
meas tran oo_r2 when v(azoos)=$&ph_u rise=1 td=$&ph_a
meas tran oo_f  when v(azoos)=$&ph_h fall=1 td=$&ph_c
meas tran oo_f1 when v(azoos)=$&ph_u fall=1 td=$&ph_c
meas tran oo_f2 when v(azoos)=$&ph_l fall=1 td=$&ph_c
* AZTAP: falls after slot 3's edge, rises in slot 1 of conversion 1
meas tran tp_f  when v(aztap)=$&ph_h fall=1 td=$&ph_a
meas tran tp_f1 when v(aztap)=$&ph_u fall=1 td=$&ph_a
meas tran tp_f2 when v(aztap)=$&ph_l fall=1 td=$&ph_a
meas tran tp_r  when v(aztap)=$&ph_h rise=1 td=$&ph_c
meas tran tp_r1 when v(aztap)=$&ph_l rise=1 td=$&ph_c
meas tran tp_r2 when v(aztap)=$&ph_u rise=1 td=$&ph_c
* AMP: rises in slot 3, falls at slot 1 of conversion 1
meas tran am_r  when v(amp)=$&ph_h rise=1 td=$&ph_a
meas tran am_r1 when v(amp)=$&ph_l rise=1 td=$&ph_a
meas tran am_r2 when v(amp)=$&ph_u rise=1 td=$&ph_a
meas tran am_f  when v(amp)=$&ph_h fall=1 td=$&ph_c
meas tran am_f1 when v(amp)=$&ph_u fall=1 td=$&ph_c
meas tran am_f2 when v(amp)=$&ph_l fall=1 td=$&ph_c
* LAT: rises mid-slot 0, falls mid-slot 1 of conversion 1
meas tran la_r  when v(lat)=$&ph_h rise=1 td=$&ph_a
meas tran la_r1 when v(lat)=$&ph_l rise=1 td=$&ph_a
meas tran la_r2 when v(lat)=$&ph_u rise=1 td=$&ph_a
meas tran la_f  when v(lat)=$&ph_h fall=1 td=$&ph_d
meas tran la_f1 when v(lat)=$&ph_u fall=1 td=$&ph_d
meas tran la_f2 when v(lat)=$&ph_l fall=1 td=$&ph_d
let ph_all = cm_f*cm_f1*cm_f2*cm_r*cm_r1*cm_r2*oo_p*oo_p1*oo_p2*oo_r*oo_r1*oo_r2
let ph_all = ph_all*oo_f*oo_f1*oo_f2*tp_f*tp_f1*tp_f2*tp_r*tp_r1*tp_r2
let ph_all = ph_all*am_r*am_r1*am_r2*am_f*am_f1*am_f2*la_r*la_r1*la_r2*la_f*la_f1*la_f2
if ph_all le 0
  echo "phgen_timing: an edge of adc_phgen was not found"
  quit 1
end
* transition times: 10-90% over 0.8
let cm_tf = (cm_f2 - cm_f1)/0.8
let cm_tr = (cm_r2 - cm_r1)/0.8
let oo_tp = (oo_p2 - oo_p1)/0.8
let oo_tr = (oo_r2 - oo_r1)/0.8
let oo_tf = (oo_f2 - oo_f1)/0.8
let tp_tf = (tp_f2 - tp_f1)/0.8
let tp_tr = (tp_r2 - tp_r1)/0.8
let am_tr = (am_r2 - am_r1)/0.8
let am_tf = (am_f2 - am_f1)/0.8
let la_tr = (la_r2 - la_r1)/0.8
let la_tf = (la_f2 - la_f1)/0.8
* pulses referred to conversion 0 (a rise seen in conversion 1 moves back one period)
let cm_td = cm_r - per - cm_tr/2
let cm_pw = cm_f - cm_tf/2 - (cm_r - per + cm_tr/2)
let oo_td = oo_r - oo_tr/2
let oo_pw = oo_f - oo_tf/2 - (oo_r + oo_tr/2)
let oo_tdp = oo_p - oo_tp/2
let tp_td = tp_r - per - tp_tr/2
let tp_pw = tp_f - tp_tf/2 - (tp_r - per + tp_tr/2)
let am_td = am_r - am_tr/2
let am_pw = am_f - am_tf/2 - (am_r + am_tr/2)
let la_td = la_r - la_tr/2
let la_pw = la_f - la_tf/2 - (la_r + la_tr/2)
echo "ph_cm_td = $&cm_td"
echo "ph_cm_tr = $&cm_tr"
echo "ph_cm_tf = $&cm_tf"
echo "ph_cm_pw = $&cm_pw"
echo "ph_oo_td = $&oo_td"
echo "ph_oo_tr = $&oo_tr"
echo "ph_oo_tf = $&oo_tf"
echo "ph_oo_pw = $&oo_pw"
echo "ph_oo_tdp = $&oo_tdp"
echo "ph_oo_tp = $&oo_tp"
echo "ph_tp_td = $&tp_td"
echo "ph_tp_tr = $&tp_tr"
echo "ph_tp_tf = $&tp_tf"
echo "ph_tp_pw = $&tp_pw"
echo "ph_am_td = $&am_td"
echo "ph_am_tr = $&am_tr"
echo "ph_am_tf = $&am_tf"
echo "ph_am_pw = $&am_pw"
echo "ph_la_td = $&la_td"
echo "ph_la_tr = $&la_tr"
echo "ph_la_tf = $&la_tf"
echo "ph_la_pw = $&la_pw"
let ph_amp_ns = 1e9*(la_r - am_r)
let ph_cm_after_oos_ps = 1e12*(cm_f - oo_r)
let ph_oos_after_cm_ns = 1e9*(oo_f - cm_f)
echo "amp_ns = $&ph_amp_ns"
echo "cm_after_oos_ps = $&ph_cm_after_oos_ps"
echo "store_ns = $&ph_oos_after_cm_ns"
.endc
.end
