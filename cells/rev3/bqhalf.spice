* bqhalf: one single-ended half of a biquad
* the gate nodes g1 and g3 are ports so that a section can load them with its wires
.subckt bqhalf x1 n1 b1 x3 n2 out g1 g3 vbn vbp vbx vbl vrl vbs vdd vss
* Gm1 into node 1
xg1 x1 n1 g1 g1 vbp vbs vdd vss gm1pf

* B1 drives R3 into X3
xb1 n1 b1 vbl vdd vss sfbuf1

* Gm3 into node 2, inverting
xg3 x3 n2 g3 g3 vbn vbp vbx vrl vdd vss gm3pf

* B2 drives R4 and the next section from vref
xb2 n2 out vbl vdd vss sfbuf2

* starting levels: gmin stepping finds no operating point for four sections in a row
.nodeset v(x1)=0.2 v(n1)=0.6 v(b1)=0.26 v(x3)=0.2 v(n2)=0.6 v(out)=0.22 v(g1)=0.74 v(g3)=0.74
.ends bqhalf
