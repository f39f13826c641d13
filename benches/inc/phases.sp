* Ideal phases of the slice benches (offset, decision, memory, ladder).
* Ideal phases: 4 slots of ts = 1/(4 fs) a conversion, edges of tr = 50 ps and steps of
* d = 200 ps in the order of the plan, section 3 (what adc_phgen gives at tt: its bench
* prints 190-270 ps steps):
*   end of auto-zero (slot 3 edge): AZCM falls at +d, AZOOS +2d, AZTAP +3d, AMP rises +4d;
*   compare edge (slot 0 edge): LAT rises at +d;
*   start of auto-zero (slot 1 edge): AMP, LAT fall and AZCM rise at +d, AZTAP rises at +2d;
*   slot 2 edge: AZOOS rises at +d.
* Time 0 lies t0 = 0.5 ns into slot 2, with every auto-zero switch on, so the operating
* point is a settled auto-zero and every node has a DC path. Period P = 4 ts; the compare
* edges (LAT at 50%) are at tlat_n = 2 ts + d - t0 + tr/2 + n P, n = 0, 1, 2 ...
.param fs_mhz=100
.param ts={1e-6/(4*fs_mhz)} dstep=200p tr=50p t0=0.5n per={4*ts}
.param a_cm={ts+dstep-t0}   b_cm={3*ts+dstep-t0}
.param a_oos={ts+2*dstep-t0} b_oos={4*ts+dstep-t0}
.param a_tap={ts+3*dstep-t0} b_tap={3*ts+2*dstep-t0}
.param a_amp={ts+4*dstep-t0} b_amp={3*ts+dstep-t0}
.param a_lat={2*ts+dstep-t0} b_lat={3*ts+dstep-t0}
.csparam ts={ts}
.csparam per={per}
.csparam tlat0={2*ts+dstep-t0+tr/2}
.csparam vddv={vdd}

Vazcm  azcm  0 pwl(0 {vdd} {a_cm} {vdd} {a_cm+tr} 0 {b_cm} 0 {b_cm+tr} {vdd} {per} {vdd}) r=0
Vazoos azoos 0 pwl(0 {vdd} {a_oos} {vdd} {a_oos+tr} 0 {b_oos} 0 {b_oos+tr} {vdd} {per} {vdd}) r=0
Vaztap aztap 0 pwl(0 {vdd} {a_tap} {vdd} {a_tap+tr} 0 {b_tap} 0 {b_tap+tr} {vdd} {per} {vdd}) r=0
Vamp   amp   0 pwl(0 0 {a_amp} 0 {a_amp+tr} {vdd} {b_amp} {vdd} {b_amp+tr} 0 {per} 0) r=0
Vlat   lat   0 pwl(0 0 {a_lat} 0 {a_lat+tr} {vdd} {b_lat} {vdd} {b_lat+tr} 0 {per} 0) r=0

