* capbank_s3c2: switched cmim bank, written by tools/gen_banks.py
.subckt capbank_s3c2 top b0 b1 b2 vss
* fixed part
xc0 top vss cap_cmim w=5.45u l=5.45u

* unit 0, 11.4 fF
xc1 top p0 cap_cmim w=2.71u l=2.71u
xs1 p0 b0 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

* unit 1, 22.9 fF
xc2 top p1 cap_cmim w=3.85u l=3.85u
xs2 p1 b1 vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1

* unit 2, 45.8 fF
xc3 top p2 cap_cmim w=5.47u l=5.47u
xs3 p2 b2 vss vss sg13_lv_nmos w=3.7u l=0.13u ng=1
.ends capbank_s3c2
