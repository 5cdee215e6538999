* sfbuf2: B2 source follower driving R4 and the next section
.subckt sfbuf2 in out vbl vdd vss
* 90/0.35 at the old current: node 2 rests 8 mV higher than with 100u, which the node-2
* sink needs at ff_hot_low, and 9 fF less on node 2; less current would cost HD3 and r_drive
xm1 vdd in out vss sg13_lv_nmos w=90u l=0.35u ng=9
* flat 670 uA at 2 uA/um: the follower's current plus R4's DC current, less R1's
xm2 out vbl vss vss sg13_lv_nmos w=335u l=0.5u ng=34
.ends sfbuf2
