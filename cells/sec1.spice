* sec1: first-order section
.subckt sec1 inp inn outp outn xp xn cmp cmn ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2 ibias vbn vbp vbx vbl vref vrl vdd vss
* R from the input pins into X, RL from the node to the midpoint reference
xrp inp xp np vrl rt0 rt1 rt2 rtb0 rtb1 rtb2 vdd vss rbank_s1
xrn inn xn nn vrl rt0 rt1 rt2 rtb0 rtb1 rtb2 vdd vss rbank_s1

* non-inverting transconductors into the node
xgp xp np gp gp vbn vbp vbx vbl vdd vss gm1pf
xgn xn nn gn gn vbn vbp vbx vbl vdd vss gm1pf

* flat X sink for most of R's DC current (0.4 V from the input common mode over
* 1 kohm), less the 140 uA of gm1pf's own flat sink, on the 2 uA/um line because X at 0.2 V leaves no room for more Vdsat;
* the cmfb sinks below supply the rest and so have range both ways
xm1 xp vbl vss vss sg13_lv_nmos w=95u l=0.5u ng=10
xm2 xn vbl vss vss sg13_lv_nmos w=95u l=0.5u ng=10

* node loads carry the common-gate current: a constant-gm copy at 3 uA/um
xm3 dl vbn vss vss sg13_lv_nmos w=8u l=1u ng=2
xp3 dl dl vdd vdd sg13_lv_pmos w=14u l=0.5u ng=2
xp1 np dl vdd vdd sg13_lv_pmos w=67u l=0.5u ng=8
xp2 nn dl vdd vdd sg13_lv_pmos w=67u l=0.5u ng=8

xcp np ct0 ct1 ct2 vss capbank_s1c
xcn nn ct0 ct1 ct2 vss capbank_s1c

* followers to the next section
xbp np outp vbl vdd vss sfbuf2
xbn nn outn vbl vdd vss sfbuf2

* output common mode through extra X sinks, so that the common-gate current
* equals the load current whatever R carries
xcm cmp cmn vref e ctl ibias vdd vss cmfb
* four times the cmfb mirror: 40 uA a side at balance
* 15 pF more on the amplifier output: the X sinks act on the node through the
* common-gate devices with no loss, so this loop has more gain than a biquad's;
* two units, since one MIM plate may hold at most 5625 um2
xce1 e vss cap_cmim w=70u l=70u
xce2 e vss cap_cmim w=70u l=70u
xm4 xp e vss vss sg13_lv_nmos w=20u l=0.5u ng=2
xm5 xn e vss vss sg13_lv_nmos w=20u l=0.5u ng=2

* estimated wire loads
xw1 xp vss cparasitic c=5f
xw2 xn vss cparasitic c=5f
xw3 np vss cparasitic c=5f
xw4 nn vss cparasitic c=5f
xw5 outp vss cparasitic c=10f
xw6 outn vss cparasitic c=10f

* starting levels for the operating point
.nodeset v(np)=0.7 v(nn)=0.7 v(xp)=0.2 v(xn)=0.2 v(outp)=0.29 v(outn)=0.29
.ends sec1
