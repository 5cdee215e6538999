* hd3sec: each section's own HD3 and HD2 at its full swing, 25 MHz, in its own section bench
* full-swing assumption: every section carries 400 mVpp differential at its output, the
* filter's output swing; at tt each section's gain at 25 MHz is near 1 (0.93 to 1.02 in
* the sections bench), so this is each section's swing at 400 mVpp at the pins within 10 %;
* at ss_cold the filter's gain falls and S1..S3 carry up to 1.7 times more in the filter
* each section alone, one shared bias cell and code driver; codes ctune 3'b011, rtune 3'b100
.include header.sp
vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias 100u
xb ibias vbn vbp vbx vbfp vbl vref vrl vdd vss bias
xtune vdd vdd 0 0 0 vdd ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2 vdd vss tunedrv
* bias-line wire loads as in reef_delay
xw1 vbn vss cparasitic c=20f
xw2 vbp vss cparasitic c=20f
xw4 vref vss cparasitic c=20f
xw5 vbl vss cparasitic c=20f
xw6 vrl vss cparasitic c=20f

* sources: S1 from the pins' 0.60 V common mode through 50 ohm a side; S2..S4 from the
* section output reference through a buffer (vref is 5 kohm and R1 draws tens of uA)
* and 100 ohm a side, about the own output resistance of the B2 follower that drives them
* amplitudes here are placeholders: the control block sets them from the 25 MHz gain
vcm1 cm1 0 0.6
ecm cm 0 vref 0 1
v1p a1p cm1 dc 0 ac 0.5 sin(0 0.1 25e6 0 0 0)
v1n a1n cm1 dc 0 ac -0.5 sin(0 0.1 25e6 0 0 180)
r1p a1p i1p 50
r1n a1n i1n 50
v2p a2p cm dc 0 ac 0.5 sin(0 0.1 25e6 0 0 0)
v2n a2n cm dc 0 ac -0.5 sin(0 0.1 25e6 0 0 180)
r2p a2p i2p 100
r2n a2n i2n 100
v3p a3p cm dc 0 ac 0.5 sin(0 0.1 25e6 0 0 0)
v3n a3n cm dc 0 ac -0.5 sin(0 0.1 25e6 0 0 180)
r3p a3p i3p 100
r3n a3n i3n 100
v4p a4p cm dc 0 ac 0.5 sin(0 0.1 25e6 0 0 0)
v4n a4n cm dc 0 ac -0.5 sin(0 0.1 25e6 0 0 180)
r4p a4p i4p 100
r4n a4n i4n 100

* the sections, cmfb sensing their own outputs as in reef_delay
xs1 i1p i1n o1p o1n x1p x1n o1p o1n ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2 ibias vbn vbp vbx vbl vref vrl vdd vss sec1
xs2 i2p i2n o2p o2n o2p o2n ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2 ibias vbn vbp vbx vbl vref vrl vdd vss sec2
xs3 i3p i3n o3p o3n o3p o3n ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2 ibias vbn vbp vbx vbl vref vrl vdd vss sec3
xs4 i4p i4n o4p o4n o4p o4n ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2 ibias vbn vbp vbx vbl vref vrl vdd vss sec4

* loads: S1..S3 into the next section's R1 and a real gm1pf X node (R4 and R3 of the
* load bank unused, shorted), the gm1pf outputs held near node 1's level; S4 into the
* output stage with its pin loads
vh h 0 0.6
xl1p 0 0 o1p l1p 0 0 rt0 rt1 rt2 rtb0 rtb1 rtb2 vdd vss rbank_s2
xl1n 0 0 o1n l1n 0 0 rt0 rt1 rt2 rtb0 rtb1 rtb2 vdd vss rbank_s2
xl2p 0 0 o2p l2p 0 0 rt0 rt1 rt2 rtb0 rtb1 rtb2 vdd vss rbank_s3
xl2n 0 0 o2n l2n 0 0 rt0 rt1 rt2 rtb0 rtb1 rtb2 vdd vss rbank_s3
xl3p 0 0 o3p l3p 0 0 rt0 rt1 rt2 rtb0 rtb1 rtb2 vdd vss rbank_s4
xl3n 0 0 o3n l3n 0 0 rt0 rt1 rt2 rtb0 rtb1 rtb2 vdd vss rbank_s4
xg1p l1p h g1p g1p vbn vbp vbx vbl vdd vss gm1pf
xg1n l1n h g1n g1n vbn vbp vbx vbl vdd vss gm1pf
xg2p l2p h g2p g2p vbn vbp vbx vbl vdd vss gm1pf
xg2n l2n h g2n g2n vbn vbp vbx vbl vdd vss gm1pf
xg3p l3p h g3p g3p vbn vbp vbx vbl vdd vss gm1pf
xg3n l3n h g3n g3n vbn vbp vbx vbl vdd vss gm1pf
xwl1p l1p vss cparasitic c=5f
xwl1n l1n vss cparasitic c=5f
xwl2p l2p vss cparasitic c=5f
xwl2n l2n vss cparasitic c=5f
xwl3p l3p vss cparasitic c=5f
xwl3n l3n vss cparasitic c=5f
xob o4n o4p outp outn obcm obcm ibias vref vdd vss outbuf
clp outp 0 1p
cln outn 0 1p
rlp outp 0 10k
rln outn 0 10k

.control
set num_threads=1
* single-bin DFT over whole cycles at phase w: half the complex amplitude, and the peak amplitude
define hc(y, w) mean(y * cos(w)) - j(mean(y * sin(w)))
define hm(y, w) mag(hc(y, w)) * 2
op
let l = v(vref)
echo "hd3sec_vref_v = $&l"
let l = v(o2p)
echo "hd3sec_s2_out_dc_v = $&l"
let l = @n.xs1.xgp.xm1.nsg13_lv_nmos[ids] * 1e6
echo "s1_gm1_ids_rest_ua = $&l"
let l = @n.xs2.xhp.xg1.xm1.nsg13_lv_nmos[ids] * 1e6
echo "s2_gm1_ids_rest_ua = $&l"
let l = @n.xs3.xhp.xg1.xm1.nsg13_lv_nmos[ids] * 1e6
echo "s3_gm1_ids_rest_ua = $&l"
let l = @n.xs4.xhp.xg1.xm1.nsg13_lv_nmos[ids] * 1e6
echo "s4_gm1_ids_rest_ua = $&l"

* differential gain at 25 MHz from the source voltages; first amplitude a side for
* 0.2 V peak (400 mVpp) differential out
ac lin 1 25e6 25e6
let g1 = mag(v(o1p) - v(o1n))
let g2 = mag(v(o2p) - v(o2n))
let g3 = mag(v(o3p) - v(o3n))
let g4 = mag(v(o4p) - v(o4n))
echo "s1_gain_25mhz = $&g1"
echo "s2_gain_25mhz = $&g2"
echo "s3_gain_25mhz = $&g3"
echo "s4_gain_25mhz = $&g4"
let a = 0.1 / g1
set amp1 = "$&a"
let a = 0.1 / g2
set amp2 = "$&a"
let a = 0.1 / g3
set amp3 = "$&a"
let a = 0.1 / g4
set amp4 = "$&a"

* transient, 6 cycles to settle and 4 of 256 points (2**10) to measure; the amplitudes
* are corrected by the measured fundamental until every output is within 1 % of 0.2 V
set runs = 0
repeat 3
  alter @v1p[sin] = [ 0 $amp1 25e6 0 0 0 ]
  alter @v1n[sin] = [ 0 $amp1 25e6 0 0 180 ]
  alter @v2p[sin] = [ 0 $amp2 25e6 0 0 0 ]
  alter @v2n[sin] = [ 0 $amp2 25e6 0 0 180 ]
  alter @v3p[sin] = [ 0 $amp3 25e6 0 0 0 ]
  alter @v3n[sin] = [ 0 $amp3 25e6 0 0 180 ]
  alter @v4p[sin] = [ 0 $amp4 25e6 0 0 0 ]
  alter @v4n[sin] = [ 0 $amp4 25e6 0 0 180 ]
  save v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(o4p) v(o4n) @n.xs1.xgp.xm1.nsg13_lv_nmos[ids] @n.xs2.xhp.xg1.xm1.nsg13_lv_nmos[ids] @n.xs3.xhp.xg1.xm1.nsg13_lv_nmos[ids] @n.xs4.xhp.xg1.xm1.nsg13_lv_nmos[ids] i(v1p) i(v1n) i(v2p) i(v2n) i(v3p) i(v3n) i(v4p) i(v4n)
  tran 0.15625n 400n 240n 0.15625n
  linearize v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(o4p) v(o4n) @n.xs1.xgp.xm1.nsg13_lv_nmos[ids] @n.xs2.xhp.xg1.xm1.nsg13_lv_nmos[ids] @n.xs3.xhp.xg1.xm1.nsg13_lv_nmos[ids] @n.xs4.xhp.xg1.xm1.nsg13_lv_nmos[ids] i(v1p) i(v1n) i(v2p) i(v2n) i(v3p) i(v3n) i(v4p) i(v4n)
  let n = length(time) - 1
  let w = 2 * pi * 25e6 * time[0,n-1]
  let d1 = (v(o1p) - v(o1n))[0,n-1]
  let d2 = (v(o2p) - v(o2n))[0,n-1]
  let d3 = (v(o3p) - v(o3n))[0,n-1]
  let d4 = (v(o4p) - v(o4n))[0,n-1]
  let f1 = hm(d1, w)
  let f2 = hm(d2, w)
  let f3 = hm(d3, w)
  let f4 = hm(d4, w)
  let r = $runs + 1
  set runs = "$&r"
  let ok = (abs(f1 / 0.2 - 1) lt 0.01) and (abs(f2 / 0.2 - 1) lt 0.01) and (abs(f3 / 0.2 - 1) lt 0.01) and (abs(f4 / 0.2 - 1) lt 0.01)
  if ok
    break
  end
  let a = $amp1 * 0.2 / f1
  set amp1 = "$&a"
  let a = $amp2 * 0.2 / f2
  set amp2 = "$&a"
  let a = $amp3 * 0.2 / f3
  set amp3 = "$&a"
  let a = $amp4 * 0.2 / f4
  set amp4 = "$&a"
end
echo "hd3sec_runs = $runs"
echo "hd3sec_points = $&n"

* per section: harmonics of the differential output, output and input swing (Vpp
* differential); the phase of HD3 against the fundamental's cube, which a flat delay
* keeps, so that contributors in phase add; HD2 of one side, which the pair cancels only
* while the halves match; the range of the common-gate current of Gm1 (S1's gm1pf) at
* full swing, against its rest value; HD3 of the differential input current, which is the
* current of R1 into X that the section's loop turns into output at low frequency
let x = 20 * log10(hm(d1, 3 * w) / f1)
echo "s1_hd3_dbc = $&x"
let x = 20 * log10(hm(d1, 2 * w) / f1)
echo "s1_hd2_dbc = $&x"
let x = 2 * f1
echo "s1_out_vpp = $&x"
let x = 4 * $amp1
echo "s1_in_vpp = $&x"
let z = hc(d1, w)
let x = ph(hc(d1, 3 * w) / (z * z * z)) * 180 / pi
echo "s1_hd3_phase_deg = $&x"
let y = v(o1p)[0,n-1]
let x = 20 * log10(hm(y, 2 * w) / hm(y, w))
echo "s1_hd2_side_dbc = $&x"
let i = @n.xs1.xgp.xm1.nsg13_lv_nmos[ids]
let x = minimum(i) * 1e6
echo "s1_gm1_ids_min_ua = $&x"
let x = maximum(i) * 1e6
echo "s1_gm1_ids_max_ua = $&x"
let y = (i(v1p) - i(v1n))[0,n-1]
let x = 20 * log10(hm(y, 3 * w) / hm(y, w))
echo "s1_iin_hd3_dbc = $&x"
let x = 20 * log10(hm(d2, 3 * w) / f2)
echo "s2_hd3_dbc = $&x"
let x = 20 * log10(hm(d2, 2 * w) / f2)
echo "s2_hd2_dbc = $&x"
let x = 2 * f2
echo "s2_out_vpp = $&x"
let x = 4 * $amp2
echo "s2_in_vpp = $&x"
let z = hc(d2, w)
let x = ph(hc(d2, 3 * w) / (z * z * z)) * 180 / pi
echo "s2_hd3_phase_deg = $&x"
let y = v(o2p)[0,n-1]
let x = 20 * log10(hm(y, 2 * w) / hm(y, w))
echo "s2_hd2_side_dbc = $&x"
let i = @n.xs2.xhp.xg1.xm1.nsg13_lv_nmos[ids]
let x = minimum(i) * 1e6
echo "s2_gm1_ids_min_ua = $&x"
let x = maximum(i) * 1e6
echo "s2_gm1_ids_max_ua = $&x"
let y = (i(v2p) - i(v2n))[0,n-1]
let x = 20 * log10(hm(y, 3 * w) / hm(y, w))
echo "s2_iin_hd3_dbc = $&x"
let x = 20 * log10(hm(d3, 3 * w) / f3)
echo "s3_hd3_dbc = $&x"
let x = 20 * log10(hm(d3, 2 * w) / f3)
echo "s3_hd2_dbc = $&x"
let x = 2 * f3
echo "s3_out_vpp = $&x"
let x = 4 * $amp3
echo "s3_in_vpp = $&x"
let z = hc(d3, w)
let x = ph(hc(d3, 3 * w) / (z * z * z)) * 180 / pi
echo "s3_hd3_phase_deg = $&x"
let y = v(o3p)[0,n-1]
let x = 20 * log10(hm(y, 2 * w) / hm(y, w))
echo "s3_hd2_side_dbc = $&x"
let i = @n.xs3.xhp.xg1.xm1.nsg13_lv_nmos[ids]
let x = minimum(i) * 1e6
echo "s3_gm1_ids_min_ua = $&x"
let x = maximum(i) * 1e6
echo "s3_gm1_ids_max_ua = $&x"
let y = (i(v3p) - i(v3n))[0,n-1]
let x = 20 * log10(hm(y, 3 * w) / hm(y, w))
echo "s3_iin_hd3_dbc = $&x"
let x = 20 * log10(hm(d4, 3 * w) / f4)
echo "s4_hd3_dbc = $&x"
let x = 20 * log10(hm(d4, 2 * w) / f4)
echo "s4_hd2_dbc = $&x"
let x = 2 * f4
echo "s4_out_vpp = $&x"
let x = 4 * $amp4
echo "s4_in_vpp = $&x"
let z = hc(d4, w)
let x = ph(hc(d4, 3 * w) / (z * z * z)) * 180 / pi
echo "s4_hd3_phase_deg = $&x"
let y = v(o4p)[0,n-1]
let x = 20 * log10(hm(y, 2 * w) / hm(y, w))
echo "s4_hd2_side_dbc = $&x"
let i = @n.xs4.xhp.xg1.xm1.nsg13_lv_nmos[ids]
let x = minimum(i) * 1e6
echo "s4_gm1_ids_min_ua = $&x"
let x = maximum(i) * 1e6
echo "s4_gm1_ids_max_ua = $&x"
let y = (i(v4p) - i(v4n))[0,n-1]
let x = 20 * log10(hm(y, 3 * w) / hm(y, w))
echo "s4_iin_hd3_dbc = $&x"
.endc
.end
