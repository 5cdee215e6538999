* capbank_s3c1: switched cmim bank, written by tools/gen_banks.py
.subckt capbank_s3c1 top b0 b1 b2 vss
* fixed part
xc0 top vss cap_cmim w=9.16u l=9.16u

* unit 0, 32.1 fF
xc1 top p0 cap_cmim w=4.57u l=4.57u
xs1 p0 b0 vss vss sg13_lv_nmos w=2.6u l=0.13u ng=1

* unit 1, 64.1 fF
xc2 top p1 cap_cmim w=6.48u l=6.48u
xs2 p1 b1 vss vss sg13_lv_nmos w=5.1u l=0.13u ng=1

* unit 2, 128.2 fF
xc3 top p2 cap_cmim w=9.19u l=9.19u
xs3 p2 b2 vss vss sg13_lv_nmos w=10.3u l=0.13u ng=1
.ends capbank_s3c1
