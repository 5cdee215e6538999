* capbank_s3c1: switched cmim bank, written by tools/gen_banks.py
.subckt capbank_s3c1 top b0 b1 b2 vss
* fixed part
xc0 top vss cap_cmim w=6.89u l=6.89u

* unit 0, 18.2 fF
xc1 top p0 cap_cmim w=3.43u l=3.43u
xs1 p0 b0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* unit 1, 36.4 fF
xc2 top p1 cap_cmim w=4.88u l=4.88u
xs2 p1 b1 vss vss sg13_lv_nmos w=2.9u l=0.13u ng=1

* unit 2, 72.9 fF
xc3 top p2 cap_cmim w=6.92u l=6.92u
xs3 p2 b2 vss vss sg13_lv_nmos w=5.8u l=0.13u ng=1
.ends capbank_s3c1
