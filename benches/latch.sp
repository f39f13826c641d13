latch bench: adc_latch alone (offset, decision time, SR delay, current, input capacitance, kickback)
* Figures (design description, section 4):
*   vos_mv       the latch's own input offset, INP - INN at which D flips, by bisection to
*                0.05 mV, two LAT cycles after each change (nominal here; signoff adds
*                mismatch with --samples)
*   tdec_1mv_ns  LAT 50% to D crossing 90% (rising) or 10% (falling) of VDDA, worst of both
*                polarities, 1 mV beyond vos, each after a decision of the opposite polarity
*   tdec_8mv_ns  the same at 8 mV
*   tsr_ns       the SR latch's own delay: the falling pre-SR node (sn or rn) crossing 10% of
*                VDDA to D crossing 90% / 10%, worst of the four decisions above
*   ilatch_ua    mean VDDA current over one 10 ns period that holds a decision
*   cin_ff       input capacitance per side, differential drive, reset state (the state in
*                which the preamp drives Coos), from an AC run at 10 MHz
*   kick_mv      largest held change of INP - INN across one LAT edge, with the inputs
*                floating behind 100 fF (Coos) and the storage switch open around the edges
* A wrong decision prints its time as 99 ns.
* Initial state: .ic holds D at 0 in the operating point, so the symmetric SR latch starts
* known instead of at its metastable point.

.include cells/adc_latch.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param vcm=1.1

* supplies: the device under test and the kickback copy on separate sources
Vdd1 vdda1 0 {vdd}
Vdd2 vdda2 0 {vdd}

* VBL as the contract defines it: an ideal 20 uA into a diode nfet_01v8 w=2 l=1
Ibl vdda1 vbl 20u
XMB vbl vbl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LAT: 2.5 ns high (50% to 50%) in a 10 ns period, 50 ps edges; rises at 2 ns + k 10 ns
Vlat lat 0 pulse(0 {vdd} 2n 50p 50p 2.45n 10n)

* input difference = ofs + en * pat. ofs: the bisection's trial value, then the offset;
* pat: the decision sequence, changed 5 ns before each compare edge (mid-reset):
*   cycle 0 -50 mV, 1 +1 mV, 2 +50 mV, 3 -1 mV, 4 -50 mV, 5 +8 mV, 6 +50 mV, 7 -8 mV
Vofs ofs 0 dc 0
Ven en 0 dc 0
Vpat pat 0 pwl(0 -50m 7n -50m 7.05n 1m 17n 1m 17.05n 50m 27n 50m 27.05n -1m
+ 37n -1m 37.05n -50m 47n -50m 47.05n 8m 57n 8m 57.05n 50m 67n 50m 67.05n -8m)
Bdp inpb 0 v = {vcm} + 0.5*(v(ofs) + v(en)*v(pat))
Bdn innb 0 v = {vcm} - 0.5*(v(ofs) + v(en)*v(pat))
* AC drive for the input capacitance, zero in DC and transient
Vacp inp inpb dc 0 ac 0.5
Vacn inn innb dc 0 ac 0.5 180

X1 vdda1 0 inp inn lat vbl d adc_latch
* D's load: a standard-cell flop input and wire, about 20 fF
Cd d 0 20f

* kickback copy: 100 fF series caps (Coos) whose latch-side plates are held at VCM by an
* ideal switch (S_oos) except from 0.5 ns before each LAT rise to 4.5 ns after its fall, so
* both edges land on floating nodes; the far plates step by +8 mV differential just after
* the switch opens and back while it is closed, as the preamp's output would
Vk2p kp 0 pulse({vcm} {vcm + 4m} 1.6n 50p 50p 7.45n 10n)
Vk2n kn 0 pulse({vcm} {vcm - 4m} 1.6n 50p 50p 7.45n 10n)
Vcm2 cm2 0 {vcm}
Cop kp inp2 100f
Con kn inn2 100f
Vaz az 0 pulse(1 0 1.45n 50p 50p 7.45n 10n)
Szp inp2 cm2 az 0 swaz
Szn inn2 cm2 az 0 swaz
.model swaz sw vt=0.5 vh=0.1 ron=100 roff=1e13
X2 vdda2 0 inp2 inn2 lat vbl d2 adc_latch
Cd2 d2 0 20f

.ic v(d)=0 v(d2)=0

.control
set noaskquit
let vsup = 0
* ---- input capacitance: AC at the reset-state operating point ----
ac lin 1 10meg 10meg
let cin = abs(imag(i(vacp)))/(2*pi*10e6*0.5)
let cin_ff = cin*1e15
echo "cin_ff = $&cin_ff"

* ---- offset: bisection on ofs, each trial a fresh run of two LAT cycles ----
set lo = ( -0.06 )
set hi = ( 0.06 )
repeat 13
  setplot const
  let mid = ($lo + $hi)/2
  alter vofs dc = $&mid
  tran 10p 21n
  let q = mid
  meas tran dmid find v(d) at=20.9n > /dev/null
  meas tran vsupp find v(vdda1) at=20.9n > /dev/null
  if dmid > vsupp/2
    set hi = $&q
  else
    set lo = $&q
  end
end
let vos = ($lo + $hi)/2
let vos_mv = vos*1e3
echo "vos_mv = $&vos_mv"

* ---- decision sequence at ofs = vos ----
alter vofs dc = $&vos
alter ven dc = 1
tran 5p 82n
meas tran vs find v(vdda1) at=1n > /dev/null
let v90 = 0.9*vs
let v10 = 0.1*vs
let vmid = 0.5*vs
* D at the end of each cycle (for the correctness check)
meas tran d1 find v(d) at=21.5n > /dev/null
meas tran d3 find v(d) at=41.5n > /dev/null
meas tran d5 find v(d) at=61.5n > /dev/null
meas tran d7 find v(d) at=81.5n > /dev/null
* LAT 50% points of cycles 1, 3, 5, 7
meas tran tl1 when v(lat)=vmid rise=2 > /dev/null
meas tran tl3 when v(lat)=vmid rise=4 > /dev/null
meas tran tl5 when v(lat)=vmid rise=6 > /dev/null
meas tran tl7 when v(lat)=vmid rise=8 > /dev/null
* D crossings after each compare edge
meas tran td1 when v(d)=v90 rise=1 td=12n > /dev/null
meas tran td3 when v(d)=v10 fall=1 td=32n > /dev/null
meas tran td5 when v(d)=v90 rise=1 td=52n > /dev/null
meas tran td7 when v(d)=v10 fall=1 td=72n > /dev/null
* pre-SR node crossings (sn falls for a rising D, rn for a falling D)
meas tran ts1 when v(x1.sn)=v10 fall=1 td=12n > /dev/null
meas tran ts3 when v(x1.rn)=v10 fall=1 td=32n > /dev/null
meas tran ts5 when v(x1.sn)=v10 fall=1 td=52n > /dev/null
meas tran ts7 when v(x1.rn)=v10 fall=1 td=72n > /dev/null
let t1 = td1 - tl1
let t3 = td3 - tl3
let t5 = td5 - tl5
let t7 = td7 - tl7
if d1 < vmid
  let t1 = 99e-9
end
if d3 > vmid
  let t3 = 99e-9
end
if d5 < vmid
  let t5 = 99e-9
end
if d7 > vmid
  let t7 = 99e-9
end
let tdec_1mv_ns = 1e9*((t1 gt t3)*t1 + (t1 le t3)*t3)
let tdec_8mv_ns = 1e9*((t5 gt t7)*t5 + (t5 le t7)*t7)
let s1 = td1 - ts1
let s3 = td3 - ts3
let s5 = td5 - ts5
let s7 = td7 - ts7
let sa = (s1 gt s3)*s1 + (s1 le s3)*s3
let sb = (s5 gt s7)*s5 + (s5 le s7)*s7
let tsr_ns = 1e9*((sa gt sb)*sa + (sa le sb)*sb)
echo "tdec_1mv_ns = $&tdec_1mv_ns"
echo "tdec_8mv_ns = $&tdec_8mv_ns"
echo "tsr_ns = $&tsr_ns"

* mean VDDA current over the period of the +8 mV decision (LAT rise at 52 ns)
meas tran iavg avg i(vdd1) from=51n to=61n > /dev/null
let ilatch_ua = -iavg*1e6
echo "ilatch_ua = $&ilatch_ua"

* kickback: held change of INP - INN across each LAT edge of the floating copy (cycles 5, 6)
* differential of the floating copy
let kd = v(inp2) - v(inn2)
meas tran kr0 find kd at=51.8n > /dev/null
meas tran kr1 find kd at=54.3n > /dev/null
meas tran kf0 find kd at=54.3n > /dev/null
meas tran kf1 find kd at=58.9n > /dev/null
meas tran kr2 find kd at=61.8n > /dev/null
meas tran kr3 find kd at=64.3n > /dev/null
let kr = abs(kr1 - kr0)
let kf = abs(kf1 - kf0)
let kr_b = abs(kr3 - kr2)
let kmax = (kr gt kf)*kr + (kr le kf)*kf
let kmax = (kmax gt kr_b)*kmax + (kmax le kr_b)*kr_b
let kick_mv = kmax*1e3
echo "kick_mv = $&kick_mv"
.endc
.end
