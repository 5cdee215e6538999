* capbank_s2c2: switched cmim bank, written by tools/gen_banks.py
.subckt capbank_s2c2 top b0 b1 b2 vss
* fixed part
xc0 top vss cap_cmim w=15.22u l=15.22u

* unit 0, 29.9 fF
xc1 top p0 cap_cmim w=4.41u l=4.41u
xs1 p0 b0 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1

* unit 1, 60.3 fF
xc2 top p1 cap_cmim w=6.29u l=6.29u
xs2 p1 b1 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=1

* unit 2, 120.1 fF
xc3 top p2 cap_cmim w=8.89u l=8.89u
xs3 p2 b2 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=1
.ends capbank_s2c2
