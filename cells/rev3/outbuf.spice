* outbuf: +6.02 dB output stage, folded transconductor into a resistive load, PMOS followers
* non-inverting from inp to outp (0 degrees at 1 MHz in its bench), so the top cell crosses
* S4's outputs into it as before; cms is the averaged halved pins and
* cmr the loop amplifier's sensing input: the level above ties them, so that a bench can
* break the common-mode loop between them
.subckt outbuf inp inn outp outn cms cmr ibias vbp vbx vdd vss
* input resistors from S4's outputs (vref) into X; gain 2 is R_L over R, S4's output
* resistance and r_x, and R (0.46 kohm) is trimmed for the nominal mirror and follower
* losses in the filter at tt
xrip inp xp vss rppd w=2u l=3.38u
xrin inn xn vss rppd w=2u l=3.38u

* common-gate devices, twice gm3pf's width for half its r_x at gm3pf's feedback ratio
xm1p dp gp xp vss sg13_lv_nmos w=56u l=0.13u ng=14
xm1n dn gn xn vss sg13_lv_nmos w=56u l=0.13u ng=14
* X sinks: 560 uA from a local flat line at vbx's density (low Vdsat at X), so that they
* cover the common-gate current plus the input's DC (which moves from -170 to +105 uA
* over the corners) at every corner; the loop's PMOS below returns the rest
xm6p xp vbf vss vss sg13_lv_nmos w=560u l=1u ng=70
xm6n xn vbf vss vss sg13_lv_nmos w=560u l=1u ng=70
* the local flat line: 20 uA from the ibias diode into a 1 uA/um NMOS diode
xna pa ibias vss vss sg13_lv_nmos w=2u l=1u ng=1
xpa pa pa vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xpb vbf pa vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xnb vbf vbf vss vss sg13_lv_nmos w=20u l=1u ng=2
* gate nodes: diode plus a fixed current, twice gm3pf's, so T0 stays gm3pf's
xp5p gp pa vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xp5n gn pa vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xm5p gp gp vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2
xm5n gn gn vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2

* fold: the diode takes the whole common-gate current (about 2.5 times the signal peak);
* cascoded like the mirror, so that both sides keep the same Vsd as the current swings
xp2p s2p dp vdd vdd sg13_lv_pmos w=40u l=0.26u ng=8
xp2n s2n dn vdd vdd sg13_lv_pmos w=40u l=0.26u ng=8
xp7p dp vcf s2p vdd sg13_lv_pmos w=40u l=0.26u ng=8
xp7n dn vcf s2n vdd sg13_lv_pmos w=40u l=0.26u ng=8
* a sixth of the fold current fed back to the gate node: T0 near 0.7 for a small r_x
xp4p gp dp vdd vdd sg13_lv_pmos w=9u l=0.26u ng=1
xp4n gn dn vdd vdd sg13_lv_pmos w=9u l=0.26u ng=1
* 1:1 mirror into the load node, cascoded for r_out
xp3p sp dp vdd vdd sg13_lv_pmos w=40u l=0.26u ng=8
xp3n sn dn vdd vdd sg13_lv_pmos w=40u l=0.26u ng=8
xp6p np vcf sp vdd sg13_lv_pmos w=40u l=0.26u ng=8
xp6n nn vcf sn vdd sg13_lv_pmos w=40u l=0.26u ng=8
* wide-swing cascode gate: one small diode at about 9 times the cascode's density
* leaves the mirror devices a Vsd near 0.25 V; its sink has 0.3 V or more
xq3 vcf vcf vdd vdd sg13_lv_pmos w=0.85u l=0.5u ng=1
xn3 vcf vbf vss vss sg13_lv_nmos w=20u l=1u ng=2

* load resistors to ground carry the mirror's DC: pole 1/(2 pi R_L C) above 1 GHz
xrlp np vss vss rppd w=2u l=9.0u
xrln nn vss vss rppd w=2u l=9.0u

* PMOS followers, bulk on source so that their gain holds over the corners; wide for
* moderate inversion (low Vsg) and gm near 10 mS; 0.2 um keeps r_o near 5 kohm while
* Cgs stays small enough that the load node's pole is not pulled down
xfp vss nn outp outp sg13_lv_pmos w=400u l=0.2u ng=40
xfn vss np outn outn sg13_lv_pmos w=400u l=0.2u ng=40
* pin sources, 450 uA, cascoded for at least 100 kohm; the cascode gate from a diode at a
* sixth of its W/L leaves the source device about 1.45 Vov
xpsp op vps vdd vdd sg13_lv_pmos w=200u l=0.5u ng=20
xpsn on vps vdd vdd sg13_lv_pmos w=200u l=0.5u ng=20
xpcp outp vpc op vdd sg13_lv_pmos w=200u l=0.26u ng=20
xpcn outn vpc on vdd sg13_lv_pmos w=200u l=0.26u ng=20
xn1 vps ibias vss vss sg13_lv_nmos w=2.5u l=1u ng=1
xpd vps vps vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
xn2 vpc ibias vss vss sg13_lv_nmos w=2.5u l=1u ng=1
xpe vpc vpc vdd vdd sg13_lv_pmos w=1.05u l=0.26u ng=1

* common-mode reference: the load node's intended level, the local flat current (like
* the X sinks) through rppd (like R_L), plus a replica follower's Vsg at the main
* follower's density, halved like the pins
xpnt vnt pa vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xrnt vnt vss vss rppd w=0.5u l=22.2u
xpfr vpo vps vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
xfr vss vnt vpo vpo sg13_lv_pmos w=20u l=0.2u ng=2
xrr1 vpo vpr vss rppd w=0.5u l=194.3u
xrr2 vpr vss vss rppd w=0.5u l=194.3u

* pins halved by 50 kohm dividers and averaged into cms
xrs1 outp hp vss rppd w=0.5u l=97u
xrs2 hp vss vss rppd w=0.5u l=97u
xrs3 outn hn vss rppd w=0.5u l=97u
xrs4 hn vss vss rppd w=0.5u l=97u
xra hp cms vss rppd w=0.5u l=40u
xrb hn cms vss rppd w=0.5u l=40u
* loop amplifier: a rise of the pins lowers ctl, and the loop PMOS returns more of the
* X sink's current, so the common-gate current and the load nodes fall
xcm cmr cmr vpr e ctl ibias vdd vss cmfb
xplp xp ctl vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4
xpln xn ctl vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4

* estimated wire loads
xw1 xp vss cparasitic c=5f
xw2 xn vss cparasitic c=5f
xw3 np vss cparasitic c=5f
xw4 nn vss cparasitic c=5f
xw5 outp vss cparasitic c=10f
xw6 outn vss cparasitic c=10f

* starting levels for the operating point
.nodeset v(xp)=0.2 v(xn)=0.2 v(gp)=0.72 v(gn)=0.72 v(dp)=0.62 v(dn)=0.62 v(np)=0.24 v(nn)=0.24 v(outp)=0.65 v(outn)=0.65 v(e)=0.3 v(vcf)=0.4 v(vnt)=0.24 v(vpo)=0.65
.ends outbuf
