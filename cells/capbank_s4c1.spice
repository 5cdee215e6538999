* capbank_s4c1: switched cmim bank, written by tools/gen_banks.py
.subckt capbank_s4c1 top b0 b1 b2 vss
* fixed part
xc0 top vss cap_cmim w=9.98u l=9.98u

* unit 0, 12.9 fF
xc1 top p0 cap_cmim w=2.88u l=2.88u
xs1 p0 b0 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

* unit 1, 26.0 fF
xc2 top p1 cap_cmim w=4.11u l=4.11u
xs2 p1 b1 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=1

* unit 2, 51.9 fF
xc3 top p2 cap_cmim w=5.83u l=5.83u
xs3 p2 b2 vss vss sg13_lv_nmos w=4.1u l=0.13u ng=1
.ends capbank_s4c1
