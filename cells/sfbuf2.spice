* sfbuf2: B2 source follower driving R4 and the next section
.subckt sfbuf2 in out vbl vdd vss
* 0.5 um, where this kit's NMOS threshold is lowest: node 2 rests one Vgs (0.40 V at
* tt, 0.47 V at ss_cold) above the output with half the gate area of a 1 um device
xm1 vdd in out vss sg13_lv_nmos w=150u l=0.5u ng=15
* flat 670 uA at 2 uA/um: 550 uA in the follower plus R4's DC current, less R1's
xm2 out vbl vss vss sg13_lv_nmos w=335u l=0.5u ng=34
.ends sfbuf2
