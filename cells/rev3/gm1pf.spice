* gm1pf: non-inverting positive-feedback common-gate half
.subckt gm1pf x out pf g vbp vbs vdd vss
* common-gate device, no cascode: a cascode gate near 0.95 V leaves its source
* no headroom under a 1.08 V supply
* seven times the bias core's xn1 at seven times its current (the same density),
* so that its gm follows the core's 1/rb
xm1 out g x vss sg13_lv_nmos w=28u l=0.13u ng=7

* replica of the common-gate current, an eighth of xm1
* small, because the replica's share of the X current never reaches the output
xm2 d2 g x vss sg13_lv_nmos w=3.5u l=0.13u ng=1
* the replica current is folded through an NMOS diode instead of a PMOS diode from
* vdd: xm2's drain then sits at an NMOS Vgs near node 1's level, not at vdd - Vsg,
* so the 0.13 um pair's drain-induced barrier lowering no longer moves its share
* (and T0) with vdd
* xp3 feeds 1.5 core currents to d2, xd takes what xm2 leaves (0.5 um: low barrier
* lowering between its drain and xe's)
xp3 d2 vbp vdd vdd sg13_lv_pmos w=12u l=1u ng=2
xd d2 d2 vss vss sg13_lv_nmos w=2u l=0.5u ng=1
* the same pair at the gate node: xp4 brings 1.5 core currents, xe takes a copy of
* xd's, so the net current into the gate node is xm2's
xp4 pf vbp vdd vdd sg13_lv_pmos w=12u l=1u ng=2
xe pf d2 vss vss sg13_lv_nmos w=2u l=0.5u ng=1

* gate node: diode plus 1.5 core currents, so T0 = gm2/gm5 with both currents
* proportional to the core's; xm5 is denser than xm2 to put X near 0.2 V
xp5 g vbp vdd vdd sg13_lv_pmos w=12u l=1u ng=2
xm5 g g vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1

* X sink, nine times the bias cell's replica sink for this section: the common-gate
* share plus R1's DC current; sized for S2, where R1 brings about 300 uA from vrl
xm6 x vbs vss vss sg13_lv_nmos w=630u l=1u ng=63
.ends gm1pf
