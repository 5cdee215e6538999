* capbank_s4c2: switched cmim bank, written by tools/gen_banks.py
.subckt capbank_s4c2 top b0 b1 b2 vss
* fixed part
xc0 top vss cap_cmim w=2.63u l=2.63u

* unit 0, 2.7 fF
xc1 top p0 cap_cmim w=1.29u l=1.29u
xs1 p0 b0 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

* unit 1, 5.4 fF
xc2 top p1 cap_cmim w=1.85u l=1.85u
xs2 p1 b1 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

* unit 2, 10.9 fF
xc3 top p2 cap_cmim w=2.64u l=2.64u
xs3 p2 b2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
.ends capbank_s4c2
