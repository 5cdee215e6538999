* bias: constant-gm and flat currents, replica references
.subckt bias ibias vbn vbp vbx vbfp vbl vref vrl vbs2 vbs3 vbs4 vdd vss
* constant-gm core, 4:1 pair with rppd degeneration, at the common-gate device's
* length and current density: xn1 is a seventh of gm1pf's xm1 at a seventh of its
* current, so gm R of every common-gate device is held where it runs
* Both core drains sit at one cascode level: at 0.13 um the drain-induced barrier
* lowering moved gm R by -17 %/+17 % while xn2's drain followed vdd. The cascodes set
* xn1's drain to vd = I rd, and xn2's to vd + I rb, so both devices see the same Vds.
xn1 d1 cn vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xn2 d2 cn ns vss sg13_lv_nmos w=16u l=0.13u ng=4
xrb ns vss vss rppd w=1u l=8.3u
* cascodes at a quarter of the core density, for a low Vdsat under cn
xc1 cn vc d1 vss sg13_lv_nmos w=32u l=0.13u ng=4
xc2 vbw vc2 d2 vss sg13_lv_nmos w=32u l=0.13u ng=4
* cascode gates: a copy of the cascode over I rd (vc) and over I (rd + rb) (vc2);
* rd = 3.25 rb: vd follows I/gm like xn1's Vdsat; it splits the room under cn between
* xn1 and xc1 (about 45 mV each at the worst corner)
xpc vc vbw vdd vdd sg13_lv_pmos w=64u l=2u ng=8
xcd vc vc vdr vss sg13_lv_nmos w=32u l=0.13u ng=4
xrd vdr vss vss rppd w=1u l=27u
xpc2 vc2 vbw vdd vdd sg13_lv_pmos w=64u l=2u ng=8
xcd2 vc2 vc2 vdr2 vss sg13_lv_nmos w=32u l=0.13u ng=4
xrd2 vdr2 ns2 vss rppd w=1u l=27u
xrb2 ns2 vss vss rppd w=1u l=8.3u
* core mirror wide and 2 um long: a low Vsg leaves xc2 room under vbw at 1.08 V,
* and the length holds the 1:1 ratio over its two drain levels
xpw1 vbw vbw vdd vdd sg13_lv_pmos w=64u l=2u ng=8
xpw2 cn vbw vdd vdd sg13_lv_pmos w=64u l=2u ng=8
* vbp: a cascoded copy of xn1 (same Vds) into the 1 um PMOS diode the other lines copy
xn1b d1b cn vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xc1b vbp vc d1b vss sg13_lv_nmos w=32u l=0.13u ng=4
xp1 vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=1

* vbn: the constant-gm current into a 1 um diode for the node-1 loads
xp12 vbn vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=1
xn15 vbn vbn vss vss sg13_lv_nmos w=8u l=1u ng=2

* vbx: the constant-gm current at 1 uA/um, for the X and node-2 sinks, whose drains
* sit only 0.16 to 0.22 V above ground
xp11 vbx vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=1
xn14 vbx vbx vss vss sg13_lv_nmos w=42u l=1u ng=6

* start-up from ibias
* a small pull-up on st turns xn5 on until the core sinks more than it
xn4 pi ibias vss vss sg13_lv_nmos w=0.5u l=1u ng=1
xp3 pi pi vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xp4 st pi vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xn6 st cn vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xn5 vbw st cn vss sg13_lv_nmos w=1u l=0.5u ng=1

* flat lines from ibias
* the ibias diode is the 10 uA/um line that the flat mirrors copy
xn3 ibias ibias vss vss sg13_lv_nmos w=10u l=1u ng=2
xn7 vbfp ibias vss vss sg13_lv_nmos w=10u l=1u ng=2
xp5 vbfp vbfp vdd vdd sg13_lv_pmos w=10u l=1u ng=2
* vbl: 2 uA/um at 0.5 um, the low-Vdsat line for sinks that set a headroom
xp6 vbl vbfp vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xn8 vbl vbl vss vss sg13_lv_nmos w=50u l=0.5u ng=5

* section output reference
* 50 uA through 3.5 kohm over a replica of B2's sink at 60 % of its saturated current:
* the level follows that sink's Vdsat and rppd, never vdd
xp7 vref vbfp vdd vdd sg13_lv_pmos w=5u l=1u ng=1
xrr vref rr vss rppd w=1u l=13.5u
xn9 rr vbl vss vss sg13_lv_nmos w=40u l=0.5u ng=4
xcr vref vss cap_cmim w=30u l=30u

* gate-node replica: gm1pf's xm5 itself (the 0.6 um half read 15 to 30 mV high from
* the narrow-width shift) at its 2.2 core currents (xp5's 1.5 plus xm2's 0.7), so vgr
* is the common-gate devices' gate level
xpg vgr vbp vdd vdd sg13_lv_pmos w=17.6u l=1u ng=2
xng vgr vgr vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1

* X-sink lines: a ninth of a gm1pf's X (common gate plus replica, 3.5u at 0.875 of the
* core current) fed from R1 scaled by nine from the level that drives R1 in the
* section; the common gate's drain drives the sink gate through a follower (xmf, wide
* on 9 uA from vbx for a low Vgs), so the loop settles where the sink carries the common-gate share
* plus R1's DC current, either sign; the follower's Vgs keeps the replica common gate
* near xm1's own Vds; gm1pf's xm6 is nine of these sinks
* vbs2: S2's R1 (1245 ohm at the reset code) from S1's node at vrl
xpd2 dd2 vbp vdd vdd sg13_lv_pmos w=7u l=1u ng=1
xmc2 dd2 vgr xr2 vss sg13_lv_nmos w=3.5u l=0.13u ng=1
xmf2 vdd dd2 vbs2 vss sg13_lv_nmos w=20u l=0.5u ng=2
xmb2 vbs2 vbx vss vss sg13_lv_nmos w=10u l=1u ng=1
xms2 xr2 vbs2 vss vss sg13_lv_nmos w=70u l=1u ng=7
xrs2 vrl xr2 vss rppd w=1u l=43.33u
* vbs3: S3's R1 (1058 ohm at the reset code) from vref
xpd3 dd3 vbp vdd vdd sg13_lv_pmos w=7u l=1u ng=1
xmc3 dd3 vgr xr3 vss sg13_lv_nmos w=3.5u l=0.13u ng=1
xmf3 vdd dd3 vbs3 vss sg13_lv_nmos w=20u l=0.5u ng=2
xmb3 vbs3 vbx vss vss sg13_lv_nmos w=10u l=1u ng=1
xms3 xr3 vbs3 vss vss sg13_lv_nmos w=70u l=1u ng=7
xrs3 vref xr3 vss rppd w=1u l=36.83u
* vbs4: S4's R1 (664 ohm at the reset code) from vref
xpd4 dd4 vbp vdd vdd sg13_lv_pmos w=7u l=1u ng=1
xmc4 dd4 vgr xr4 vss sg13_lv_nmos w=3.5u l=0.13u ng=1
xmf4 vdd dd4 vbs4 vss sg13_lv_nmos w=20u l=0.5u ng=2
xmb4 vbs4 vbx vss vss sg13_lv_nmos w=10u l=1u ng=1
xms4 xr4 vbs4 vss vss sg13_lv_nmos w=70u l=1u ng=7
xrs4 vref xr4 vss rppd w=1u l=23.07u
* S1 midpoint reference: a replica of gm1pf's X level plus the common gate's headroom
* xn13 is gm1pf's gate diode (xm5) at its current, 1.25 I0 from xp5 plus the replica's 0.74 I0
xp10 dr vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xn13 dr dr vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
* xn10 is two fingers of gm1pf's common gate at its density (1.7 I0), so xr copies X
xn10 vdd dr xr vss sg13_lv_nmos w=8u l=0.13u ng=2
* 4 I0 through 1.5 kohm puts vrl about 0.25 V over X at tt; I0 R follows the common
* gate's overdrive, and I0 R / R1 is the DC current of S2's R1 that S1's loads copy
xp8 vrl vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xrl vrl xr vss rppd w=2u l=11.40u
* sink of the two: 5.7 I0 on the X-sink line
xn11 xr vbx vss vss sg13_lv_nmos w=238u l=1u ng=34
xcl vrl vss cap_cmim w=30u l=30u
.ends bias
