* capbank_s4c2: switched cmim bank, written by tools/gen_banks.py
.subckt capbank_s4c2 top b0 b1 b2 vss
* fixed part
xc0 top vss cap_cmim w=3.66u l=3.66u

* unit 0, 4.8 fF
xc1 top p0 cap_cmim w=1.73u l=1.73u
xs1 p0 b0 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

* unit 1, 9.5 fF
xc2 top p1 cap_cmim w=2.47u l=2.47u
xs2 p1 b1 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

* unit 2, 19.0 fF
xc3 top p2 cap_cmim w=3.51u l=3.51u
xs3 p2 b2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
.ends capbank_s4c2
