* gm3pf: inverting positive-feedback common-gate half
.subckt gm3pf x out pf g vbn vbp vbx vrl vdd vss
* common-gate device
xm1 d1 g x vss sg13_lv_nmos w=28u l=0.13u ng=7

* fold: PMOS diode and 1:1 mirror into node 2 from above
* l=0.26u trades a little pole frequency for output resistance at node 2
xp2 d1 d1 vdd vdd sg13_lv_pmos w=40u l=0.26u ng=8
xp3 out d1 vdd vdd sg13_lv_pmos w=40u l=0.26u ng=8

* one eighth of the fold current fed back to the gate node
xp4 pf d1 vdd vdd sg13_lv_pmos w=5u l=0.26u ng=1

* gate node: diode plus a fixed current that sets T0 near 0.5
xp5 g vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xm5 g g vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1

* X sink, 1.25 times the node-2 sink on the same line: the quarter left over flows
* through R3 and lifts B1's output about 80 mV above X at every corner
xm6 x vbx vss vss sg13_lv_nmos w=238u l=1u ng=34

* node-2 sink, constant-gm like the fold output it balances, 0.8 of the X sink
* node 2 sits near 0.7 V, so this side has room for a cascode
xm7 s7 vbx vss vss sg13_lv_nmos w=190u l=1u ng=27
* the cascode gate is vrl, one follower Vgs over the 0.28 V reference, so xm7's
* drain rests near 0.3 V like the X sink's and the two keep their ratio over corners
xm8 out vrl s7 vss sg13_lv_nmos w=45u l=1u ng=6
.ends gm3pf
