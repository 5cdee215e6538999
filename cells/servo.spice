* servo: output offset integrator
.subckt servo outp outn injp injn vbp vdd vss
* halve the output level into the PMOS input range, 100 kohm a side
xr1 outp sp vss rppd w=0.5u l=195u
xr2 sp vss vss rppd w=0.5u l=195u
xr3 outn sn vss rppd w=0.5u l=195u
xr4 sn vss vss rppd w=0.5u l=195u
* keep the signal out of the amplifier: 1.6 MHz
xc1 sp vss cap_cmim w=36u l=36u
xc2 sn vss cap_cmim w=36u l=36u

* integrator amplifier
* large input devices in weak inversion for low offset
xp1 da sp tail vdd sg13_lv_pmos w=40u l=4u ng=4
xp2 vint sn tail vdd sg13_lv_pmos w=40u l=4u ng=4
* 0.29 uA tail: 4.5 uS a side puts the corner near 20 kHz with xc3
xp3 tail vbp vdd vdd sg13_lv_pmos w=0.5u l=12u ng=1
* mirror, large for matching
xn1 da da vss vss sg13_lv_nmos w=10u l=4u ng=1
xn2 s2 da vss vss sg13_lv_nmos w=10u l=4u ng=1
* cascode: xn2 alone would hold the amplifier's gain near 35
xn4 vint vcs s2 vss sg13_lv_nmos w=10u l=1u ng=1
* xn4's gate: a copy of the tail current through a replica of the mirror diode (xn11)
* under a replica of the cascode (xn12), each at its device's current density, so that
* xn2's drain sits at da's level at every corner; a fixed bias (vcas) left the halves
* 0.12 V apart at ss_cold, and the servo held 5.2 mV of offset there
xp11 vcs vbp vdd vdd sg13_lv_pmos w=0.5u l=12u ng=1
xn12 vcs vcs v8 vss sg13_lv_nmos w=20u l=1u ng=1
xn11 v8 v8 vss vss sg13_lv_nmos w=20u l=4u ng=1
* 15 pF integrating capacitor in two units (one MIM plate may hold at most 5625 um2),
* returned to ref so that vint powers up near its working level
xc3a vint vz cap_cmim w=70.7u l=70.7u
xc3b vint vz cap_cmim w=70.7u l=70.7u
* 6.5 kohm: its zero on xc3a and xc3b cancels the 1.6 MHz sense pole
xrz vz ref vss rppd w=0.5u l=12.6u

* bias of xn7's mirror
xp7 vcas vbp vdd vdd sg13_lv_pmos w=0.5u l=12u ng=1
xn5 vcas vcas vss vss sg13_lv_nmos w=2u l=8u ng=1

* injn reference
xp8 ref vbp vdd vdd sg13_lv_pmos w=0.5u l=12u ng=1
* about 0.40 V, mid-range for vint
xn6 ref ref vss vss sg13_lv_nmos w=0.5u l=12u ng=1

* tail gate
* fifteen units of xn5: about 5 uA
xn7 vtp vcas vss vss sg13_lv_nmos w=30u l=8u ng=15
* one fortieth of xp6 at a low overdrive, so that xp6 stays out of triode
xp9 vtp vtp vdd vdd sg13_lv_pmos w=10u l=1u ng=1

* injection pair into the first section's X nodes, 200 uA tail
* 200 uA: the sections' offsets under mismatch need more than 100 uA of difference
* wide and short for a low Vsg (0.46 V), which leaves the tail its Vds
xp4 injp vint sa vdd sg13_lv_pmos w=240u l=0.5u ng=24
xp5 injn ref sb vdd sg13_lv_pmos w=240u l=0.5u ng=24
* 0.55 kohm degeneration sets the loop gain with xc3
xr5 sa ti vss rppd w=2u l=4u
xr6 sb ti vss rppd w=2u l=4u
* Vdsat 0.14 V at tt on the xp9 gate, against 0.30 V on vbp
xp6 ti vtp vdd vdd sg13_lv_pmos w=400u l=1u ng=40

* common-mode return: 50 uA sunk from each X node, so that the net injection
* stays at 50 uA a side while the difference reaches 200 uA
* a copy of xp9's 5 uA into a diode
xp10 nk vtp vdd vdd sg13_lv_pmos w=10u l=1u ng=1
xn10 nk nk vss vss sg13_lv_nmos w=10u l=1u ng=1
* ten units of xn10; Vdsat 0.12 V against the X nodes' 0.2 V
xn8 injp nk vss vss sg13_lv_nmos w=100u l=1u ng=10
xn9 injn nk vss vss sg13_lv_nmos w=100u l=1u ng=10

* starting levels for the operating point
.nodeset v(vint)=0.40 v(ref)=0.40 v(sp)=0.29 v(sn)=0.29
.ends servo
