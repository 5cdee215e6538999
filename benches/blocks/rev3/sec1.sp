* sec1: S1 alone into S2's R1: gain, f0, HD3 at +/- 50 mV at its node, levels, headroom, cmfb margin
* S1 from the pins' 0.60 V common mode through 50 ohm a side; its node drives S2's R1 into a
* real gm1pf X node, whose output is held near node 1's level by a source; the bench adds at
* that X node a sink for R1's DC current (4 I0 times 1.5 kohm over R1, on the X-sink line),
* as S2's replica sink will; codes ctune 3'b011, rtune 3'b100
* copy a has its cmfb closed; copy b (suffix b) has the cmfb's sensing lines broken by
* 1 GH inductors, with the AC test signal on them through 1 F, for the loop gain
.include header.sp
vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias 100u
xb ibias vbn vbp vbx vbfp vbl vref vrl vbs2 vbs3 vbs4 vdd vss bias
xtune vdd vdd 0 0 0 vdd ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2 vdd vss tunedrv
xw1 vbn vss cparasitic c=20f
xw2 vbp vss cparasitic c=20f
xw5 vbl vss cparasitic c=20f
xw6 vrl vss cparasitic c=20f

vcm cm 0 0.6
vip ap cm dc 0 ac 0.5 sin(0 0.1 25e6 0 0 0)
vin an cm dc 0 ac -0.5 sin(0 0.1 25e6 0 0 180)
rip ap inp 50
rin an inn 50
xs1 inp inn o1p o1n xp xn o1p o1n ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2 ibias vbn vbp vbx vbl vref vrl vbs3 vdd vss sec1
* loads: S2's R1 (R4 and R3 of the bank unused, shorted) into a real gm1pf X node
vh h 0 0.6
xlp 0 0 o1p lxp 0 0 rt0 rt1 rt2 rtb0 rtb1 rtb2 vdd vss rbank_s2
xln 0 0 o1n lxn 0 0 rt0 rt1 rt2 rtb0 rtb1 rtb2 vdd vss rbank_s2
xgl1 lxp h gl1 gl1 vbp vbs2 vdd vss gm1pf
xgl2 lxn h gl2 gl2 vbp vbs2 vdd vss gm1pf
xsl1 lxp vbx vss vss sg13_lv_nmos w=189u l=1u ng=27
xsl2 lxn vbx vss vss sg13_lv_nmos w=189u l=1u ng=27
xwl1 lxp vss cparasitic c=5f
xwl2 lxn vss cparasitic c=5f

* copy b, for the cmfb loop gain
vipb apb cm dc 0
vinb anb cm dc 0
ripb apb inpb 50
rinb anb innb 50
xs1b inpb innb o1pb o1nb xpb xnb sp sn ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2 ibias vbn vbp vbx vbl vref vrl vbs3 vdd vss sec1
xlpb 0 0 o1pb lxpb 0 0 rt0 rt1 rt2 rtb0 rtb1 rtb2 vdd vss rbank_s2
xlnb 0 0 o1nb lxnb 0 0 rt0 rt1 rt2 rtb0 rtb1 rtb2 vdd vss rbank_s2
xgl1b lxpb h gl1b gl1b vbp vbs2 vdd vss gm1pf
xgl2b lxnb h gl2b gl2b vbp vbs2 vdd vss gm1pf
xsl1b lxpb vbx vss vss sg13_lv_nmos w=189u l=1u ng=27
xsl2b lxnb vbx vss vss sg13_lv_nmos w=189u l=1u ng=27
lbp o1pb sp 1e9
lbn o1nb sn 1e9
vt t 0 dc 0 ac 1
cbp t sp 1
cbn t sn 1

.control
set num_threads=1
define hc(y, w) mean(y * cos(w)) - j(mean(y * sin(w)))
define hm(y, w) mag(hc(y, w)) * 2
define mg(vds, vdss) abs(vds) - abs(vdss)
op
let x = v(o1p)
echo "sec1_node_v = $&x"
let x = v(vrl)
echo "sec1_vrl_v = $&x"
let x = v(xp)
echo "sec1_x_v = $&x"
let x = v(lxp)
echo "sec1_load_x_v = $&x"
let x = @n.xs1.xgp.xm1.nsg13_lv_nmos[ids] * 1e6
echo "sec1_cg_ua = $&x"
let x = @n.xgl1.xm1.nsg13_lv_nmos[ids] * 1e6
echo "sec1_load_cg_ua = $&x"
let x = @n.xs1.xm4.nsg13_lv_nmos[ids] * 1e6
echo "sec1_cmfb_sink_ua = $&x"
let x = mg(@n.xs1.xgp.xm1.nsg13_lv_nmos[vds], @n.xs1.xgp.xm1.nsg13_lv_nmos[vdss])
echo "sec1_cg_margin_rest_v = $&x"
let x = @n.xs1.xgp.xm1.nsg13_lv_nmos[vdss]
echo "sec1_cg_vdsat_v = $&x"
let x = -i(vdd) * 1e3
echo "sec1_bench_supply_ma = $&x"
* headroom at rest: the smallest |Vds| - |Vdsat| of every S1 device and the vrl block
let mr = 1
set dr = none
let m = vecmin(mg(@n.xs1.xgp.xm1.nsg13_lv_nmos[vds], @n.xs1.xgp.xm1.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xgp.xm1
end
let m = vecmin(mg(@n.xs1.xgp.xm2.nsg13_lv_nmos[vds], @n.xs1.xgp.xm2.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xgp.xm2
end
let m = vecmin(mg(@n.xs1.xgp.xm5.nsg13_lv_nmos[vds], @n.xs1.xgp.xm5.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xgp.xm5
end
let m = vecmin(mg(@n.xs1.xgp.xm6.nsg13_lv_nmos[vds], @n.xs1.xgp.xm6.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xgp.xm6
end
let m = vecmin(mg(@n.xs1.xgn.xm1.nsg13_lv_nmos[vds], @n.xs1.xgn.xm1.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xgn.xm1
end
let m = vecmin(mg(@n.xs1.xgn.xm2.nsg13_lv_nmos[vds], @n.xs1.xgn.xm2.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xgn.xm2
end
let m = vecmin(mg(@n.xs1.xgn.xm5.nsg13_lv_nmos[vds], @n.xs1.xgn.xm5.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xgn.xm5
end
let m = vecmin(mg(@n.xs1.xgn.xm6.nsg13_lv_nmos[vds], @n.xs1.xgn.xm6.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xgn.xm6
end
let m = vecmin(mg(@n.xs1.xm1.nsg13_lv_nmos[vds], @n.xs1.xm1.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xm1
end
let m = vecmin(mg(@n.xs1.xm2.nsg13_lv_nmos[vds], @n.xs1.xm2.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xm2
end
let m = vecmin(mg(@n.xs1.xm3.nsg13_lv_nmos[vds], @n.xs1.xm3.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xm3
end
let m = vecmin(mg(@n.xs1.xm4.nsg13_lv_nmos[vds], @n.xs1.xm4.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xm4
end
let m = vecmin(mg(@n.xs1.xm5.nsg13_lv_nmos[vds], @n.xs1.xm5.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xm5
end
let m = vecmin(mg(@n.xs1.xcm.xn1.nsg13_lv_nmos[vds], @n.xs1.xcm.xn1.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xcm.xn1
end
let m = vecmin(mg(@n.xs1.xcm.xn2.nsg13_lv_nmos[vds], @n.xs1.xcm.xn2.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xcm.xn2
end
let m = vecmin(mg(@n.xs1.xcm.xn3.nsg13_lv_nmos[vds], @n.xs1.xcm.xn3.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xcm.xn3
end
let m = vecmin(mg(@n.xs1.xcm.xn4.nsg13_lv_nmos[vds], @n.xs1.xcm.xn4.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xcm.xn4
end
let m = vecmin(mg(@n.xb.xn10.nsg13_lv_nmos[vds], @n.xb.xn10.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xb.xn10
end
let m = vecmin(mg(@n.xb.xn11.nsg13_lv_nmos[vds], @n.xb.xn11.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xb.xn11
end
let m = vecmin(mg(@n.xb.xn13.nsg13_lv_nmos[vds], @n.xb.xn13.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xb.xn13
end
let m = vecmin(mg(@n.xs1.xgp.xp3.nsg13_lv_pmos[vds], @n.xs1.xgp.xp3.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xgp.xp3
end
let m = vecmin(mg(@n.xs1.xgp.xp4.nsg13_lv_pmos[vds], @n.xs1.xgp.xp4.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xgp.xp4
end
let m = vecmin(mg(@n.xs1.xgp.xp5.nsg13_lv_pmos[vds], @n.xs1.xgp.xp5.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xgp.xp5
end
let m = vecmin(mg(@n.xs1.xgn.xp3.nsg13_lv_pmos[vds], @n.xs1.xgn.xp3.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xgn.xp3
end
let m = vecmin(mg(@n.xs1.xgn.xp4.nsg13_lv_pmos[vds], @n.xs1.xgn.xp4.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xgn.xp4
end
let m = vecmin(mg(@n.xs1.xgn.xp5.nsg13_lv_pmos[vds], @n.xs1.xgn.xp5.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xgn.xp5
end
let m = vecmin(mg(@n.xs1.xp1.nsg13_lv_pmos[vds], @n.xs1.xp1.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xp1
end
let m = vecmin(mg(@n.xs1.xp2.nsg13_lv_pmos[vds], @n.xs1.xp2.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xp2
end
let m = vecmin(mg(@n.xs1.xp3.nsg13_lv_pmos[vds], @n.xs1.xp3.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xp3
end
let m = vecmin(mg(@n.xs1.xcm.xp1.nsg13_lv_pmos[vds], @n.xs1.xcm.xp1.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xcm.xp1
end
let m = vecmin(mg(@n.xs1.xcm.xp2.nsg13_lv_pmos[vds], @n.xs1.xcm.xp2.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xcm.xp2
end
let m = vecmin(mg(@n.xs1.xcm.xp3.nsg13_lv_pmos[vds], @n.xs1.xcm.xp3.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xcm.xp3
end
let m = vecmin(mg(@n.xs1.xcm.xp4.nsg13_lv_pmos[vds], @n.xs1.xcm.xp4.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xcm.xp4
end
let m = vecmin(mg(@n.xs1.xcm.xp5.nsg13_lv_pmos[vds], @n.xs1.xcm.xp5.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xcm.xp5
end
let m = vecmin(mg(@n.xb.xp8.nsg13_lv_pmos[vds], @n.xb.xp8.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xb.xp8
end
let m = vecmin(mg(@n.xb.xp10.nsg13_lv_pmos[vds], @n.xb.xp10.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xb.xp10
end
echo "sec1_margin_rest_v = $&mr"
echo "sec1 smallest margin rest: $dr"

* gain at 1 MHz and f0 (3.01 dB below it), differential, from the source voltages
ac dec 100 1e6 2e9
let g = db(v(o1p) - v(o1n))
let g1 = g[0]
echo "sec1_gain_1mhz_db = $&g1"
let gt = g1 - 3.0103
meas ac f0 when g = gt fall = 1
let x = f0 / 1e6
echo "sec1_f0_mhz = $&x"
* cmfb loop gain: T = -(node common mode)/(sensed common mode)
ac dec 50 1e3 1e9
let tl = -(v(o1pb) + v(o1nb)) / 2 / v(sp)
let tdb = db(tl)
let tph = 180 / pi * cph(tl)
meas ac fu when tdb = 0 fall = 1
meas ac pha find tph when tdb = 0 fall = 1
let pm = 180 + pha
let t0 = tdb[0]
echo "cmfb_dc_gain_db = $&t0"
let x = fu / 1e6
echo "cmfb_unity_mhz = $&x"
echo "cmfb_pm_deg = $&pm"
ac lin 1 25e6 25e6
let g25 = mag(v(o1p) - v(o1n))
echo "sec1_gain_25mhz = $&g25"
let a = 0.05 / g25
set amp = "$&a"

* transient at 25 MHz: 6 cycles to settle, 4 of 256 points each to measure; the amplitude
* is corrected by the measured fundamental until the node swings +/- 50 mV a side within 1 %
set runs = 0
repeat 3
  alter @vip[sin] = [ 0 $amp 25e6 0 0 0 ]
  alter @vin[sin] = [ 0 $amp 25e6 0 0 180 ]
  save @n.xs1.xgp.xm1.nsg13_lv_nmos[vds] @n.xs1.xgp.xm1.nsg13_lv_nmos[vdss] @n.xs1.xgp.xm2.nsg13_lv_nmos[vds] @n.xs1.xgp.xm2.nsg13_lv_nmos[vdss] @n.xs1.xgp.xm5.nsg13_lv_nmos[vds] @n.xs1.xgp.xm5.nsg13_lv_nmos[vdss] @n.xs1.xgp.xm6.nsg13_lv_nmos[vds] @n.xs1.xgp.xm6.nsg13_lv_nmos[vdss] @n.xs1.xgn.xm1.nsg13_lv_nmos[vds] @n.xs1.xgn.xm1.nsg13_lv_nmos[vdss] @n.xs1.xgn.xm2.nsg13_lv_nmos[vds] @n.xs1.xgn.xm2.nsg13_lv_nmos[vdss] @n.xs1.xgn.xm5.nsg13_lv_nmos[vds] @n.xs1.xgn.xm5.nsg13_lv_nmos[vdss] @n.xs1.xgn.xm6.nsg13_lv_nmos[vds] @n.xs1.xgn.xm6.nsg13_lv_nmos[vdss] @n.xs1.xm1.nsg13_lv_nmos[vds] @n.xs1.xm1.nsg13_lv_nmos[vdss] @n.xs1.xm2.nsg13_lv_nmos[vds] @n.xs1.xm2.nsg13_lv_nmos[vdss] @n.xs1.xm3.nsg13_lv_nmos[vds] @n.xs1.xm3.nsg13_lv_nmos[vdss] @n.xs1.xm4.nsg13_lv_nmos[vds] @n.xs1.xm4.nsg13_lv_nmos[vdss] @n.xs1.xm5.nsg13_lv_nmos[vds] @n.xs1.xm5.nsg13_lv_nmos[vdss] @n.xs1.xcm.xn1.nsg13_lv_nmos[vds] @n.xs1.xcm.xn1.nsg13_lv_nmos[vdss] @n.xs1.xcm.xn2.nsg13_lv_nmos[vds] @n.xs1.xcm.xn2.nsg13_lv_nmos[vdss] @n.xs1.xcm.xn3.nsg13_lv_nmos[vds] @n.xs1.xcm.xn3.nsg13_lv_nmos[vdss] @n.xs1.xcm.xn4.nsg13_lv_nmos[vds] @n.xs1.xcm.xn4.nsg13_lv_nmos[vdss] @n.xb.xn10.nsg13_lv_nmos[vds] @n.xb.xn10.nsg13_lv_nmos[vdss] @n.xb.xn11.nsg13_lv_nmos[vds] @n.xb.xn11.nsg13_lv_nmos[vdss] @n.xb.xn13.nsg13_lv_nmos[vds] @n.xb.xn13.nsg13_lv_nmos[vdss] @n.xs1.xgp.xp3.nsg13_lv_pmos[vds] @n.xs1.xgp.xp3.nsg13_lv_pmos[vdss] @n.xs1.xgp.xp4.nsg13_lv_pmos[vds] @n.xs1.xgp.xp4.nsg13_lv_pmos[vdss] @n.xs1.xgp.xp5.nsg13_lv_pmos[vds] @n.xs1.xgp.xp5.nsg13_lv_pmos[vdss] @n.xs1.xgn.xp3.nsg13_lv_pmos[vds] @n.xs1.xgn.xp3.nsg13_lv_pmos[vdss] @n.xs1.xgn.xp4.nsg13_lv_pmos[vds] @n.xs1.xgn.xp4.nsg13_lv_pmos[vdss] @n.xs1.xgn.xp5.nsg13_lv_pmos[vds] @n.xs1.xgn.xp5.nsg13_lv_pmos[vdss] @n.xs1.xp1.nsg13_lv_pmos[vds] @n.xs1.xp1.nsg13_lv_pmos[vdss] @n.xs1.xp2.nsg13_lv_pmos[vds] @n.xs1.xp2.nsg13_lv_pmos[vdss] @n.xs1.xp3.nsg13_lv_pmos[vds] @n.xs1.xp3.nsg13_lv_pmos[vdss] @n.xs1.xcm.xp1.nsg13_lv_pmos[vds] @n.xs1.xcm.xp1.nsg13_lv_pmos[vdss] @n.xs1.xcm.xp2.nsg13_lv_pmos[vds] @n.xs1.xcm.xp2.nsg13_lv_pmos[vdss] @n.xs1.xcm.xp3.nsg13_lv_pmos[vds] @n.xs1.xcm.xp3.nsg13_lv_pmos[vdss] @n.xs1.xcm.xp4.nsg13_lv_pmos[vds] @n.xs1.xcm.xp4.nsg13_lv_pmos[vdss] @n.xs1.xcm.xp5.nsg13_lv_pmos[vds] @n.xs1.xcm.xp5.nsg13_lv_pmos[vdss] @n.xb.xp8.nsg13_lv_pmos[vds] @n.xb.xp8.nsg13_lv_pmos[vdss] @n.xb.xp10.nsg13_lv_pmos[vds] @n.xb.xp10.nsg13_lv_pmos[vdss] v(o1p) v(o1n) @n.xs1.xgp.xm1.nsg13_lv_nmos[ids]
  tran 0.15625n 400n 240n 0.15625n
  linearize v(o1p) v(o1n) @n.xs1.xgp.xm1.nsg13_lv_nmos[ids]
  let n = length(time) - 1
  let w = 2 * pi * 25e6 * time[0,n-1]
  let d = (v(o1p) - v(o1n))[0,n-1]
  let f1 = hm(d, w)
  let r = $runs + 1
  set runs = "$&r"
  if abs(f1 / 0.1 - 1) lt 0.01
    break
  end
  let a = $amp * 0.1 / f1
  set amp = "$&a"
end
echo "sec1_hd_runs = $runs"
let x = 20 * log10(hm(d, 3 * w) / f1)
echo "sec1_hd3_dbc = $&x"
let x = 20 * log10(hm(d, 2 * w) / f1)
echo "sec1_hd2_dbc = $&x"
let x = 20 * log10(hm(v(o1p)[0,n-1], 2 * w) / hm(v(o1p)[0,n-1], w))
echo "sec1_hd2_side_dbc = $&x"
let x = f1 / 2
echo "sec1_node_peak_v = $&x"
let i = @n.xs1.xgp.xm1.nsg13_lv_nmos[ids]
let x = minimum(i) * 1e6
echo "sec1_cg_min_ua = $&x"
let x = maximum(i) * 1e6
echo "sec1_cg_max_ua = $&x"
* headroom over the transient's whole run, peaks included
let mr = 1
set dr = none
let m = vecmin(mg(@n.xs1.xgp.xm1.nsg13_lv_nmos[vds], @n.xs1.xgp.xm1.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xgp.xm1
end
let m = vecmin(mg(@n.xs1.xgp.xm2.nsg13_lv_nmos[vds], @n.xs1.xgp.xm2.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xgp.xm2
end
let m = vecmin(mg(@n.xs1.xgp.xm5.nsg13_lv_nmos[vds], @n.xs1.xgp.xm5.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xgp.xm5
end
let m = vecmin(mg(@n.xs1.xgp.xm6.nsg13_lv_nmos[vds], @n.xs1.xgp.xm6.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xgp.xm6
end
let m = vecmin(mg(@n.xs1.xgn.xm1.nsg13_lv_nmos[vds], @n.xs1.xgn.xm1.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xgn.xm1
end
let m = vecmin(mg(@n.xs1.xgn.xm2.nsg13_lv_nmos[vds], @n.xs1.xgn.xm2.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xgn.xm2
end
let m = vecmin(mg(@n.xs1.xgn.xm5.nsg13_lv_nmos[vds], @n.xs1.xgn.xm5.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xgn.xm5
end
let m = vecmin(mg(@n.xs1.xgn.xm6.nsg13_lv_nmos[vds], @n.xs1.xgn.xm6.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xgn.xm6
end
let m = vecmin(mg(@n.xs1.xm1.nsg13_lv_nmos[vds], @n.xs1.xm1.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xm1
end
let m = vecmin(mg(@n.xs1.xm2.nsg13_lv_nmos[vds], @n.xs1.xm2.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xm2
end
let m = vecmin(mg(@n.xs1.xm3.nsg13_lv_nmos[vds], @n.xs1.xm3.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xm3
end
let m = vecmin(mg(@n.xs1.xm4.nsg13_lv_nmos[vds], @n.xs1.xm4.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xm4
end
let m = vecmin(mg(@n.xs1.xm5.nsg13_lv_nmos[vds], @n.xs1.xm5.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xm5
end
let m = vecmin(mg(@n.xs1.xcm.xn1.nsg13_lv_nmos[vds], @n.xs1.xcm.xn1.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xcm.xn1
end
let m = vecmin(mg(@n.xs1.xcm.xn2.nsg13_lv_nmos[vds], @n.xs1.xcm.xn2.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xcm.xn2
end
let m = vecmin(mg(@n.xs1.xcm.xn3.nsg13_lv_nmos[vds], @n.xs1.xcm.xn3.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xcm.xn3
end
let m = vecmin(mg(@n.xs1.xcm.xn4.nsg13_lv_nmos[vds], @n.xs1.xcm.xn4.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xcm.xn4
end
let m = vecmin(mg(@n.xb.xn10.nsg13_lv_nmos[vds], @n.xb.xn10.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xb.xn10
end
let m = vecmin(mg(@n.xb.xn11.nsg13_lv_nmos[vds], @n.xb.xn11.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xb.xn11
end
let m = vecmin(mg(@n.xb.xn13.nsg13_lv_nmos[vds], @n.xb.xn13.nsg13_lv_nmos[vdss]))
if m < mr
  let mr = m
  set dr = xb.xn13
end
let m = vecmin(mg(@n.xs1.xgp.xp3.nsg13_lv_pmos[vds], @n.xs1.xgp.xp3.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xgp.xp3
end
let m = vecmin(mg(@n.xs1.xgp.xp4.nsg13_lv_pmos[vds], @n.xs1.xgp.xp4.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xgp.xp4
end
let m = vecmin(mg(@n.xs1.xgp.xp5.nsg13_lv_pmos[vds], @n.xs1.xgp.xp5.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xgp.xp5
end
let m = vecmin(mg(@n.xs1.xgn.xp3.nsg13_lv_pmos[vds], @n.xs1.xgn.xp3.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xgn.xp3
end
let m = vecmin(mg(@n.xs1.xgn.xp4.nsg13_lv_pmos[vds], @n.xs1.xgn.xp4.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xgn.xp4
end
let m = vecmin(mg(@n.xs1.xgn.xp5.nsg13_lv_pmos[vds], @n.xs1.xgn.xp5.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xgn.xp5
end
let m = vecmin(mg(@n.xs1.xp1.nsg13_lv_pmos[vds], @n.xs1.xp1.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xp1
end
let m = vecmin(mg(@n.xs1.xp2.nsg13_lv_pmos[vds], @n.xs1.xp2.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xp2
end
let m = vecmin(mg(@n.xs1.xp3.nsg13_lv_pmos[vds], @n.xs1.xp3.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xp3
end
let m = vecmin(mg(@n.xs1.xcm.xp1.nsg13_lv_pmos[vds], @n.xs1.xcm.xp1.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xcm.xp1
end
let m = vecmin(mg(@n.xs1.xcm.xp2.nsg13_lv_pmos[vds], @n.xs1.xcm.xp2.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xcm.xp2
end
let m = vecmin(mg(@n.xs1.xcm.xp3.nsg13_lv_pmos[vds], @n.xs1.xcm.xp3.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xcm.xp3
end
let m = vecmin(mg(@n.xs1.xcm.xp4.nsg13_lv_pmos[vds], @n.xs1.xcm.xp4.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xcm.xp4
end
let m = vecmin(mg(@n.xs1.xcm.xp5.nsg13_lv_pmos[vds], @n.xs1.xcm.xp5.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xs1.xcm.xp5
end
let m = vecmin(mg(@n.xb.xp8.nsg13_lv_pmos[vds], @n.xb.xp8.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xb.xp8
end
let m = vecmin(mg(@n.xb.xp10.nsg13_lv_pmos[vds], @n.xb.xp10.nsg13_lv_pmos[vdss]))
if m < mr
  let mr = m
  set dr = xb.xp10
end
echo "sec1_margin_peaks_v = $&mr"
echo "sec1 smallest margin peaks: $dr"
.endc
.end
