* capbank_s2c2: switched cmim bank, written by tools/gen_banks.py
.subckt capbank_s2c2 top b0 b1 b2 vss
* fixed part
xc0 top vss cap_cmim w=6.71u l=6.71u

* unit 0, 17.3 fF
xc1 top p0 cap_cmim w=3.34u l=3.34u
xs1 p0 b0 vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1

* unit 1, 34.6 fF
xc2 top p1 cap_cmim w=4.75u l=4.75u
xs2 p1 b1 vss vss sg13_lv_nmos w=2.8u l=0.13u ng=1

* unit 2, 69.1 fF
xc3 top p2 cap_cmim w=6.74u l=6.74u
xs3 p2 b2 vss vss sg13_lv_nmos w=5.5u l=0.13u ng=1
.ends capbank_s2c2
