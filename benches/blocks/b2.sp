* b2: S2's follower B2 at +/- 140 mV into its real loads: gain, HD2, HD3, output resistance
* loads as in the filter: S2's R4 back to a held node 1, S3's R1 into a real gm1pf X node,
* the 10 fF wire load; codes ctune 3'b011, rtune 3'b100
.include header.sp
vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias 100u
xb ibias vbn vbp vbx vbfp vbl vref vrl vdd vss bias
xtune vdd vdd 0 0 0 vdd ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2 vdd vss tunedrv

* level finder: a whole S2 at rest, inputs at the section output reference through a
* buffer (vref is 5 kohm, R1 draws tens of uA), output into the same load as the bench;
* its node 2 and node 1 set the bench's gate and node-1 levels at every corner
ecm cmi 0 vref 0 1
xaux cmi cmi ap an ap an ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2 ibias vbn vbp vbx vbl vref vrl vdd vss sec2
xra1 0 0 ap ax 0 0 rt0 rt1 rt2 rtb0 rtb1 rtb2 vdd vss rbank_s3
xga ax ao ag ag vbn vbp vbx vbl vdd vss gm1pf
xwa ax vss cparasitic c=5f
xra2 0 0 an bx 0 0 rt0 rt1 rt2 rtb0 rtb1 rtb2 vdd vss rbank_s3
xgb bx bo bg bg vbn vbp vbx vbl vdd vss gm1pf
xwb bx vss cparasitic c=5f
* the next section's node 1 held near its level, as in the gm bench
vao ao 0 0.6
vbo bo 0 0.6

* the follower under test: gate at node 2's rest level plus the sine
vgdc gdc 0 dc 0.65 ac 1
vgac g gdc dc 0 sin(0 0.14 25e6)
xdut g o vbl vdd vss sfbuf2
xwo o vss cparasitic c=10f
* injection for the output resistance, and an ammeter ahead of the loads
ix 0 o dc 0 ac 0
vil o ol 0
* S2's R4 from the held node 1 (R1 and R3 of this bank unused, shorted)
vn1 n1 0 0.6
xr4 n1 ol 0 0 0 0 rt0 rt1 rt2 rtb0 rtb1 rtb2 vdd vss rbank_s2
* S3's R1 into a real gm1pf, whose output is held at S3's node 1 level
xr1 0 0 ol x 0 0 rt0 rt1 rt2 rtb0 rtb1 rtb2 vdd vss rbank_s3
xg x xo xg xg vbn vbp vbx vbl vdd vss gm1pf
xwx x vss cparasitic c=5f
vxo xo 0 0.6

.control
set num_threads=1
op
let vg = v(xaux.n2p)
let vn = v(xaux.n1p)
set vgs = "$&vg"
set vns = "$&vn"
alter vgdc dc = $vgs
alter vn1 dc = $vns
op
echo "b2_vin_dc_v = $vgs"
echo "b2_node1_dc_v = $vns"
let vo = v(o)
echo "b2_vout_dc_v = $&vo"
let vos = v(ap)
echo "b2_s2_out_dc_v = $&vos"
let id = @n.xdut.xm1.nsg13_lv_nmos[ids] * 1e6
echo "b2_id_ua = $&id"

* small-signal gain into the loads, at 1 MHz and at 25 MHz
ac lin 1 1e6 1e6
let g1 = mag(v(o))
echo "b2_gain_1mhz = $&g1"
ac lin 1 25e6 25e6
let g25 = mag(v(o))
echo "b2_gain = $&g25"

* output resistance: 1 A into the output, gate at AC ground
* zout is what the node sees with the loads; rout is the follower's own, with the
* loads' current (through vil) removed
alter vgdc ac = 0
alter ix ac = 1
ac lin 1 1e6 1e6
let zo = real(v(o))
let ro = real(v(o) / (1 - i(vil)))
echo "b2_zout_loaded_ohm = $&zo"
echo "b2_rout_ohm = $&ro"

* 25 MHz, 2 cycles to settle then 8 cycles of 256 points, 2**11 in all
tran 0.15625n 400n 80n 0.15625n
linearize v(o)
let n = length(time) - 1
let t = time[0,n-1]
let y = v(o)[0,n-1]
let w = 2 * pi * 25e6 * t
let a1 = sqrt(mean(y * cos(w))^2 + mean(y * sin(w))^2) * 2
let a2 = sqrt(mean(y * cos(2 * w))^2 + mean(y * sin(2 * w))^2) * 2
let a3 = sqrt(mean(y * cos(3 * w))^2 + mean(y * sin(3 * w))^2) * 2
let glarge = a1 / 0.14
let hd2 = 20 * log10(a2 / a1)
let hd3 = 20 * log10(a3 / a1)
let np = n
echo "b2_points = $&np"
echo "b2_gain_large = $&glarge"
echo "b2_out_amp_v = $&a1"
echo "b2_hd2_dbc = $&hd2"
echo "b2_hd3_dbc = $&hd3"
.endc
.end
