* capbank_s4c1: switched cmim bank, written by tools/gen_banks.py
.subckt capbank_s4c1 top b0 b1 b2 vss
* fixed part
xc0 top vss cap_cmim w=11.74u l=11.74u

* unit 0, 52.6 fF
xc1 top p0 cap_cmim w=5.87u l=5.87u
xs1 p0 b0 vss vss sg13_lv_nmos w=4.2u l=0.13u ng=1

* unit 1, 105.2 fF
xc2 top p1 cap_cmim w=8.32u l=8.32u
xs2 p1 b1 vss vss sg13_lv_nmos w=8.4u l=0.13u ng=1

* unit 2, 210.3 fF
xc3 top p2 cap_cmim w=11.79u l=11.79u
xs3 p2 b2 vss vss sg13_lv_nmos w=16.8u l=0.13u ng=1
.ends capbank_s4c1
