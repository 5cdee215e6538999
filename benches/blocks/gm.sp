* gm: r_x and output resistance of the two transconductors at the section levels
.include header.sp
vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias 100u
xb ibias vbn vbp vbx vbfp vbl vref vrl vdd vss bias

* gm1pf fed through R1 from the 0.29 V section output level, node 1 held
vs1 s1 0 0.29
xr1 s1 x1 vss rppd w=1u l=4.9u
xg1 x1 o1 g1 g1 vbn vbp vbx vbl vdd vss gm1pf
vo1 o1 0 dc 0.6 ac 0
ix1 0 x1 dc 0 ac 0

* gm3pf fed through R3 from a B1 output level, node 2 held
vs3 s3 0 0.27
xr3 s3 x3 vss rppd w=1u l=6.3u
xg3 x3 o3 g3 g3 vbn vbp vbx vrl vdd vss gm3pf
vo3 o3 0 dc 0.69 ac 0
ix3 0 x3 dc 0 ac 0

.control
set num_threads=1
op
echo "levels: x1 $&v(x1) g1 $&v(g1) x3 $&v(x3) g3 $&v(g3)"

* impedance at X: 1 A into X with the feed resistor's share removed
let rfeed = (v(s1) - v(x1)) / (-i(vs1))
set rfeed1 = "$&rfeed"
let rfeed = (v(s3) - v(x3)) / (-i(vs3))
set rfeed3 = "$&rfeed"
alter ix1 ac = 1
alter ix3 ac = 1
ac lin 1 10e6 10e6
let zx1 = 1 / (1 / v(x1) - 1 / $rfeed1)
let zx3 = 1 / (1 / v(x3) - 1 / $rfeed3)
let rx1 = real(zx1)
let rx3 = real(zx3)
echo "gm1pf_rx_ohm = $&rx1"
echo "gm3pf_rx_ohm = $&rx3"

* output resistance: 1 V on the held node, at rest and at the +/- 0.12 V peaks of node 2
alter ix1 ac = 0
alter ix3 ac = 0
alter vo1 ac = 1
alter vo3 ac = 1
ac lin 1 1e6 1e6
let ro1 = 1 / real(-i(vo1)) / 1000
let ro3 = 1 / real(-i(vo3)) / 1000
echo "node1_rout_kohm = $&ro1"
echo "node2_rout_kohm = $&ro3"
alter vo3 dc = 0.81
ac lin 1 1e6 1e6
let ro3 = 1 / real(-i(vo3)) / 1000
echo "node2_rout_high_peak_kohm = $&ro3"
alter vo3 dc = 0.57
ac lin 1 1e6 1e6
let ro3 = 1 / real(-i(vo3)) / 1000
echo "node2_rout_low_peak_kohm = $&ro3"
.endc
.end
