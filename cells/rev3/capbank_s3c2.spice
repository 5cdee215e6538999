* capbank_s3c2: switched cmim bank, written by tools/gen_banks.py
.subckt capbank_s3c2 top b0 b1 b2 vss
* fixed part
xc0 top vss cap_cmim w=2.72u l=2.72u

* unit 0, 2.9 fF
xc1 top p0 cap_cmim w=1.34u l=1.34u
xs1 p0 b0 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

* unit 1, 5.8 fF
xc2 top p1 cap_cmim w=1.91u l=1.91u
xs2 p1 b1 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

* unit 2, 11.6 fF
xc3 top p2 cap_cmim w=2.73u l=2.73u
xs3 p2 b2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
.ends capbank_s3c2
