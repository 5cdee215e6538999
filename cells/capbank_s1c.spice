* capbank_s1c: switched cmim bank, written by tools/gen_banks.py
.subckt capbank_s1c top b0 b1 b2 vss
* fixed part
xc0 top vss cap_cmim w=11.24u l=11.24u

* unit 0, 16.4 fF
xc1 top p0 cap_cmim w=3.25u l=3.25u
xs1 p0 b0 vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1

* unit 1, 33.0 fF
xc2 top p1 cap_cmim w=4.63u l=4.63u
xs2 p1 b1 vss vss sg13_lv_nmos w=2.6u l=0.13u ng=1

* unit 2, 65.7 fF
xc3 top p2 cap_cmim w=6.56u l=6.56u
xs3 p2 b2 vss vss sg13_lv_nmos w=5.3u l=0.13u ng=1
.ends capbank_s1c
