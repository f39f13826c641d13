* Ideal copies of adc_phgen's five lines for the pair benches (grid A of
* benches/inc/logic.sp only). benches/pair_run.py first runs adc_phgen at the bench's own
* corner and sample (benches/inc/phgen_char.sp) and passes each line's 50% edge times and
* 10-90% transition times as the parameters ph_*; so the pair sees adc_phgen's timing at
* its corner, and each trial does not simulate adc_phgen's 150 transistors again.
* Each line is a periodic pulse referred to conversion 0; AZCM, AZTAP and AZOOS also hold
* the park level from time 0 until after the release (AZCM and AZTAP hand over to their
* pattern without a gap, as adc_phgen does; AZOOS opens at the release).
Vcmi  cmpat  0 pulse(0 {vdd} {ph_cm_td} {ph_cm_tr} {ph_cm_tf} {ph_cm_pw} {per})
Vcmk  cmpk   0 pwl(0 {vdd} {t1+0.5*ts} {vdd} {t1+0.5*ts+50p} 0)
Vooi  oospat 0 pulse(0 {vdd} {ph_oo_td} {ph_oo_tr} {ph_oo_tf} {ph_oo_pw} {per})
Vook  oospk  0 pwl(0 {vdd} {ph_oo_tdp} {vdd} {ph_oo_tdp+ph_oo_tp} 0)
Vtpi  tappat 0 pulse(0 {vdd} {ph_tp_td} {ph_tp_tr} {ph_tp_tf} {ph_tp_pw} {per})
Vtpk  tappk  0 pwl(0 {vdd} {t1+0.5*ts} {vdd} {t1+0.5*ts+50p} 0)
Vampi amp    0 pulse(0 {vdd} {ph_am_td} {ph_am_tr} {ph_am_tf} {ph_am_pw} {per})
Vlati lat    0 pulse(0 {vdd} {ph_la_td} {ph_la_tr} {ph_la_tf} {ph_la_pw} {per})
Bcm  azcm  0 V = max(v(cmpat), v(cmpk))
Boos azoos 0 V = max(v(oospat), v(oospk))
Btap aztap 0 V = max(v(tappat), v(tappk))
