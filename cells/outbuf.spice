* outbuf: level-shifting output stage with common-mode loop
* cms is the halved pins' average and cmr the amplifier's sensing input: the level above
* ties them, so that a bench can break the common-mode loop between them
.subckt outbuf inp inn outp outn cms cmr ibias vref vdd vss
* level shift: a source above each pin pushes about 1 mA through 300 ohm into the
* S4 output, which S4's follower drives, so each pin sits 0.3 V above that output
xrp outp inp vss rppd w=8u l=8.9u
xrn outn inn vss rppd w=8u l=8.9u

* sinks at the S4 outputs, ten times a replica of one pin's sources, take the
* shift current back, so that no DC current is left for S4's follower to carry
xrf dn df vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
xrc dn ctl vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1
xdn dn dn vss vss sg13_lv_nmos w=52u l=0.5u ng=6
xsp inp dn vss vss sg13_lv_nmos w=520u l=0.5u ng=52
xsn inn dn vss vss sg13_lv_nmos w=520u l=0.5u ng=52

* pin sources: a fixed 0.7 mA from a local 4.4 uA/um diode plus the loop's share
xnf df ibias vss vss sg13_lv_nmos w=7u l=1u ng=1
xpf df df vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
xpfp outp df vdd vdd sg13_lv_pmos w=160u l=0.5u ng=16
xpfn outn df vdd vdd sg13_lv_pmos w=160u l=0.5u ng=16
* ten times the loop's output diode: about 350 uA a side at balance
xplp outp ctl vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8
xpln outn ctl vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8

* common-mode loop: the pins halved by rppd dividers against vref, so the pins
* rest at twice the section reference, about 0.58 V, at every corner
xrs1 outp hp vss rppd w=0.5u l=96u
xrs2 hp vss vss rppd w=0.5u l=96u
xrs3 outn hn vss rppd w=0.5u l=96u
xrs4 hn vss vss rppd w=0.5u l=96u
* the halves average in the amplifier's own sensing pair; vref on the sensing side
* and the halved pins on the reference side give the sign that a source needs
xcm vref vref cmr e ctl ibias vdd vss cmfb
xra hp cms vss rppd w=0.5u l=40u
xrb hn cms vss rppd w=0.5u l=40u
* more capacitance on the amplifier output for the pins' loop
xce e vss cap_cmim w=60u l=60u

* starting levels for the operating point; hp, hn and cms follow the pins through the
* dividers, and ngspice's KLU solver takes no .nodeset on a node that only rppd touch
.nodeset v(outp)=0.58 v(outn)=0.58 v(cmr)=0.29
.ends outbuf
