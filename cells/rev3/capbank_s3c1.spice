* capbank_s3c1: switched cmim bank, written by tools/gen_banks.py
.subckt capbank_s3c1 top b0 b1 b2 vss
* fixed part
xc0 top vss cap_cmim w=8.81u l=8.81u

* unit 0, 29.7 fF
xc1 top p0 cap_cmim w=4.39u l=4.39u
xs1 p0 b0 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1

* unit 1, 59.4 fF
xc2 top p1 cap_cmim w=6.24u l=6.24u
xs2 p1 b1 vss vss sg13_lv_nmos w=4.7u l=0.13u ng=1

* unit 2, 118.7 fF
xc3 top p2 cap_cmim w=8.84u l=8.84u
xs3 p2 b2 vss vss sg13_lv_nmos w=9.5u l=0.13u ng=1
.ends capbank_s3c1
