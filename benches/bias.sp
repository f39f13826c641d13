adc_bias bench: tail and latch currents, bias-block supply current, bias voltages, tail headroom
* adc_bias with 20 uA into IBIAS, loaded by one real adc_preamp (gates at VCM = 1.1 V)
* on VBN/VBNC and one latch-tail stand-in (nfet_01v8 w=6 l=1, drain held at 0.5 V) on VBL.
* Each block has its own supply source so that its current reads apart.
* itail_ua       preamp supply current = its tail current (transient, 5 ns)
* ilatch_ua      current of the w=6 l=1 stand-in (3 x 20 uA by the VBL contract)
* ibias_block_ua current adc_bias draws from VDDA (IBIAS itself apart)
* tail_vds_margin_mv  smallest Vds - Vdsat of the preamp's tail and cascode (operating point)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/adc_bias.spice
.include cells/adc_preamp.spice

Vdd vdda 0 {vdd}
Vddp vddp 0 {vdd}
Vcm vcm 0 1.1
Iref vdda ib 20u
Xb vdda 0 ib vbn vbnc vbl adc_bias
Xp vddp 0 vcm vcm outp outn vbn vbnc adc_preamp
Vld ld 0 0.5
XML ld vbl 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

.control
op
let mt = v(xp.t) - @m.xp.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let mc = v(xp.s) - v(xp.t) - @m.xp.xmc.msky130_fd_pr__nfet_01v8[vdsat]
let tail_vds_margin_mv = 1000*((mt lt mc)*mt + (mt ge mc)*mc)
echo "tail_vds_margin_mv = $&tail_vds_margin_mv"
save v(vbn) v(vbnc) v(vbl) i(vdd) i(vddp) i(vld)
tran 2p 5n
meas tran idd  avg i(vdd)  from=4n to=5n
meas tran iddp avg i(vddp) from=4n to=5n
meas tran ild  avg i(vld)  from=4n to=5n
meas tran vbn  find v(vbn)  at=5n
meas tran vbnc find v(vbnc) at=5n
meas tran vbl  find v(vbl)  at=5n
* Vdd also feeds Iref (20 uA): take it off the block's current
let ibias_block_ua = -idd*1e6 - 20
let itail_ua = -iddp*1e6
let ilatch_ua = -ild*1e6
echo "itail_ua = $&itail_ua"
echo "ilatch_ua = $&ilatch_ua"
echo "ibias_block_ua = $&ibias_block_ua"
echo "vbn = $&vbn"
echo "vbnc = $&vbnc"
echo "vbl = $&vbl"
.endc
.end
