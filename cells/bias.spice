* bias: constant-gm reference on rppd
.subckt bias ibias vbn vbp vbc vcm vrl vdd vss
* constant-gm core, 4:1 pair with rppd degeneration
* gm of xn1 is set by 1/rb, so r_x of every common-gate device tracks rppd
xn1 vbn vbn vss vss sg13_lv_nmos w=8u l=1u ng=2
xn2 vbp vbn ns vss sg13_lv_nmos w=32u l=1u ng=8
xrb ns vss vss rppd w=1u l=8.5u
xp1 vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=1
xp2 vbn vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=1

* start-up from ibias
* a small pull-up on st turns xn5 on until the core sinks more than it
xn3 ibias ibias vss vss sg13_lv_nmos w=10u l=1u ng=2
xn4 pi ibias vss vss sg13_lv_nmos w=0.5u l=1u ng=1
xp3 pi pi vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xp4 st pi vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xn6 st vbn vss vss sg13_lv_nmos w=2u l=1u ng=1
xn5 vbp st vbn vss sg13_lv_nmos w=1u l=0.5u ng=1

* cascode gate for gm1pf: Vgs plus a fixed rppd drop
xp5 vbc vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xrc vbc nc vss rppd w=1u l=62u
xn7 nc nc vss vss sg13_lv_nmos w=8u l=1u ng=2

* output common-mode reference: current times rppd tracks across corners
xp6 vcm vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xrcm vcm vss vss rppd w=1u l=67.5u
xccm vcm vss cap_cmim w=20u l=20u

* RL midpoint reference for the first section
xp7 vrl vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xrrl vrl vss vss rppd w=2u l=15u
xcrl vrl vss cap_cmim w=40u l=40u
.ends bias
