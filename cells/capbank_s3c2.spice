* capbank_s3c2: switched cmim bank, written by tools/gen_banks.py
.subckt capbank_s3c2 top b0 b1 b2 vss
* fixed part
xc0 top vss cap_cmim w=6.82u l=6.82u

* unit 0, 17.8 fF
xc1 top p0 cap_cmim w=3.39u l=3.39u
xs1 p0 b0 vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1

* unit 1, 35.7 fF
xc2 top p1 cap_cmim w=4.82u l=4.82u
xs2 p1 b1 vss vss sg13_lv_nmos w=2.9u l=0.13u ng=1

* unit 2, 71.3 fF
xc3 top p2 cap_cmim w=6.84u l=6.84u
xs3 p2 b2 vss vss sg13_lv_nmos w=5.7u l=0.13u ng=1
.ends capbank_s3c2
