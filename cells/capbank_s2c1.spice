* capbank_s2c1: switched cmim bank, written by tools/gen_banks.py
.subckt capbank_s2c1 top b0 b1 b2 vss
* fixed part
xc0 top vss cap_cmim w=7.28u l=7.28u

* unit 0, 6.9 fF
xc1 top p0 cap_cmim w=2.09u l=2.09u
xs1 p0 b0 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

* unit 1, 13.9 fF
xc2 top p1 cap_cmim w=2.99u l=2.99u
xs2 p1 b1 vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1

* unit 2, 27.7 fF
xc3 top p2 cap_cmim w=4.25u l=4.25u
xs3 p2 b2 vss vss sg13_lv_nmos w=2.2u l=0.13u ng=1
.ends capbank_s2c1
