* sec1: first-order section
.subckt sec1 inp inn outp outn xp xn cmp cmn ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2 vbn vbp vrl vcm vdd vss
* R from the input pins into X, RL from the node to the midpoint reference
xrp np vrl inp xp rt0 rt1 rt2 rtb0 rtb1 rtb2 vdd vss rbank_s1
xrn nn vrl inn xn rt0 rt1 rt2 rtb0 rtb1 rtb2 vdd vss rbank_s1

* inverting transconductors into the node
xgp xp np gp gp vbn vbp vdd vss gm3pf
xgn xn nn gn gn vbn vbp vdd vss gm3pf

* extra X sink: about 385 uA through R from the 0.6 V input and 15 uA spare
xm1 xp vbn vss vss sg13_lv_nmos w=80u l=1u ng=10
xm2 xn vbn vss vss sg13_lv_nmos w=80u l=1u ng=10
* node sink for the cmfb load current
xm3 np vbn vss vss sg13_lv_nmos w=32u l=1u ng=4
xm4 nn vbn vss vss sg13_lv_nmos w=32u l=1u ng=4

xcp np ct0 ct1 ct2 vss capbank_s1c
xcn nn ct0 ct1 ct2 vss capbank_s1c

* followers to the next section
xbp np outp vbp vdd vss sfbufp
xbn nn outn vbp vdd vss sfbufp

* more load current raises this output, so the reference goes to the output side
xcm cmp cmn cm cm vcm np nn vbn vdd vss cmfb

* estimated wire loads
xw1 xp vss cparasitic c=5f
xw2 xn vss cparasitic c=5f
xw3 np vss cparasitic c=5f
xw4 nn vss cparasitic c=5f
xw5 outp vss cparasitic c=10f
xw6 outn vss cparasitic c=10f
.ends sec1
