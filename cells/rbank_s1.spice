* rbank_s1: rtune resistor pair, written by tools/gen_banks.py
.subckt rbank_s1 rla rlb r1a r1b t0 t1 t2 tb0 tb1 tb2 vdd vss
* each branch is on at a 0 bit, so R rises with the code
* rl: 2000 ohm nominal
xrl0 rla rlb vss rppd w=1.0u l=8.18u
xrl1 rla rls0 vss rppd w=0.5u l=130.77u
xsrl0 rls0 tb0 rlb vss sg13_lv_nmos w=2u l=0.13u ng=1
xrl2 rla rls1 vss rppd w=0.5u l=65.25u
xsrl1 rls1 tb1 rlb vss sg13_lv_nmos w=2u l=0.13u ng=1
xrl3 rla rls2 vss rppd w=0.5u l=32.49u
xsrl2 rls2 tb2 rlb vss sg13_lv_nmos w=2u l=0.13u ng=1

* r1: 1230 ohm nominal
xr10 r1a r1b vss rppd w=1.0u l=4.93u
xr11 r1a r1s0 vss rppd w=0.5u l=80.32u
xsr10 r1s0 tb0 r1b vss sg13_lv_nmos w=2u l=0.13u ng=1
xr12 r1a r1s1 vss rppd w=0.5u l=40.02u
xsr11 r1s1 tb1 r1b vss sg13_lv_nmos w=2u l=0.13u ng=1
xr13 r1a r1s2 vss rppd w=0.5u l=19.87u
xsr12 r1s2 tb2 r1b vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends rbank_s1
