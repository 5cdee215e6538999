* capbank_s2c1: switched cmim bank, written by tools/gen_banks.py
.subckt capbank_s2c1 top b0 b1 b2 vss
* fixed part
xc0 top vss cap_cmim w=7.51u l=7.51u

* unit 0, 21.6 fF
xc1 top p0 cap_cmim w=3.74u l=3.74u
xs1 p0 b0 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1

* unit 1, 43.2 fF
xc2 top p1 cap_cmim w=5.32u l=5.32u
xs2 p1 b1 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=1

* unit 2, 86.5 fF
xc3 top p2 cap_cmim w=7.54u l=7.54u
xs3 p2 b2 vss vss sg13_lv_nmos w=6.9u l=0.13u ng=1
.ends capbank_s2c1
