* gm1pf: non-inverting positive-feedback common-gate half
.subckt gm1pf x out pf g vbn vbp vbx vbl vdd vss
* common-gate device, no cascode: a cascode gate near 0.95 V leaves its source
* no headroom under a 1.08 V supply
* 28u at 250 uA keeps Vgs near 0.55 V, so X sits about 0.2 V under G
xm1 out g x vss sg13_lv_nmos w=28u l=0.13u ng=7

* replica of the common-gate current, an eighth of xm1
* small, because the replica's share of the X current never reaches the output
xm2 d2 g x vss sg13_lv_nmos w=3.5u l=0.13u ng=1
xp3 d2 d2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* the whole replica current fed back to the gate node: T0 = gm2/g(gate node)
xp4 pf d2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* gate node: diode plus a fixed current that sets T0 near 0.5
* the fixed 50 uA raises gm of xm5 so that k*gm2/gm5 stays below 0.8
xp5 g vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xm5 g g vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1

* X sink, constant-gm: 250 uA common gate and 31 uA replica
xm6 x vbx vss vss sg13_lv_nmos w=280u l=1u ng=40
* flat 140 uA: R1's DC current from the 0.29 V output level above X (70 uA at tt,
* 105 uA at ss_cold) plus a share that keeps the common gate in class A at ss_cold,
* where the constant-gm part is lowest and R1's signal current swings +/- 75 uA
xm7 x vbl vss vss sg13_lv_nmos w=70u l=0.5u ng=7
.ends gm1pf
