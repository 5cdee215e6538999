* sfbufn: NMOS source follower
.subckt sfbufn in out vbn vdd vss
* long channel for a low threshold: node 1 at 0.65 V lands near 0.3 V
xm1 vdd in out vss sg13_lv_nmos w=40u l=0.5u ng=8
* 300 uA sink
xm2 out vbn vss vss sg13_lv_nmos w=60u l=1u ng=8
.ends sfbufn
