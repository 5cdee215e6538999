* capbank_s1c: switched cmim bank, written by tools/gen_banks.py
.subckt capbank_s1c top b0 b1 b2 vss
* fixed part
xc0 top vss cap_cmim w=14.41u l=14.41u

* unit 0, 26.8 fF
xc1 top p0 cap_cmim w=4.18u l=4.18u
xs1 p0 b0 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=1

* unit 1, 54.1 fF
xc2 top p1 cap_cmim w=5.95u l=5.95u
xs2 p1 b1 vss vss sg13_lv_nmos w=4.3u l=0.13u ng=1

* unit 2, 107.7 fF
xc3 top p2 cap_cmim w=8.42u l=8.42u
xs3 p2 b2 vss vss sg13_lv_nmos w=8.6u l=0.13u ng=1
.ends capbank_s1c
