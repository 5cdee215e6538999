* capbank_s4c1: switched cmim bank, written by tools/gen_banks.py
.subckt capbank_s4c1 top b0 b1 b2 vss
* fixed part
xc0 top vss cap_cmim w=10.48u l=10.48u

* unit 0, 41.9 fF
xc1 top p0 cap_cmim w=5.23u l=5.23u
xs1 p0 b0 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=1

* unit 1, 83.8 fF
xc2 top p1 cap_cmim w=7.42u l=7.42u
xs2 p1 b1 vss vss sg13_lv_nmos w=6.7u l=0.13u ng=1

* unit 2, 167.6 fF
xc3 top p2 cap_cmim w=10.52u l=10.52u
xs3 p2 b2 vss vss sg13_lv_nmos w=13.4u l=0.13u ng=1
.ends capbank_s4c1
