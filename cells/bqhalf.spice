* bqhalf: one single-ended half of a biquad
.subckt bqhalf x1 n1 n2 out vbn vbp vbc vdd vss
* Gm1 into node 1
xg1 x1 n1 g1 g1 vbn vbp vbc vdd vss gm1pf

* B1 drives R3 into X3
xb1 n1 b1 vbn vdd vss sfbufn
* R3 is not tuned: C2 absorbs its spread with the rest of Gm3
xr3 b1 x3 vss rppd w=1u l=7.5u

* Gm3 into node 2, inverting
xg3 x3 n2 g3 g3 vbn vbp vdd vss gm3pf

* B2 drives R4 and the next section
xb2 n2 out vbp vdd vss sfbufp

* estimated wire loads
xw1 x1 vss cparasitic c=5f
xw2 n1 vss cparasitic c=5f
xw3 b1 vss cparasitic c=5f
xw4 x3 vss cparasitic c=5f
xw5 n2 vss cparasitic c=5f
xw6 out vss cparasitic c=10f
xw7 g1 vss cparasitic c=3f
xw8 g3 vss cparasitic c=3f
.ends bqhalf
