* capbank_s3c2: switched cmim bank, written by tools/gen_banks.py
.subckt capbank_s3c2 top b0 b1 b2 vss
* fixed part
xc0 top vss cap_cmim w=4.92u l=4.92u

* unit 0, 9.3 fF
xc1 top p0 cap_cmim w=2.44u l=2.44u
xs1 p0 b0 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

* unit 1, 18.7 fF
xc2 top p1 cap_cmim w=3.48u l=3.48u
xs2 p1 b1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* unit 2, 37.4 fF
xc3 top p2 cap_cmim w=4.94u l=4.94u
xs3 p2 b2 vss vss sg13_lv_nmos w=3.0u l=0.13u ng=1
.ends capbank_s3c2
