* capbank_s2c2: switched cmim bank, written by tools/gen_banks.py
.subckt capbank_s2c2 top b0 b1 b2 vss
* fixed part
xc0 top vss cap_cmim w=9.79u l=9.79u

* unit 0, 36.6 fF
xc1 top p0 cap_cmim w=4.89u l=4.89u
xs1 p0 b0 vss vss sg13_lv_nmos w=2.9u l=0.13u ng=1

* unit 1, 73.2 fF
xc2 top p1 cap_cmim w=6.93u l=6.93u
xs2 p1 b1 vss vss sg13_lv_nmos w=5.9u l=0.13u ng=1

* unit 2, 146.3 fF
xc3 top p2 cap_cmim w=9.82u l=9.82u
xs3 p2 b2 vss vss sg13_lv_nmos w=11.7u l=0.13u ng=1
.ends capbank_s2c2
