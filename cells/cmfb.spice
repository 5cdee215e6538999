* cmfb: common-mode feedback with node-1 loads
.subckt cmfb outp outn cm ina inb loadp loadn vbn vdd vss
* rppd sensing pair, 20 kohm a side
xr1 outp cm vss rppd w=0.5u l=40u
xr2 outn cm vss rppd w=0.5u l=40u

* error amplifier, 40 uA tail; ina on the diode side, inb on the output side
xn1 da ina tail vss sg13_lv_nmos w=8u l=1u ng=2
xn2 ctl inb tail vss sg13_lv_nmos w=8u l=1u ng=2
xn3 tail vbn vss vss sg13_lv_nmos w=8u l=1u ng=2
xp1 da da vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xp2 ctl da vdd vdd sg13_lv_pmos w=4u l=1u ng=1

* dominant pole on the load gates, 5.4 pF for phase margin at ff_cold
xc1 ctl vdd cap_cmim w=60u l=60u

* node-1 loads, wide for a low Vsg so that the amplifier output keeps its Vds
xp3 loadp ctl vdd vdd sg13_lv_pmos w=64u l=1u ng=8
xp4 loadn ctl vdd vdd sg13_lv_pmos w=64u l=1u ng=8
.ends cmfb
