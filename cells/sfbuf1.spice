* sfbuf1: B1 source follower into R3
.subckt sfbuf1 in out vbl vdd vss
* 40u at 200 uA: a low Vgs keeps node 1 under the cmfb loads, and a small gate
* keeps node 1's own capacitance below C1
xm1 vdd in out vss sg13_lv_nmos w=40u l=0.5u ng=8
* flat 200 uA at 2 uA/um: Vdsat near 0.1 V against an output near 0.25 V
xm2 out vbl vss vss sg13_lv_nmos w=100u l=0.5u ng=10
.ends sfbuf1
