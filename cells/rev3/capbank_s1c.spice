* capbank_s1c: switched cmim bank, written by tools/gen_banks.py
.subckt capbank_s1c top b0 b1 b2 vss
* fixed part
xc0 top vss cap_cmim w=21.1u l=21.1u

* unit 0, 169.0 fF
xc1 top p0 cap_cmim w=10.56u l=10.56u
xs1 p0 b0 vss vss sg13_lv_nmos w=13.5u l=0.13u ng=1

* unit 1, 338.0 fF
xc2 top p1 cap_cmim w=14.96u l=14.96u
xs2 p1 b1 vss vss sg13_lv_nmos w=27.0u l=0.13u ng=1

* unit 2, 676.0 fF
xc3 top p2 cap_cmim w=21.18u l=21.18u
xs3 p2 b2 vss vss sg13_lv_nmos w=54.1u l=0.13u ng=1
.ends capbank_s1c
