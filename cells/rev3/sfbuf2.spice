* sfbuf2: B2 source follower driving R4 and the next section
.subckt sfbuf2 in out vbl vdd vss
* 90/0.35: node 2 rests 8 mV higher than with 100u, which the node-2 sink needs at
* ff_hot_low, and 9 fF less on node 2
xm1 vdd in out vss sg13_lv_nmos w=90u l=0.35u ng=9
* flat 1.1 mA at 2 uA/um: more than R4 carries from node 1 at the rail into the output,
* so that with node 2 collapsed the output still falls below vref and the cmfb turns the
* section back on; at 670 uA S4 (R4 0.78 kohm) held a second operating point
xm2 out vbl vss vss sg13_lv_nmos w=550u l=0.5u ng=55
.ends sfbuf2
