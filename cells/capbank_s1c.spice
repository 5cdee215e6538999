* capbank_s1c: switched cmim bank, written by tools/gen_banks.py
.subckt capbank_s1c top b0 b1 b2 vss
* fixed part
xc0 top vss cap_cmim w=9.25u l=9.25u

* unit 0, 32.7 fF
xc1 top p0 cap_cmim w=4.62u l=4.62u
xs1 p0 b0 vss vss sg13_lv_nmos w=2.6u l=0.13u ng=1

* unit 1, 65.4 fF
xc2 top p1 cap_cmim w=6.55u l=6.55u
xs2 p1 b1 vss vss sg13_lv_nmos w=5.2u l=0.13u ng=1

* unit 2, 130.9 fF
xc3 top p2 cap_cmim w=9.29u l=9.29u
xs3 p2 b2 vss vss sg13_lv_nmos w=10.5u l=0.13u ng=1
.ends capbank_s1c
