* gm3pf: inverting positive-feedback common-gate half
.subckt gm3pf x out pf g vbn vbp vdd vss
* common-gate device
xm1 d1 g x vss sg13_lv_nmos w=28u l=0.13u ng=7

* fold: PMOS diode and 1:1 mirror into node 2
* l=0.26u trades a little pole frequency for output resistance at node 2
xp2 d1 d1 vdd vdd sg13_lv_pmos w=40u l=0.26u ng=8
xp3 out d1 vdd vdd sg13_lv_pmos w=40u l=0.26u ng=8

* one eighth of the fold current fed back to the gate node
xp4 pf d1 vdd vdd sg13_lv_pmos w=5u l=0.26u ng=1

* gate node: diode plus a fixed current that sets T0 near 0.65
xp5 g vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xm5 g g vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1

* X sink: 160 uA common-gate current and 10 uA through R3
xm6 x vbn vss vss sg13_lv_nmos w=34u l=1u ng=4

* node-2 sink balancing the fold current
* long for lower gds: node 2 sits only 50 mV above this sink's Vdsat
xm7 out vbn vss vss sg13_lv_nmos w=48u l=2u ng=6
.ends gm3pf
