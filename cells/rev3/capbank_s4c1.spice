* capbank_s4c1: switched cmim bank, written by tools/gen_banks.py
.subckt capbank_s4c1 top b0 b1 b2 vss
* fixed part
xc0 top vss cap_cmim w=11.55u l=11.55u

* unit 0, 50.9 fF
xc1 top p0 cap_cmim w=5.77u l=5.77u
xs1 p0 b0 vss vss sg13_lv_nmos w=4.1u l=0.13u ng=1

* unit 1, 101.7 fF
xc2 top p1 cap_cmim w=8.18u l=8.18u
xs2 p1 b1 vss vss sg13_lv_nmos w=8.1u l=0.13u ng=1

* unit 2, 203.5 fF
xc3 top p2 cap_cmim w=11.59u l=11.59u
xs3 p2 b2 vss vss sg13_lv_nmos w=16.3u l=0.13u ng=1
.ends capbank_s4c1
