* The control logic's registered slot phases as ideal sources (pair benches and the
* phase-timing deck that benches/pair_run.py runs first; design description, section 3).
* The logic (ideal flops, clock-to-output tcq, edges tr): CLK = 4 fs, one slot a period ts.
*   slot 1: AZR            slot 2: AZR, OOSR        slot 3: AMPR        slot 0: AMPR, and
*   LATR from the falling CLK edge in the middle of slot 0 to the one in the middle of
*   slot 1 (the compare edge is LAT's rise, mid-slot 0).
*   Park (reset held): AZR = 1, OOSR = AMPR = LATR = 0, PARK = 1.
* Time 0 is a held reset, so the operating point is the park (every gate, plate and latch
* node has a DC path). The reset is released into slot 1 at t1 (grid A): conversion n
* (n = 0, 1, ...) has slot 1 at t1 + n P and its compare edge, LATR rising, at
* tlatr0 + n P. A bench may hold the reset again from trst (inside grid A) and release it
* into slot 1 at trel (grid B, the same slots from trel); by default both lie beyond every
* run.
.param fs_mhz=100
.param ts={1e-6/(4*fs_mhz)} per={4*ts} tr=50p tcq=150p t1=1n
.param trst=1 trel=2
.csparam ts={ts}
.csparam per={per}
.csparam t1={t1}
.csparam tlatr0={t1+3.5*ts+tcq+tr/2}
.csparam vddv={vdd}

* grid A and grid B slot patterns (0..1 V), each an ideal flop output
Vazra  azra  0 pulse(1 0 {t1+2*ts+tcq} {tr} {tr} {2*ts-tr} {per})
Voosra oosra 0 pulse(0 1 {t1+ts+tcq} {tr} {tr} {ts-tr} {per})
Vampra ampra 0 pulse(0 1 {t1+2*ts+tcq} {tr} {tr} {2*ts-tr} {per})
Vlatra latra 0 pulse(0 1 {t1+3.5*ts+tcq} {tr} {tr} {ts-tr} {per})
Vazrb  azrb  0 pulse(1 0 {trel+2*ts+tcq} {tr} {tr} {2*ts-tr} {per})
Voosrb oosrb 0 pulse(0 1 {trel+ts+tcq} {tr} {tr} {ts-tr} {per})
Vamprb amprb 0 pulse(0 1 {trel+2*ts+tcq} {tr} {tr} {2*ts-tr} {per})
Vlatrb latrb 0 pulse(0 1 {trel+3.5*ts+tcq} {tr} {tr} {ts-tr} {per})
* park (1 while the reset is held) and the grid in force (0: A, 1: B; it changes in a park)
Vpk pk 0 pwl(0 1 {t1+tcq} 1 {t1+tcq+tr} 0 {trst+tcq} 0 {trst+tcq+tr} 1 {trel+tcq} 1
+ {trel+tcq+tr} 0)
Vgb gb 0 pwl(0 0 {trst+tcq+tr} 0 {trst+tcq+2*tr} 1)
Bazr  azr  0 V = {vdd}*min(1, (1 - v(gb))*v(azra) + v(gb)*v(azrb) + v(pk))
Boosr oosr 0 V = {vdd}*(1 - v(pk))*((1 - v(gb))*v(oosra) + v(gb)*v(oosrb))
Bampr ampr 0 V = {vdd}*(1 - v(pk))*((1 - v(gb))*v(ampra) + v(gb)*v(amprb))
Blatr latr 0 V = {vdd}*(1 - v(pk))*((1 - v(gb))*v(latra) + v(gb)*v(latrb))
Bpark park 0 V = {vdd}*v(pk)

