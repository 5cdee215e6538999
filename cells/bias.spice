* bias: constant-gm and flat currents, replica references
.subckt bias ibias vbn vbp vbx vbfp vbl vref vrl vdd vss
* constant-gm core, 4:1 pair with rppd degeneration
* gm of xn1 is set by 1/rb, so r_x of every common-gate device tracks rppd
xn1 vbn vbn vss vss sg13_lv_nmos w=8u l=1u ng=2
xn2 vbp vbn ns vss sg13_lv_nmos w=32u l=1u ng=8
xrb ns vss vss rppd w=1u l=8.5u
xp1 vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=1
xp2 vbn vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=1

* vbx: the constant-gm current at 1 uA/um, for the X sinks, whose drains sit
* only 0.16 to 0.22 V above ground
xp11 vbx vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=1
xn14 vbx vbx vss vss sg13_lv_nmos w=42u l=1u ng=6

* start-up from ibias
* a small pull-up on st turns xn5 on until the core sinks more than it
xn4 pi ibias vss vss sg13_lv_nmos w=0.5u l=1u ng=1
xp3 pi pi vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xp4 st pi vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xn6 st vbn vss vss sg13_lv_nmos w=2u l=1u ng=1
xn5 vbp st vbn vss sg13_lv_nmos w=1u l=0.5u ng=1

* flat lines from ibias
* the ibias diode is the 10 uA/um line that the flat mirrors copy
xn3 ibias ibias vss vss sg13_lv_nmos w=10u l=1u ng=2
xn7 vbfp ibias vss vss sg13_lv_nmos w=10u l=1u ng=2
xp5 vbfp vbfp vdd vdd sg13_lv_pmos w=10u l=1u ng=2
* vbl: 2 uA/um at 0.5 um, the low-Vdsat line for sinks that set a headroom
xp6 vbl vbfp vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xn8 vbl vbl vss vss sg13_lv_nmos w=50u l=0.5u ng=5

* section output reference
* 50 uA through 5 kohm over a replica of B2's sink at 60 % of its saturated current:
* the level follows that sink's Vdsat and rppd, never vdd
xp7 vref vbfp vdd vdd sg13_lv_pmos w=5u l=1u ng=1
xrr vref rr vss rppd w=1u l=19u
xn9 rr vbl vss vss sg13_lv_nmos w=40u l=0.5u ng=4
xcr vref vss cap_cmim w=30u l=30u

* S1 midpoint reference: the same level plus a replica follower's Vgs
* xn10 is sfbuf2's follower at 1/2.75 of its width and current, bulk on vss like it
* 200 uA from a local 1 uA/um PMOS diode, which keeps its Vds under vrl at 1.08 V;
* S1's RL halves return their common-mode current here, so the chain is scaled for
* about 2 kohm (at 20 uA its 20 kohm put a pole inside S1's cmfb loop)
xn13 dr ibias vss vss sg13_lv_nmos w=2u l=1u ng=1
xp10 dr dr vdd vdd sg13_lv_pmos w=20u l=1u ng=2
xp8 vrl dr vdd vdd sg13_lv_pmos w=200u l=1u ng=20
xn10 vrl vrl rl2 vss sg13_lv_nmos w=54.5u l=0.5u ng=6
xrl rl2 rl3 vss rppd w=10u l=47.5u
xn11 rl3 vbl vss vss sg13_lv_nmos w=200u l=0.5u ng=20
xcl vrl vss cap_cmim w=40u l=40u
.ends bias
