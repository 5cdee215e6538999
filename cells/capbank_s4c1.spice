* capbank_s4c1: switched cmim bank, written by tools/gen_banks.py
.subckt capbank_s4c1 top b0 b1 b2 vss
* fixed part
xc0 top vss cap_cmim w=8.61u l=8.61u

* unit 0, 25.8 fF
xc1 top p0 cap_cmim w=4.1u l=4.1u
xs1 p0 b0 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=1

* unit 1, 51.7 fF
xc2 top p1 cap_cmim w=5.82u l=5.82u
xs2 p1 b1 vss vss sg13_lv_nmos w=4.1u l=0.13u ng=1

* unit 2, 103.4 fF
xc3 top p2 cap_cmim w=8.25u l=8.25u
xs3 p2 b2 vss vss sg13_lv_nmos w=8.3u l=0.13u ng=1
.ends capbank_s4c1
