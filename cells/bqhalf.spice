* bqhalf: one single-ended half of a biquad
.subckt bqhalf x1 n1 b1 x3 n2 out vbn vbp vbx vbl vrl vdd vss
* Gm1 into node 1
xg1 x1 n1 g1 g1 vbn vbp vbx vbl vdd vss gm1pf

* B1 drives R3 into X3
xb1 n1 b1 vbl vdd vss sfbuf1

* Gm3 into node 2, inverting
xg3 x3 n2 g3 g3 vbn vbp vbx vrl vdd vss gm3pf

* B2 drives R4 and the next section from 0.28 V
xb2 n2 out vbl vdd vss sfbuf2

* estimated wire loads
xw1 x1 vss cparasitic c=5f
xw2 n1 vss cparasitic c=5f
xw3 b1 vss cparasitic c=5f
xw4 x3 vss cparasitic c=5f
xw5 n2 vss cparasitic c=5f
xw6 out vss cparasitic c=10f
xw7 g1 vss cparasitic c=3f
xw8 g3 vss cparasitic c=3f

* starting levels: gmin stepping finds no operating point for four sections in a row
.nodeset v(x1)=0.2 v(n1)=0.6 v(b1)=0.26 v(x3)=0.21 v(n2)=0.69 v(out)=0.29 v(g1)=0.74 v(g3)=0.74
.ends bqhalf
