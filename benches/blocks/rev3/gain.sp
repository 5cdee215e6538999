* gain: each stage's 1 MHz gain inside the whole filter and the terms of the gain budget
* the whole filter at the codes of codes.sp (tools/blocks.py writes them from the trim rule),
* inputs at 0.60 V common mode through 50 ohm a side, 1 pF and 10 kohm loads
.include header.sp
.include codes.sp
vdd vdd 0 {vdd}
vss vss 0 0
vcm cmi 0 0.6
vsp ap cmi dc 0 ac 0.5
vsn an cmi dc 0 ac -0.5
rsp ap inp 50
rsn an inn 50
ib vdd ibias 100u
xdut inp inn outp outn ibias ctune2 ctune1 ctune0 rtune2 rtune1 rtune0 vdd vss reef_delay
clp outp 0 1p
cln outn 0 1p
rlp outp 0 10k
rln outn 0 10k

* spare banks at the same codes, each resistor across 0.1 V near its level in the filter
xq ctune0 ctune1 ctune2 rtune0 rtune1 rtune2 q0 q1 q2 t0 t1 t2 tb0 tb1 tb2 vdd vss tunedrv
xqs1 qa qb qla qlb t0 t1 t2 tb0 tb1 tb2 vdd vss rbank_s1
vqa qa 0 0.6
vqb qb 0 0.5
vqla qla 0 0.7
vqlb qlb 0 0.6
xqs2 q24a q24b q21a q21b q23a q23b t0 t1 t2 tb0 tb1 tb2 vdd vss rbank_s2
vq24a q24a 0 0.6
vq24b q24b 0 0.5
vq21a q21a 0 0.3
vq21b q21b 0 0.2
vq23a q23a 0 0.3
vq23b q23b 0 0.2
xqs3 q34a q34b q31a q31b q33a q33b t0 t1 t2 tb0 tb1 tb2 vdd vss rbank_s3
vq34a q34a 0 0.6
vq34b q34b 0 0.5
vq31a q31a 0 0.3
vq31b q31b 0 0.2
vq33a q33a 0 0.3
vq33b q33b 0 0.2
xqs4 q44a q44b q41a q41b q43a q43b t0 t1 t2 tb0 tb1 tb2 vdd vss rbank_s4
vq44a q44a 0 0.6
vq44b q44b 0 0.5
vq41a q41a 0 0.3
vq41b q41b 0 0.2
vq43a q43a 0 0.3
vq43b q43b 0 0.2

.control
set num_threads=1
op
* bank resistances at the corner and codes (ohm)
let rs1 = 0.1 / abs(i(vqa))
let rl1 = 0.1 / abs(i(vqla))
echo "s1_r_ohm = $&rs1"
echo "s1_rl_ohm = $&rl1"
let r24 = 0.1 / abs(i(vq24a))
echo "s2_r4_ohm = $&r24"
let r21 = 0.1 / abs(i(vq21a))
echo "s2_r1_ohm = $&r21"
let r23 = 0.1 / abs(i(vq23a))
echo "s2_r3_ohm = $&r23"
let r34 = 0.1 / abs(i(vq34a))
echo "s3_r4_ohm = $&r34"
let r31 = 0.1 / abs(i(vq31a))
echo "s3_r1_ohm = $&r31"
let r33 = 0.1 / abs(i(vq33a))
echo "s3_r3_ohm = $&r33"
let r44 = 0.1 / abs(i(vq44a))
echo "s4_r4_ohm = $&r44"
let r41 = 0.1 / abs(i(vq41a))
echo "s4_r1_ohm = $&r41"
let r43 = 0.1 / abs(i(vq43a))
echo "s4_r3_ohm = $&r43"
* node resistances from the operating point's conductances
let g1l2 = @n.xdut.xs2.xfp.nsg13_lv_pmos[gds] + @n.xdut.xs2.xlp.nsg13_lv_pmos[gds]
let gcg2 = @n.xdut.xs2.xhp.xg1.xm1.nsg13_lv_nmos[gds]
let mcg2 = @n.xdut.xs2.xhp.xg1.xm1.nsg13_lv_nmos[gm] + @n.xdut.xs2.xhp.xg1.xm1.nsg13_lv_nmos[gmb]
let g22 = @n.xdut.xs2.xhp.xg3.xp3.nsg13_lv_pmos[gds] * @n.xdut.xs2.xhp.xg3.xp6.nsg13_lv_pmos[gds] / (@n.xdut.xs2.xhp.xg3.xp6.nsg13_lv_pmos[gm] + @n.xdut.xs2.xhp.xg3.xp6.nsg13_lv_pmos[gmb] + @n.xdut.xs2.xhp.xg3.xp6.nsg13_lv_pmos[gds]) + @n.xdut.xs2.xhp.xg3.xm7.nsg13_lv_nmos[gds] * @n.xdut.xs2.xhp.xg3.xm8.nsg13_lv_nmos[gds] / ((@n.xdut.xs2.xhp.xg3.xm8.nsg13_lv_nmos[gm] + @n.xdut.xs2.xhp.xg3.xm8.nsg13_lv_nmos[gmb]) * (1 + @n.xdut.xs2.xhp.xg3.xm10.nsg13_lv_nmos[gm] / (@n.xdut.xs2.xhp.xg3.xm10.nsg13_lv_nmos[gds] + @n.xdut.xs2.xhp.xg3.xp8.nsg13_lv_pmos[gds])) + @n.xdut.xs2.xhp.xg3.xm8.nsg13_lv_nmos[gds])
let g1l3 = @n.xdut.xs3.xfp.nsg13_lv_pmos[gds] + @n.xdut.xs3.xlp.nsg13_lv_pmos[gds]
let gcg3 = @n.xdut.xs3.xhp.xg1.xm1.nsg13_lv_nmos[gds]
let mcg3 = @n.xdut.xs3.xhp.xg1.xm1.nsg13_lv_nmos[gm] + @n.xdut.xs3.xhp.xg1.xm1.nsg13_lv_nmos[gmb]
let g23 = @n.xdut.xs3.xhp.xg3.xp3.nsg13_lv_pmos[gds] * @n.xdut.xs3.xhp.xg3.xp6.nsg13_lv_pmos[gds] / (@n.xdut.xs3.xhp.xg3.xp6.nsg13_lv_pmos[gm] + @n.xdut.xs3.xhp.xg3.xp6.nsg13_lv_pmos[gmb] + @n.xdut.xs3.xhp.xg3.xp6.nsg13_lv_pmos[gds]) + @n.xdut.xs3.xhp.xg3.xm7.nsg13_lv_nmos[gds] * @n.xdut.xs3.xhp.xg3.xm8.nsg13_lv_nmos[gds] / ((@n.xdut.xs3.xhp.xg3.xm8.nsg13_lv_nmos[gm] + @n.xdut.xs3.xhp.xg3.xm8.nsg13_lv_nmos[gmb]) * (1 + @n.xdut.xs3.xhp.xg3.xm10.nsg13_lv_nmos[gm] / (@n.xdut.xs3.xhp.xg3.xm10.nsg13_lv_nmos[gds] + @n.xdut.xs3.xhp.xg3.xp8.nsg13_lv_pmos[gds])) + @n.xdut.xs3.xhp.xg3.xm8.nsg13_lv_nmos[gds])
let g1l4 = @n.xdut.xs4.xfp.nsg13_lv_pmos[gds] + @n.xdut.xs4.xlp.nsg13_lv_pmos[gds]
let gcg4 = @n.xdut.xs4.xhp.xg1.xm1.nsg13_lv_nmos[gds]
let mcg4 = @n.xdut.xs4.xhp.xg1.xm1.nsg13_lv_nmos[gm] + @n.xdut.xs4.xhp.xg1.xm1.nsg13_lv_nmos[gmb]
let g24 = @n.xdut.xs4.xhp.xg3.xp3.nsg13_lv_pmos[gds] * @n.xdut.xs4.xhp.xg3.xp6.nsg13_lv_pmos[gds] / (@n.xdut.xs4.xhp.xg3.xp6.nsg13_lv_pmos[gm] + @n.xdut.xs4.xhp.xg3.xp6.nsg13_lv_pmos[gmb] + @n.xdut.xs4.xhp.xg3.xp6.nsg13_lv_pmos[gds]) + @n.xdut.xs4.xhp.xg3.xm7.nsg13_lv_nmos[gds] * @n.xdut.xs4.xhp.xg3.xm8.nsg13_lv_nmos[gds] / ((@n.xdut.xs4.xhp.xg3.xm8.nsg13_lv_nmos[gm] + @n.xdut.xs4.xhp.xg3.xm8.nsg13_lv_nmos[gmb]) * (1 + @n.xdut.xs4.xhp.xg3.xm10.nsg13_lv_nmos[gm] / (@n.xdut.xs4.xhp.xg3.xm10.nsg13_lv_nmos[gds] + @n.xdut.xs4.xhp.xg3.xp8.nsg13_lv_pmos[gds])) + @n.xdut.xs4.xhp.xg3.xm8.nsg13_lv_nmos[gds])
set g1l2 = "$&g1l2"
set gcg2 = "$&gcg2"
set mcg2 = "$&mcg2"
set g22 = "$&g22"
set r24 = "$&r24"
set r21 = "$&r21"
set r23 = "$&r23"
set g1l3 = "$&g1l3"
set gcg3 = "$&gcg3"
set mcg3 = "$&mcg3"
set g23 = "$&g23"
set r34 = "$&r34"
set r31 = "$&r31"
set r33 = "$&r33"
set g1l4 = "$&g1l4"
set gcg4 = "$&gcg4"
set mcg4 = "$&mcg4"
set g24 = "$&g24"
set r44 = "$&r44"
set r41 = "$&r41"
set r43 = "$&r43"
ac lin 1 1e6 1e6
let din = v(inp) - v(inn)
let d1 = v(xdut.o1p) - v(xdut.o1n)
let dx1 = v(xdut.xp) - v(xdut.xn)
let dout = v(outp) - v(outn)
let g = real(d1 / din)
echo "s1_gain = $&g"
let g = real(dx1 / (din - dx1))
echo "s1_rx_over_r = $&g"
let x12 = v(xdut.xs2.x1p) - v(xdut.xs2.x1n)
let n12 = v(xdut.xs2.n1p) - v(xdut.xs2.n1n)
let b12 = v(xdut.xs2.b1p) - v(xdut.xs2.b1n)
let x32 = v(xdut.xs2.x3p) - v(xdut.xs2.x3n)
let n22 = v(xdut.xs2.n2p) - v(xdut.xs2.n2n)
let o2 = v(xdut.o2p) - v(xdut.o2n)
let g = real(o2 / d1)
echo "s2_gain = $&g"
let rx1 = real(x12 / (d1 - x12))
echo "s2_rx1_over_r1 = $&rx1"
let rx3 = real(x32 / (b12 - x32))
echo "s2_rx3_over_r3 = $&rx3"
let a1 = real(b12 / n12)
echo "s2_a1 = $&a1"
let a2 = real(o2 / n22)
echo "s2_a2 = $&a2"
let kk = -real(o2 / n12)
echo "s2_k = $&kk"
let r1n = 1 / ($g1l2 + $gcg2 / (1 + $mcg2 * rx1 * $r21))
let r2n = 1 / $g22
let r1n = r1n / 1000
echo "s2_r1_kohm = $&r1n"
let r2n = r2n / 1000
echo "s2_r2_kohm = $&r2n"
let ee = (1 + $r24 / (r1n * 1000)) / kk
echo "s2_e = $&ee"
let al = abs(real(o2 / d1)) * (1 + ee) * $r21 * (1 + rx1) / $r24
echo "s2_alpha1 = $&al"
let x13 = v(xdut.xs3.x1p) - v(xdut.xs3.x1n)
let n13 = v(xdut.xs3.n1p) - v(xdut.xs3.n1n)
let b13 = v(xdut.xs3.b1p) - v(xdut.xs3.b1n)
let x33 = v(xdut.xs3.x3p) - v(xdut.xs3.x3n)
let n23 = v(xdut.xs3.n2p) - v(xdut.xs3.n2n)
let o3 = v(xdut.o3p) - v(xdut.o3n)
let g = real(o3 / o2)
echo "s3_gain = $&g"
let rx1 = real(x13 / (o2 - x13))
echo "s3_rx1_over_r1 = $&rx1"
let rx3 = real(x33 / (b13 - x33))
echo "s3_rx3_over_r3 = $&rx3"
let a1 = real(b13 / n13)
echo "s3_a1 = $&a1"
let a2 = real(o3 / n23)
echo "s3_a2 = $&a2"
let kk = -real(o3 / n13)
echo "s3_k = $&kk"
let r1n = 1 / ($g1l3 + $gcg3 / (1 + $mcg3 * rx1 * $r31))
let r2n = 1 / $g23
let r1n = r1n / 1000
echo "s3_r1_kohm = $&r1n"
let r2n = r2n / 1000
echo "s3_r2_kohm = $&r2n"
let ee = (1 + $r34 / (r1n * 1000)) / kk
echo "s3_e = $&ee"
let al = abs(real(o3 / o2)) * (1 + ee) * $r31 * (1 + rx1) / $r34
echo "s3_alpha1 = $&al"
let x14 = v(xdut.xs4.x1p) - v(xdut.xs4.x1n)
let n14 = v(xdut.xs4.n1p) - v(xdut.xs4.n1n)
let b14 = v(xdut.xs4.b1p) - v(xdut.xs4.b1n)
let x34 = v(xdut.xs4.x3p) - v(xdut.xs4.x3n)
let n24 = v(xdut.xs4.n2p) - v(xdut.xs4.n2n)
let o4 = v(xdut.o4p) - v(xdut.o4n)
let g = real(o4 / o3)
echo "s4_gain = $&g"
let rx1 = real(x14 / (o3 - x14))
echo "s4_rx1_over_r1 = $&rx1"
let rx3 = real(x34 / (b14 - x34))
echo "s4_rx3_over_r3 = $&rx3"
let a1 = real(b14 / n14)
echo "s4_a1 = $&a1"
let a2 = real(o4 / n24)
echo "s4_a2 = $&a2"
let kk = -real(o4 / n14)
echo "s4_k = $&kk"
let r1n = 1 / ($g1l4 + $gcg4 / (1 + $mcg4 * rx1 * $r41))
let r2n = 1 / $g24
let r1n = r1n / 1000
echo "s4_r1_kohm = $&r1n"
let r2n = r2n / 1000
echo "s4_r2_kohm = $&r2n"
let ee = (1 + $r44 / (r1n * 1000)) / kk
echo "s4_e = $&ee"
let al = abs(real(o4 / o3)) * (1 + ee) * $r41 * (1 + rx1) / $r44
echo "s4_alpha1 = $&al"
let g = real(dout / o4)
echo "outbuf_gain = $&g"
let g = db(dout / din)
echo "total_gain_db = $&g"
.endc
.end
