* capbank_s2c2: switched cmim bank, written by tools/gen_banks.py
.subckt capbank_s2c2 top b0 b1 b2 vss
* fixed part
xc0 top vss cap_cmim w=5.96u l=5.96u

* unit 0, 13.6 fF
xc1 top p0 cap_cmim w=2.96u l=2.96u
xs1 p0 b0 vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1

* unit 1, 27.3 fF
xc2 top p1 cap_cmim w=4.21u l=4.21u
xs2 p1 b1 vss vss sg13_lv_nmos w=2.2u l=0.13u ng=1

* unit 2, 54.6 fF
xc3 top p2 cap_cmim w=5.98u l=5.98u
xs3 p2 b2 vss vss sg13_lv_nmos w=4.4u l=0.13u ng=1
.ends capbank_s2c2
