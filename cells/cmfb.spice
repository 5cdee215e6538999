* cmfb: common-mode feedback amplifier
.subckt cmfb outp outn ref e ctl ibias vdd vss
* rppd sensing pair, 20 kohm a side
xr1 outp cm vss rppd w=0.5u l=40u
xr2 outn cm vss rppd w=0.5u l=40u

* tail: 20 uA from a local 1 uA/um diode, so the tail keeps its Vds under the pair
xn4 dt ibias vss vss sg13_lv_nmos w=2u l=1u ng=1
xp4 dt dt vdd vdd sg13_lv_pmos w=20u l=1u ng=2
xp3 tail dt vdd vdd sg13_lv_pmos w=20u l=1u ng=2

* wide PMOS pair in weak inversion: Vsg near 0.45 V over a 0.3 V input
xp1 da cm tail vdd sg13_lv_pmos w=40u l=0.5u ng=4
xp2 e ref tail vdd sg13_lv_pmos w=40u l=0.5u ng=4
xn1 da da vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xn2 e da vss vss sg13_lv_nmos w=5u l=0.5u ng=1

* dominant pole on the amplifier output: a section's own response from its
* load current to its output rolls off twice near f0, so the loop must cross below 10 MHz
* 36 pF in eight units of 55 um, since one MIM plate may hold at most 5625 um2; with
* 18 pF the biquads' loops crossed near 20 MHz at ff_cold, where their gain is nearly flat
* up to 30 MHz, and crossed again with the drawn sec4 (6 to 35 degrees)
xce1 e vss cap_cmim w=55u l=55u
xce2 e vss cap_cmim w=55u l=55u
xce3 e vss cap_cmim w=55u l=55u
xce4 e vss cap_cmim w=55u l=55u
xce5 e vss cap_cmim w=55u l=55u
xce6 e vss cap_cmim w=55u l=55u
xce7 e vss cap_cmim w=55u l=55u
xce8 e vss cap_cmim w=55u l=55u

* output current: a rise of the sensed level raises e and pulls more from ctl
xn3 ctl e vss vss sg13_lv_nmos w=17.5u l=0.5u ng=2
xp5 ctl ctl vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1

* starting levels for the operating point
.nodeset v(e)=0.3
.ends cmfb
