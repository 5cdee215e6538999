* sec1: first-order section, its node driving S2's R1 directly
.subckt sec1 inp inn outp outn xp xn cmp cmn ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2 ibias vbn vbp vbx vbl vref vrl vbs vdd vss
* R from the input pins into X, RL from the node (the output) to the midpoint reference
xrp inp xp outp vrl rt0 rt1 rt2 rtb0 rtb1 rtb2 vdd vss rbank_s1
xrn inn xn outn vrl rt0 rt1 rt2 rtb0 rtb1 rtb2 vdd vss rbank_s1

* non-inverting transconductors into the node
xgp xp outp gp gp vbp vbs vdd vss gm1pf
xgn xn outn gn gn vbp vbs vdd vss gm1pf

* flat X sink for most of R's DC current left over by gm1pf's own sinks, on the
* 2 uA/um line because X at 0.2 V leaves no room for more Vdsat; the cmfb sinks
* below supply the rest and so have range both ways
xm1 xp vbl vss vss sg13_lv_nmos w=50u l=0.5u ng=5
xm2 xn vbl vss vss sg13_lv_nmos w=50u l=0.5u ng=5

* node loads: the common gate's 5.9 I0 plus S2's R1 current (vrl - X over R1, which
* bias makes 4 I0 times 1.5 kohm), 10.45 I0 from a 2 I0 diode, 2 um long for r_out
xm3 dl vbn vss vss sg13_lv_nmos w=16u l=1u ng=4
xp3 dl dl vdd vdd sg13_lv_pmos w=20u l=2u ng=2
xp1 outp dl vdd vdd sg13_lv_pmos w=104u l=2u ng=10
xp2 outn dl vdd vdd sg13_lv_pmos w=104u l=2u ng=10

xcp outp ct0 ct1 ct2 vss capbank_s1c
xcn outn ct0 ct1 ct2 vss capbank_s1c

* node common mode held at vrl through extra X sinks, so that the common-gate current
* equals the load current less R1's
xcm cmp cmn vrl e ctl ibias vdd vss cmfb
* 15 pF more on the amplifier output: the X sinks act on the node through the
* common-gate devices with no loss, so this loop has more gain than a biquad's;
* two units, since one MIM plate may hold at most 5625 um2
xce1 e vss cap_cmim w=70u l=70u
xce2 e vss cap_cmim w=70u l=70u
* eight times the cmfb mirror, wide for Vdsat under X at 0.18 V
xm4 xp e vss vss sg13_lv_nmos w=40u l=0.5u ng=4
xm5 xn e vss vss sg13_lv_nmos w=40u l=0.5u ng=4

* estimated wire loads
xw1 xp vss cparasitic c=5f
xw2 xn vss cparasitic c=5f
xw3 outp vss cparasitic c=10f
xw4 outn vss cparasitic c=10f

* starting levels for the operating point
.nodeset v(outp)=0.5 v(outn)=0.5 v(xp)=0.2 v(xn)=0.2 v(gp)=0.74 v(gn)=0.74 v(e)=0.3
.ends sec1
