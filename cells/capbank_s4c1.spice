* capbank_s4c1: switched cmim bank, written by tools/gen_banks.py
.subckt capbank_s4c1 top b0 b1 b2 vss
* fixed part
xc0 top vss cap_cmim w=6.24u l=6.24u

* unit 0, 15.0 fF
xc1 top p0 cap_cmim w=3.11u l=3.11u
xs1 p0 b0 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1

* unit 1, 29.9 fF
xc2 top p1 cap_cmim w=4.41u l=4.41u
xs2 p1 b1 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1

* unit 2, 59.8 fF
xc3 top p2 cap_cmim w=6.26u l=6.26u
xs3 p2 b2 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=1
.ends capbank_s4c1
