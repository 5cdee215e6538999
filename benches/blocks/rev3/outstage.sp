* outstage: the output stage alone from vref through 100 ohm a side into 1 pF and 10 kohm a side
* the source sits at vref through a buffer (vref is a few kohm) with 100 ohm a side, about
* B2's own output resistance; the stage has its own supply source for its current
* copy a has its common-mode loop closed (cms tied to cmr); copy b has it broken by a
* 1 GH inductor, with the AC test signal through 1 F, for the loop gain
.include header.sp
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
vss vss 0 0
ib vdd ibias 100u
xb ibias vbn vbp vbx vbfp vbl vref vrl vbs2 vbs3 vbs4 vdd vss bias
xw1 vbn vss cparasitic c=20f
xw2 vbp vss cparasitic c=20f
xw4 vref vss cparasitic c=20f
ecm cm 0 vref 0 1
vip ap cm dc 0 ac 0.5 sin(0 0.05 25e6 0 0 0)
vin an cm dc 0 ac -0.5 sin(0 0.05 25e6 0 0 180)
rip ap inp 100
rin an inn 100
xob inp inn outp outn cms cms ibias vbp vbx vddo vss outbuf
clp outp 0 1p
cln outn 0 1p
rlp outp 0 10k
rln outn 0 10k

* copy b
ripb cm inpb 100
rinb cm innb 100
xobb inpb innb outpb outnb cmsb cmrb ibias vbp vbx vdd vss outbuf
clpb outpb 0 1p
clnb outnb 0 1p
rlpb outpb 0 10k
rlnb outnb 0 10k
lb cmsb cmrb 1e9
vt t 0 dc 0 ac 1
cb t cmrb 1

* the 25 MHz transient stalls at ff_cold with the header's reltol of 1e-4; at 3e-4 and 1e-3
* it finishes and HD3 agrees within 0.03 dB
.options reltol=3e-4
.control
set num_threads=1
define hc(y, w) mean(y * cos(w)) - j(mean(y * sin(w)))
define hm(y, w) mag(hc(y, w)) * 2
define mg(vds, vdss) abs(vds) - abs(vdss)
op
let x = (v(outp) + v(outn)) / 2
echo "outstage_pin_cm_v = $&x"
let x = v(xob.np)
echo "outstage_load_node_v = $&x"
let x = v(xob.xp)
echo "outstage_x_v = $&x"
let x = v(vref)
echo "outstage_vref_v = $&x"
let x = @n.xob.xm1p.nsg13_lv_nmos[ids] * 1e6
echo "outstage_cg_ua = $&x"
let x = -@n.xob.xp2p.nsg13_lv_pmos[ids] * 1e6
echo "outstage_fold_diode_ua = $&x"
let x = -@n.xob.xpsp.nsg13_lv_pmos[ids] * 1e6
echo "outstage_pin_source_ua = $&x"
let x = -@n.xob.xfp.nsg13_lv_pmos[ids] * 1e6
echo "outstage_follower_ua = $&x"
let x = -@n.xob.xplp.nsg13_lv_pmos[ids] * 1e6
echo "outstage_loop_pmos_ua = $&x"
let x = (v(ap) - v(inp)) / 100 * 1e6
echo "outstage_input_dc_ua = $&x"
let x = -i(vddo) * 1e3
echo "outstage_supply_ma = $&x"
let x = -i(vddo) * {vdd} * 1e3
echo "outstage_power_mw = $&x"
* source resistances from the operating point: a cascode, ro_c (1 + (gm_c + gmb_c) ro_m)
let roc = 1 / @n.xob.xpcp.nsg13_lv_pmos[gds]
let rom = 1 / @n.xob.xpsp.nsg13_lv_pmos[gds]
let x = roc * (1 + (@n.xob.xpcp.nsg13_lv_pmos[gm] + @n.xob.xpcp.nsg13_lv_pmos[gmb]) * rom) / 1000
echo "outstage_pin_source_kohm = $&x"
let roc = 1 / @n.xob.xp6p.nsg13_lv_pmos[gds]
let rom = 1 / @n.xob.xp3p.nsg13_lv_pmos[gds]
let x = roc * (1 + (@n.xob.xp6p.nsg13_lv_pmos[gm] + @n.xob.xp6p.nsg13_lv_pmos[gmb]) * rom) / 1000
echo "outstage_load_source_kohm = $&x"
* the smallest |Vds| - |Vdsat| of every device of the stage
let mr = 1
set dr = none
let m = vecmin(mg(@n.xob.xm1p.nsg13_lv_nmos[vds], @n.xob.xm1p.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xm1p
end
let m = vecmin(mg(@n.xob.xm1n.nsg13_lv_nmos[vds], @n.xob.xm1n.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xm1n
end
let m = vecmin(mg(@n.xob.xm6p.nsg13_lv_nmos[vds], @n.xob.xm6p.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xm6p
end
let m = vecmin(mg(@n.xob.xm6n.nsg13_lv_nmos[vds], @n.xob.xm6n.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xm6n
end
let m = vecmin(mg(@n.xob.xm5p.nsg13_lv_nmos[vds], @n.xob.xm5p.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xm5p
end
let m = vecmin(mg(@n.xob.xm5n.nsg13_lv_nmos[vds], @n.xob.xm5n.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xm5n
end
let m = vecmin(mg(@n.xob.xna.nsg13_lv_nmos[vds], @n.xob.xna.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xna
end
let m = vecmin(mg(@n.xob.xnb.nsg13_lv_nmos[vds], @n.xob.xnb.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xnb
end
let m = vecmin(mg(@n.xob.xn1.nsg13_lv_nmos[vds], @n.xob.xn1.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xn1
end
let m = vecmin(mg(@n.xob.xn2.nsg13_lv_nmos[vds], @n.xob.xn2.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xn2
end
let m = vecmin(mg(@n.xob.xn3.nsg13_lv_nmos[vds], @n.xob.xn3.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xn3
end
let m = vecmin(mg(@n.xob.xcm.xn1.nsg13_lv_nmos[vds], @n.xob.xcm.xn1.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xcm.xn1
end
let m = vecmin(mg(@n.xob.xcm.xn2.nsg13_lv_nmos[vds], @n.xob.xcm.xn2.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xcm.xn2
end
let m = vecmin(mg(@n.xob.xcm.xn3.nsg13_lv_nmos[vds], @n.xob.xcm.xn3.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xcm.xn3
end
let m = vecmin(mg(@n.xob.xcm.xn4.nsg13_lv_nmos[vds], @n.xob.xcm.xn4.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xcm.xn4
end
let m = vecmin(mg(@n.xob.xp5p.nsg13_lv_pmos[vds], @n.xob.xp5p.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xp5p
end
let m = vecmin(mg(@n.xob.xp2p.nsg13_lv_pmos[vds], @n.xob.xp2p.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xp2p
end
let m = vecmin(mg(@n.xob.xp2n.nsg13_lv_pmos[vds], @n.xob.xp2n.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xp2n
end
let m = vecmin(mg(@n.xob.xp4p.nsg13_lv_pmos[vds], @n.xob.xp4p.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xp4p
end
let m = vecmin(mg(@n.xob.xp7p.nsg13_lv_pmos[vds], @n.xob.xp7p.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xp7p
end
let m = vecmin(mg(@n.xob.xp3p.nsg13_lv_pmos[vds], @n.xob.xp3p.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xp3p
end
let m = vecmin(mg(@n.xob.xp3n.nsg13_lv_pmos[vds], @n.xob.xp3n.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xp3n
end
let m = vecmin(mg(@n.xob.xp6p.nsg13_lv_pmos[vds], @n.xob.xp6p.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xp6p
end
let m = vecmin(mg(@n.xob.xp6n.nsg13_lv_pmos[vds], @n.xob.xp6n.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xp6n
end
let m = vecmin(mg(@n.xob.xq3.nsg13_lv_pmos[vds], @n.xob.xq3.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xq3
end
let m = vecmin(mg(@n.xob.xplp.nsg13_lv_pmos[vds], @n.xob.xplp.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xplp
end
let m = vecmin(mg(@n.xob.xpln.nsg13_lv_pmos[vds], @n.xob.xpln.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xpln
end
let m = vecmin(mg(@n.xob.xfp.nsg13_lv_pmos[vds], @n.xob.xfp.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xfp
end
let m = vecmin(mg(@n.xob.xfn.nsg13_lv_pmos[vds], @n.xob.xfn.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xfn
end
let m = vecmin(mg(@n.xob.xpsp.nsg13_lv_pmos[vds], @n.xob.xpsp.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xpsp
end
let m = vecmin(mg(@n.xob.xpsn.nsg13_lv_pmos[vds], @n.xob.xpsn.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xpsn
end
let m = vecmin(mg(@n.xob.xpcp.nsg13_lv_pmos[vds], @n.xob.xpcp.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xpcp
end
let m = vecmin(mg(@n.xob.xpcn.nsg13_lv_pmos[vds], @n.xob.xpcn.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xpcn
end
let m = vecmin(mg(@n.xob.xpa.nsg13_lv_pmos[vds], @n.xob.xpa.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xpa
end
let m = vecmin(mg(@n.xob.xpb.nsg13_lv_pmos[vds], @n.xob.xpb.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xpb
end
let m = vecmin(mg(@n.xob.xpd.nsg13_lv_pmos[vds], @n.xob.xpd.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xpd
end
let m = vecmin(mg(@n.xob.xpe.nsg13_lv_pmos[vds], @n.xob.xpe.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xpe
end
let m = vecmin(mg(@n.xob.xpnt.nsg13_lv_pmos[vds], @n.xob.xpnt.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xpnt
end
let m = vecmin(mg(@n.xob.xpfr.nsg13_lv_pmos[vds], @n.xob.xpfr.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xpfr
end
let m = vecmin(mg(@n.xob.xfr.nsg13_lv_pmos[vds], @n.xob.xfr.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xfr
end
let m = vecmin(mg(@n.xob.xcm.xp1.nsg13_lv_pmos[vds], @n.xob.xcm.xp1.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xcm.xp1
end
let m = vecmin(mg(@n.xob.xcm.xp2.nsg13_lv_pmos[vds], @n.xob.xcm.xp2.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xcm.xp2
end
let m = vecmin(mg(@n.xob.xcm.xp3.nsg13_lv_pmos[vds], @n.xob.xcm.xp3.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xcm.xp3
end
let m = vecmin(mg(@n.xob.xcm.xp4.nsg13_lv_pmos[vds], @n.xob.xcm.xp4.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xcm.xp4
end
let m = vecmin(mg(@n.xob.xcm.xp5.nsg13_lv_pmos[vds], @n.xob.xcm.xp5.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xcm.xp5
end
echo "outstage_margin_rest_v = $&mr"
echo "outstage smallest margin rest: $dr"

ac dec 50 1e6 1e10
let g = db(v(outp) - v(outn))
let ph = 180 / pi * cph(v(outp) - v(outn))
let g1 = g[0]
echo "outstage_gain_1mhz_db = $&g1"
let x = mag(v(outn)[0] / v(xob.np)[0])
echo "outstage_follower_gain = $&x"
let x = mag(v(xob.np)[0] / (v(inp)[0] - v(inn)[0]))
echo "outstage_load_node_gain = $&x"
let x = mag(v(xob.xp)[0] / ((v(ap)[0] - v(inp)[0]) / 100))
echo "outstage_rx_ohm = $&x"
let p1 = ph[0]
echo "outstage_phase_1mhz_deg = $&p1"
let gt = g1 - 3.0103
meas ac bw when g = gt fall = 1
let x = bw / 1e6
echo "outstage_bw_mhz = $&x"
* common-mode loop gain: T = -(cms)/(cmr)
ac dec 50 1e3 1e10
let tl = -v(cmsb) / v(cmrb)
let tdb = db(tl)
let tph = 180 / pi * cph(tl)
let t0 = tdb[0]
echo "outstage_loop_dc_gain_db = $&t0"
meas ac fu when tdb = 0 fall = 1
meas ac pha find tph when tdb = 0 fall = 1
let x = fu / 1e6
echo "outstage_loop_unity_mhz = $&x"
let pm = 180 + pha
echo "pm_deg = $&pm"
ac lin 1 25e6 25e6
let g25 = mag(v(outp) - v(outn))
let a = 0.1 / g25
set amp = "$&a"

* transient at 25 MHz: 6 cycles to settle and 4 of 256 points each to measure; the
* amplitude is corrected until the pins carry 400 mVpp differential within 1 %
set runs = 0
repeat 3
  alter @vip[sin] = [ 0 $amp 25e6 0 0 0 ]
  alter @vin[sin] = [ 0 $amp 25e6 0 0 180 ]
  save @n.xob.xm1p.nsg13_lv_nmos[vds] @n.xob.xm1p.nsg13_lv_nmos[vdss] @n.xob.xm1n.nsg13_lv_nmos[vds] @n.xob.xm1n.nsg13_lv_nmos[vdss] @n.xob.xm6p.nsg13_lv_nmos[vds] @n.xob.xm6p.nsg13_lv_nmos[vdss] @n.xob.xm6n.nsg13_lv_nmos[vds] @n.xob.xm6n.nsg13_lv_nmos[vdss] @n.xob.xm5p.nsg13_lv_nmos[vds] @n.xob.xm5p.nsg13_lv_nmos[vdss] @n.xob.xm5n.nsg13_lv_nmos[vds] @n.xob.xm5n.nsg13_lv_nmos[vdss] @n.xob.xna.nsg13_lv_nmos[vds] @n.xob.xna.nsg13_lv_nmos[vdss] @n.xob.xnb.nsg13_lv_nmos[vds] @n.xob.xnb.nsg13_lv_nmos[vdss] @n.xob.xn1.nsg13_lv_nmos[vds] @n.xob.xn1.nsg13_lv_nmos[vdss] @n.xob.xn2.nsg13_lv_nmos[vds] @n.xob.xn2.nsg13_lv_nmos[vdss] @n.xob.xn3.nsg13_lv_nmos[vds] @n.xob.xn3.nsg13_lv_nmos[vdss] @n.xob.xcm.xn1.nsg13_lv_nmos[vds] @n.xob.xcm.xn1.nsg13_lv_nmos[vdss] @n.xob.xcm.xn2.nsg13_lv_nmos[vds] @n.xob.xcm.xn2.nsg13_lv_nmos[vdss] @n.xob.xcm.xn3.nsg13_lv_nmos[vds] @n.xob.xcm.xn3.nsg13_lv_nmos[vdss] @n.xob.xcm.xn4.nsg13_lv_nmos[vds] @n.xob.xcm.xn4.nsg13_lv_nmos[vdss] @n.xob.xp5p.nsg13_lv_pmos[vds] @n.xob.xp5p.nsg13_lv_pmos[vdss] @n.xob.xp2p.nsg13_lv_pmos[vds] @n.xob.xp2p.nsg13_lv_pmos[vdss] @n.xob.xp2n.nsg13_lv_pmos[vds] @n.xob.xp2n.nsg13_lv_pmos[vdss] @n.xob.xp4p.nsg13_lv_pmos[vds] @n.xob.xp4p.nsg13_lv_pmos[vdss] @n.xob.xp7p.nsg13_lv_pmos[vds] @n.xob.xp7p.nsg13_lv_pmos[vdss] @n.xob.xp3p.nsg13_lv_pmos[vds] @n.xob.xp3p.nsg13_lv_pmos[vdss] @n.xob.xp3n.nsg13_lv_pmos[vds] @n.xob.xp3n.nsg13_lv_pmos[vdss] @n.xob.xp6p.nsg13_lv_pmos[vds] @n.xob.xp6p.nsg13_lv_pmos[vdss] @n.xob.xp6n.nsg13_lv_pmos[vds] @n.xob.xp6n.nsg13_lv_pmos[vdss] @n.xob.xq3.nsg13_lv_pmos[vds] @n.xob.xq3.nsg13_lv_pmos[vdss] @n.xob.xplp.nsg13_lv_pmos[vds] @n.xob.xplp.nsg13_lv_pmos[vdss] @n.xob.xpln.nsg13_lv_pmos[vds] @n.xob.xpln.nsg13_lv_pmos[vdss] @n.xob.xfp.nsg13_lv_pmos[vds] @n.xob.xfp.nsg13_lv_pmos[vdss] @n.xob.xfn.nsg13_lv_pmos[vds] @n.xob.xfn.nsg13_lv_pmos[vdss] @n.xob.xpsp.nsg13_lv_pmos[vds] @n.xob.xpsp.nsg13_lv_pmos[vdss] @n.xob.xpsn.nsg13_lv_pmos[vds] @n.xob.xpsn.nsg13_lv_pmos[vdss] @n.xob.xpcp.nsg13_lv_pmos[vds] @n.xob.xpcp.nsg13_lv_pmos[vdss] @n.xob.xpcn.nsg13_lv_pmos[vds] @n.xob.xpcn.nsg13_lv_pmos[vdss] @n.xob.xpa.nsg13_lv_pmos[vds] @n.xob.xpa.nsg13_lv_pmos[vdss] @n.xob.xpb.nsg13_lv_pmos[vds] @n.xob.xpb.nsg13_lv_pmos[vdss] @n.xob.xpd.nsg13_lv_pmos[vds] @n.xob.xpd.nsg13_lv_pmos[vdss] @n.xob.xpe.nsg13_lv_pmos[vds] @n.xob.xpe.nsg13_lv_pmos[vdss] @n.xob.xpnt.nsg13_lv_pmos[vds] @n.xob.xpnt.nsg13_lv_pmos[vdss] @n.xob.xpfr.nsg13_lv_pmos[vds] @n.xob.xpfr.nsg13_lv_pmos[vdss] @n.xob.xfr.nsg13_lv_pmos[vds] @n.xob.xfr.nsg13_lv_pmos[vdss] @n.xob.xcm.xp1.nsg13_lv_pmos[vds] @n.xob.xcm.xp1.nsg13_lv_pmos[vdss] @n.xob.xcm.xp2.nsg13_lv_pmos[vds] @n.xob.xcm.xp2.nsg13_lv_pmos[vdss] @n.xob.xcm.xp3.nsg13_lv_pmos[vds] @n.xob.xcm.xp3.nsg13_lv_pmos[vdss] @n.xob.xcm.xp4.nsg13_lv_pmos[vds] @n.xob.xcm.xp4.nsg13_lv_pmos[vdss] @n.xob.xcm.xp5.nsg13_lv_pmos[vds] @n.xob.xcm.xp5.nsg13_lv_pmos[vdss] v(outp) v(outn) v(xob.np) v(xob.nn) v(xob.dp) v(xob.dn) v(xob.xp) v(xob.xn) v(inp) v(inn) v(xob.sp) v(xob.sn)
  tran 0.15625n 400n 240n 0.15625n
  linearize v(outp) v(outn) v(xob.np) v(xob.nn) v(xob.dp) v(xob.dn) v(xob.xp) v(xob.xn) v(inp) v(inn) v(xob.sp) v(xob.sn)
  let n = length(time) - 1
  let w = 2 * pi * 25e6 * time[0,n-1]
  let d = (v(outp) - v(outn))[0,n-1]
  let f1 = hm(d, w)
  let r = $runs + 1
  set runs = "$&r"
  if abs(f1 / 0.2 - 1) lt 0.01
    break
  end
  let a = $amp * 0.2 / f1
  set amp = "$&a"
end
echo "outstage_hd_runs = $runs"
let dd = (v(xob.nn) - v(xob.np))[0,n-1]
let x = 20 * log10(hm(dd, 3 * w) / hm(dd, w))
echo "outstage_hd3_load_dbc = $&x"
let dd = (v(xob.dn) - v(xob.dp))[0,n-1]
let x = 20 * log10(hm(dd, 3 * w) / hm(dd, w))
echo "outstage_hd3_fold_dbc = $&x"
let dd = (v(inp) - v(inn) - v(xob.xp) + v(xob.xn))[0,n-1]
let x = 20 * log10(hm(dd, 3 * w) / hm(dd, w))
echo "outstage_hd3_iin_dbc = $&x"
let dd = (v(xob.sp) - v(xob.sn))[0,n-1]
let x = 20 * log10(hm(dd, 3 * w) / hm(dd, w))
echo "outstage_hd3_sp_dbc = $&x"
let x = 20 * log10(hm(d, 3 * w) / f1)
echo "outstage_hd3_dbc = $&x"
let x = 20 * log10(hm(d, 2 * w) / f1)
echo "outstage_hd2_dbc = $&x"
let x = 20 * log10(hm(v(outp)[0,n-1], 2 * w) / hm(v(outp)[0,n-1], w))
echo "outstage_hd2_side_dbc = $&x"
let x = 2 * f1
echo "outstage_out_vpp = $&x"
let x = minimum(v(xob.np))
echo "outstage_load_node_min_v = $&x"
* the smallest |Vds| - |Vdsat| of every device of the stage
let mr = 1
set dr = none
let m = vecmin(mg(@n.xob.xm1p.nsg13_lv_nmos[vds], @n.xob.xm1p.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xm1p
end
let m = vecmin(mg(@n.xob.xm1n.nsg13_lv_nmos[vds], @n.xob.xm1n.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xm1n
end
let m = vecmin(mg(@n.xob.xm6p.nsg13_lv_nmos[vds], @n.xob.xm6p.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xm6p
end
let m = vecmin(mg(@n.xob.xm6n.nsg13_lv_nmos[vds], @n.xob.xm6n.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xm6n
end
let m = vecmin(mg(@n.xob.xm5p.nsg13_lv_nmos[vds], @n.xob.xm5p.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xm5p
end
let m = vecmin(mg(@n.xob.xm5n.nsg13_lv_nmos[vds], @n.xob.xm5n.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xm5n
end
let m = vecmin(mg(@n.xob.xna.nsg13_lv_nmos[vds], @n.xob.xna.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xna
end
let m = vecmin(mg(@n.xob.xnb.nsg13_lv_nmos[vds], @n.xob.xnb.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xnb
end
let m = vecmin(mg(@n.xob.xn1.nsg13_lv_nmos[vds], @n.xob.xn1.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xn1
end
let m = vecmin(mg(@n.xob.xn2.nsg13_lv_nmos[vds], @n.xob.xn2.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xn2
end
let m = vecmin(mg(@n.xob.xn3.nsg13_lv_nmos[vds], @n.xob.xn3.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xn3
end
let m = vecmin(mg(@n.xob.xcm.xn1.nsg13_lv_nmos[vds], @n.xob.xcm.xn1.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xcm.xn1
end
let m = vecmin(mg(@n.xob.xcm.xn2.nsg13_lv_nmos[vds], @n.xob.xcm.xn2.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xcm.xn2
end
let m = vecmin(mg(@n.xob.xcm.xn3.nsg13_lv_nmos[vds], @n.xob.xcm.xn3.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xcm.xn3
end
let m = vecmin(mg(@n.xob.xcm.xn4.nsg13_lv_nmos[vds], @n.xob.xcm.xn4.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xcm.xn4
end
let m = vecmin(mg(@n.xob.xp5p.nsg13_lv_pmos[vds], @n.xob.xp5p.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xp5p
end
let m = vecmin(mg(@n.xob.xp2p.nsg13_lv_pmos[vds], @n.xob.xp2p.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xp2p
end
let m = vecmin(mg(@n.xob.xp2n.nsg13_lv_pmos[vds], @n.xob.xp2n.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xp2n
end
let m = vecmin(mg(@n.xob.xp4p.nsg13_lv_pmos[vds], @n.xob.xp4p.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xp4p
end
let m = vecmin(mg(@n.xob.xp7p.nsg13_lv_pmos[vds], @n.xob.xp7p.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xp7p
end
let m = vecmin(mg(@n.xob.xp3p.nsg13_lv_pmos[vds], @n.xob.xp3p.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xp3p
end
let m = vecmin(mg(@n.xob.xp3n.nsg13_lv_pmos[vds], @n.xob.xp3n.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xp3n
end
let m = vecmin(mg(@n.xob.xp6p.nsg13_lv_pmos[vds], @n.xob.xp6p.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xp6p
end
let m = vecmin(mg(@n.xob.xp6n.nsg13_lv_pmos[vds], @n.xob.xp6n.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xp6n
end
let m = vecmin(mg(@n.xob.xq3.nsg13_lv_pmos[vds], @n.xob.xq3.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xq3
end
let m = vecmin(mg(@n.xob.xplp.nsg13_lv_pmos[vds], @n.xob.xplp.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xplp
end
let m = vecmin(mg(@n.xob.xpln.nsg13_lv_pmos[vds], @n.xob.xpln.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xpln
end
let m = vecmin(mg(@n.xob.xfp.nsg13_lv_pmos[vds], @n.xob.xfp.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xfp
end
let m = vecmin(mg(@n.xob.xfn.nsg13_lv_pmos[vds], @n.xob.xfn.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xfn
end
let m = vecmin(mg(@n.xob.xpsp.nsg13_lv_pmos[vds], @n.xob.xpsp.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xpsp
end
let m = vecmin(mg(@n.xob.xpsn.nsg13_lv_pmos[vds], @n.xob.xpsn.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xpsn
end
let m = vecmin(mg(@n.xob.xpcp.nsg13_lv_pmos[vds], @n.xob.xpcp.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xpcp
end
let m = vecmin(mg(@n.xob.xpcn.nsg13_lv_pmos[vds], @n.xob.xpcn.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xpcn
end
let m = vecmin(mg(@n.xob.xpa.nsg13_lv_pmos[vds], @n.xob.xpa.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xpa
end
let m = vecmin(mg(@n.xob.xpb.nsg13_lv_pmos[vds], @n.xob.xpb.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xpb
end
let m = vecmin(mg(@n.xob.xpd.nsg13_lv_pmos[vds], @n.xob.xpd.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xpd
end
let m = vecmin(mg(@n.xob.xpe.nsg13_lv_pmos[vds], @n.xob.xpe.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xpe
end
let m = vecmin(mg(@n.xob.xpnt.nsg13_lv_pmos[vds], @n.xob.xpnt.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xpnt
end
let m = vecmin(mg(@n.xob.xpfr.nsg13_lv_pmos[vds], @n.xob.xpfr.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xpfr
end
let m = vecmin(mg(@n.xob.xfr.nsg13_lv_pmos[vds], @n.xob.xfr.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xfr
end
let m = vecmin(mg(@n.xob.xcm.xp1.nsg13_lv_pmos[vds], @n.xob.xcm.xp1.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xcm.xp1
end
let m = vecmin(mg(@n.xob.xcm.xp2.nsg13_lv_pmos[vds], @n.xob.xcm.xp2.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xcm.xp2
end
let m = vecmin(mg(@n.xob.xcm.xp3.nsg13_lv_pmos[vds], @n.xob.xcm.xp3.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xcm.xp3
end
let m = vecmin(mg(@n.xob.xcm.xp4.nsg13_lv_pmos[vds], @n.xob.xcm.xp4.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xcm.xp4
end
let m = vecmin(mg(@n.xob.xcm.xp5.nsg13_lv_pmos[vds], @n.xob.xcm.xp5.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xob.xcm.xp5
end
echo "outstage_margin_peaks_v = $&mr"
echo "outstage smallest margin peaks: $dr"
.endc
.end
