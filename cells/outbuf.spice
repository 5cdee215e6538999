* outbuf: class-A output follower with a resistive level shift
.subckt outbuf in out vbp vbn vdd vss
* bulk on source for unity gain; node 2 at 0.30 V lands near 0.80 V at the source a
xm1 vss in a a sg13_lv_pmos w=120u l=0.13u ng=24
* 1.5 mA source: 0.6 mA for the shift, 60 uA for the load, the rest in xm1
xm2 a vbp vdd vdd sg13_lv_pmos w=285u l=1u ng=36
* level shift: 300 ohm carrying 0.66 mA moves the pin down about 0.2 V into the
* 0.45 to 0.75 V window; with 1 pF it puts a pole near 530 MHz, designed into the trim
xr1 a out vss rppd w=8u l=9.07u
* 0.55 mA sink at the pin, 4 um long for low gds against the 10 kohm load
xm3 out vbn vss vss sg13_lv_nmos w=240u l=4u ng=30
.ends outbuf
