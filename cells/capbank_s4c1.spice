* capbank_s4c1: switched cmim bank, written by tools/gen_banks.py
.subckt capbank_s4c1 top b0 b1 b2 vss
* fixed part
xc0 top vss cap_cmim w=12.46u l=12.46u

* unit 0, 20.1 fF
xc1 top p0 cap_cmim w=3.61u l=3.61u
xs1 p0 b0 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1

* unit 1, 40.5 fF
xc2 top p1 cap_cmim w=5.14u l=5.14u
xs2 p1 b1 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=1

* unit 2, 80.7 fF
xc3 top p2 cap_cmim w=7.28u l=7.28u
xs3 p2 b2 vss vss sg13_lv_nmos w=6.5u l=0.13u ng=1
.ends capbank_s4c1
