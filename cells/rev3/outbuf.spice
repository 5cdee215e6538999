* outbuf: +6.02 dB output stage, folded transconductor into a resistive load, PMOS followers
* inverting: S4's positive output comes out at outn; cms is the averaged halved pins and
* cmr the loop amplifier's sensing input: the level above ties them, so that a bench can
* break the common-mode loop between them
.subckt outbuf inp inn outp outn cms cmr ibias vbp vbx vdd vss
* input resistors from S4's outputs (vref) into X
xrip inp xp vss rppd w=1u l=4.4u
xrin inn xn vss rppd w=1u l=4.4u

* common-gate devices, gm3pf's size and constant-gm share, X sinks at 5.67 I0
xm1p dp gp xp vss sg13_lv_nmos w=28u l=0.13u ng=7
xm1n dn gn xn vss sg13_lv_nmos w=28u l=0.13u ng=7
xm6p xp vbx vss vss sg13_lv_nmos w=238u l=1u ng=34
xm6n xn vbx vss vss sg13_lv_nmos w=238u l=1u ng=34
* gate nodes: diode plus 1.75 I0, which makes up for the small replica current below
xp5p gp vbp vdd vdd sg13_lv_pmos w=14u l=1u ng=2
xp5n gn vbp vdd vdd sg13_lv_pmos w=14u l=1u ng=2
xm5p gp gp vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xm5n gn gn vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1

* fold: the common gate's DC is returned by a constant-gm PMOS copy (5.67 I0), a flat
* 90 uA sink and the loop's PMOS leave about 57 uA in the small fast diode, 1.5 times the
* signal peak, so that the load node rests about 0.15 V over ground
xpkp dp vbp vdd vdd sg13_lv_pmos w=45u l=1u ng=6
xpkn dn vbp vdd vdd sg13_lv_pmos w=45u l=1u ng=6
xnfp dp ibias vss vss sg13_lv_nmos w=9u l=1u ng=1
xnfn dn ibias vss vss sg13_lv_nmos w=9u l=1u ng=1
xplp dp ctl vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1
xpln dn ctl vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1
xp2p dp dp vdd vdd sg13_lv_pmos w=10u l=0.26u ng=2
xp2n dn dn vdd vdd sg13_lv_pmos w=10u l=0.26u ng=2
* an eighth of the fold signal fed back to the gate node
xp4p gp dp vdd vdd sg13_lv_pmos w=1.25u l=0.26u ng=1
xp4n gn dn vdd vdd sg13_lv_pmos w=1.25u l=0.26u ng=1
* mirror into the load node, cascoded for r_out; the cascode gate two diode drops
* under vdd puts the mirror output at the diode's own Vsd
xp3p sp dp vdd vdd sg13_lv_pmos w=10u l=0.26u ng=2
xp3n sn dn vdd vdd sg13_lv_pmos w=10u l=0.26u ng=2
xp6p np vcf sp vdd sg13_lv_pmos w=10u l=0.26u ng=2
xp6n nn vcf sn vdd sg13_lv_pmos w=10u l=0.26u ng=2
xq3 q3 q3 vdd vdd sg13_lv_pmos w=2.5u l=0.26u ng=1
xq4 vcf vcf q3 vdd sg13_lv_pmos w=2.5u l=0.26u ng=1
xn3 vcf ibias vss vss sg13_lv_nmos w=1.4u l=1u ng=1

* load resistors to ground: gain 2 as R_L over R plus r_x and the source
xrlp np vss vss rppd w=1u l=14.67u
xrln nn vss vss rppd w=1u l=14.67u

* PMOS followers, bulk on source so that their gain holds over the corners; wide for a low
* Vsg (the load node sits only 0.1 to 0.2 V under the pins' Vsg) and 7 mS into 1 pF
xfp vss nn outp outp sg13_lv_pmos w=160u l=0.13u ng=32
xfn vss np outn outn sg13_lv_pmos w=160u l=0.13u ng=32
* pin sources, 450 uA, cascoded for at least 100 kohm; the cascode gate from a diode at a
* sixth of its W/L leaves the source device about 1.45 Vov
xpsp op vps vdd vdd sg13_lv_pmos w=200u l=0.5u ng=20
xpsn on vps vdd vdd sg13_lv_pmos w=200u l=0.5u ng=20
xpcp outp vpc op vdd sg13_lv_pmos w=200u l=0.26u ng=20
xpcn outn vpc on vdd sg13_lv_pmos w=200u l=0.26u ng=20
xn1 vps ibias vss vss sg13_lv_nmos w=2.25u l=1u ng=1
xpd vps vps vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
xn2 vpc ibias vss vss sg13_lv_nmos w=2.25u l=1u ng=1
xpe vpc vpc vdd vdd sg13_lv_pmos w=1.67u l=0.26u ng=1

* common-mode reference: a replica follower at a sixteenth of the pin current, its gate at
* 10 uA through 14 kohm (0.14 V, the load node's level), so the pins rest one follower Vsg
* over that level at every corner, halved like the pins
xpnt vnt vps vdd vdd sg13_lv_pmos w=4.4u l=0.5u ng=1
xrnt vnt vss vss rppd w=0.5u l=26.96u
xpfr vpo vps vdd vdd sg13_lv_pmos w=12.5u l=0.5u ng=1
xfr vss vnt vpo vpo sg13_lv_pmos w=10u l=0.13u ng=2
xrr1 vpo vpr vss rppd w=0.5u l=194.3u
xrr2 vpr vss vss rppd w=0.5u l=194.3u

* pins halved by 50 kohm dividers and averaged into cms
xrs1 outp hp vss rppd w=0.5u l=97u
xrs2 hp vss vss rppd w=0.5u l=97u
xrs3 outn hn vss rppd w=0.5u l=97u
xrs4 hn vss vss rppd w=0.5u l=97u
xra hp cms vss rppd w=0.5u l=40u
xrb hn cms vss rppd w=0.5u l=40u
* loop amplifier: the halved pins on the sensing side, so that a rise of the pins raises
* the loop PMOS current into the fold diodes and lowers the load nodes
xcm cmr cmr vpr e ctl ibias vdd vss cmfb

* estimated wire loads
xw1 xp vss cparasitic c=5f
xw2 xn vss cparasitic c=5f
xw3 np vss cparasitic c=5f
xw4 nn vss cparasitic c=5f
xw5 outp vss cparasitic c=10f
xw6 outn vss cparasitic c=10f

* starting levels for the operating point
.nodeset v(xp)=0.2 v(xn)=0.2 v(gp)=0.72 v(gn)=0.72 v(dp)=0.65 v(dn)=0.65 v(np)=0.15 v(nn)=0.15 v(outp)=0.62 v(outn)=0.62 v(e)=0.3
.ends outbuf
