* capbank_s2c2: switched cmim bank, written by tools/gen_banks.py
.subckt capbank_s2c2 top b0 b1 b2 vss
* fixed part
xc0 top vss cap_cmim w=7.19u l=7.19u

* unit 0, 19.8 fF
xc1 top p0 cap_cmim w=3.58u l=3.58u
xs1 p0 b0 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1

* unit 1, 39.6 fF
xc2 top p1 cap_cmim w=5.09u l=5.09u
xs2 p1 b1 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=1

* unit 2, 79.2 fF
xc3 top p2 cap_cmim w=7.21u l=7.21u
xs3 p2 b2 vss vss sg13_lv_nmos w=6.3u l=0.13u ng=1
.ends capbank_s2c2
