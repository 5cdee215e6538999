* capbank_s3c1: switched cmim bank, written by tools/gen_banks.py
.subckt capbank_s3c1 top b0 b1 b2 vss
* fixed part
xc0 top vss cap_cmim w=6.79u l=6.79u

* unit 0, 17.7 fF
xc1 top p0 cap_cmim w=3.38u l=3.38u
xs1 p0 b0 vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1

* unit 1, 35.3 fF
xc2 top p1 cap_cmim w=4.8u l=4.8u
xs2 p1 b1 vss vss sg13_lv_nmos w=2.8u l=0.13u ng=1

* unit 2, 70.7 fF
xc3 top p2 cap_cmim w=6.81u l=6.81u
xs3 p2 b2 vss vss sg13_lv_nmos w=5.7u l=0.13u ng=1
.ends capbank_s3c1
