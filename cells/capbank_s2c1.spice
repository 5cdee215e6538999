* capbank_s2c1: switched cmim bank, written by tools/gen_banks.py
.subckt capbank_s2c1 top b0 b1 b2 vss
* fixed part
xc0 top vss cap_cmim w=8.2u l=8.2u

* unit 0, 8.7 fF
xc1 top p0 cap_cmim w=2.36u l=2.36u
xs1 p0 b0 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

* unit 1, 17.6 fF
xc2 top p1 cap_cmim w=3.37u l=3.37u
xs2 p1 b1 vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1

* unit 2, 35.1 fF
xc3 top p2 cap_cmim w=4.78u l=4.78u
xs3 p2 b2 vss vss sg13_lv_nmos w=2.8u l=0.13u ng=1
.ends capbank_s2c1
