* capbank_s2c1: switched cmim bank, written by tools/gen_banks.py
.subckt capbank_s2c1 top b0 b1 b2 vss
* fixed part
xc0 top vss cap_cmim w=7.97u l=7.97u

* unit 0, 24.3 fF
xc1 top p0 cap_cmim w=3.98u l=3.98u
xs1 p0 b0 vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1

* unit 1, 48.7 fF
xc2 top p1 cap_cmim w=5.64u l=5.64u
xs2 p1 b1 vss vss sg13_lv_nmos w=3.9u l=0.13u ng=1

* unit 2, 97.4 fF
xc3 top p2 cap_cmim w=8.0u l=8.0u
xs3 p2 b2 vss vss sg13_lv_nmos w=7.8u l=0.13u ng=1
.ends capbank_s2c1
