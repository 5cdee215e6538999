* gm1pf: non-inverting positive-feedback common-gate half
.subckt gm1pf x out pf g vbn vbp vbc vdd vss
* common-gate device and cascode
* 28u at 160 uA keeps Vgs near 0.53 V, so X sits at 0.2 V under G
xm1 c1 g x vss sg13_lv_nmos w=28u l=0.13u ng=7
* cascode lifts node-1 output resistance; its gate line vbc is 0.95 V
xm1c out vbc c1 vss sg13_lv_nmos w=28u l=0.13u ng=7

* replica of the common-gate current, an eighth of xm1
* small, because the replica's share of the X current never reaches node 1
xm2 d2 g x vss sg13_lv_nmos w=3.5u l=0.13u ng=1
xp3 d2 d2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* the whole replica current fed back to the gate node: T0 = gm2/g(gate node)
xp4 pf d2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* gate node: diode plus a fixed current that sets T0 near 0.65
* the fixed 50 uA raises gm of xm5 so that k*gm2/gm5 stays below 0.8
xp5 g vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xm5 g g vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1

* X sink: common-gate, replica and R1 currents
* 850 uA at 5 uA/um: about 540 uA through R1, the rest common-gate and replica
xm6 x vbn vss vss sg13_lv_nmos w=150u l=1u ng=20
.ends gm1pf
