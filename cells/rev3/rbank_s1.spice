* rbank_s1: rtune resistor bank, written by tools/gen_banks.py
.subckt rbank_s1 ra rb rla rlb t0 t1 t2 tb0 tb1 tb2 vdd vss
* each branch is on at a 0 bit, so every resistor rises with the code
* r: 1085 ohm nominal
xr0 ra rb vss rppd w=1.0u l=4.31u
xr1 ra rs0 vss rppd w=0.5u l=70.82u
xsr0 rs0 tb0 rb vss sg13_lv_nmos w=3.1u l=0.13u ng=1
xr2 ra rs1 vss rppd w=0.5u l=35.27u
xsr1 rs1 tb1 rb vss sg13_lv_nmos w=6.2u l=0.13u ng=1
xr3 ra rs2 vss rppd w=0.5u l=17.5u
xsr2 rs2 tb2 rb vss sg13_lv_nmos w=12.4u l=0.13u ng=1

* rl: 1598 ohm nominal
* unswitched part, r_x times the numerator-to-input ratio: 128 ohm
xrlc rla rlm vss rppd w=2.0u l=0.72u
xrl0 rlm rlb vss rppd w=1.0u l=6.48u
xrl1 rlm rls0 vss rppd w=0.5u l=104.45u
xsrl0 rls0 tb0 rlb vss sg13_lv_nmos w=2.1u l=0.13u ng=1
xrl2 rlm rls1 vss rppd w=0.5u l=52.09u
xsrl1 rls1 tb1 rlb vss sg13_lv_nmos w=4.2u l=0.13u ng=1
xrl3 rlm rls2 vss rppd w=0.5u l=25.91u
xsrl2 rls2 tb2 rlb vss sg13_lv_nmos w=8.4u l=0.13u ng=1
.ends rbank_s1
