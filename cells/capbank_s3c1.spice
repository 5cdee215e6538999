* capbank_s3c1: switched cmim bank, written by tools/gen_banks.py
.subckt capbank_s3c1 top b0 b1 b2 vss
* fixed part
xc0 top vss cap_cmim w=8.56u l=8.56u

* unit 0, 9.5 fF
xc1 top p0 cap_cmim w=2.47u l=2.47u
xs1 p0 b0 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

* unit 1, 19.2 fF
xc2 top p1 cap_cmim w=3.52u l=3.52u
xs2 p1 b1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* unit 2, 38.2 fF
xc3 top p2 cap_cmim w=4.99u l=4.99u
xs3 p2 b2 vss vss sg13_lv_nmos w=3.1u l=0.13u ng=1
.ends capbank_s3c1
