* rbank_s1: rtune resistor bank, written by tools/gen_banks.py
.subckt rbank_s1 ra rb rla rlb t0 t1 t2 tb0 tb1 tb2 vdd vss
* each branch is on at a 0 bit, so every resistor rises with the code
* r: 1045 ohm nominal
xr0 ra rb vss rppd w=1.0u l=4.14u
xr1 ra rs0 vss rppd w=0.5u l=68.2u
xsr0 rs0 tb0 rb vss sg13_lv_nmos w=3.2u l=0.13u ng=1
xr2 ra rs1 vss rppd w=0.5u l=33.96u
xsr1 rs1 tb1 rb vss sg13_lv_nmos w=6.4u l=0.13u ng=1
xr3 ra rs2 vss rppd w=0.5u l=16.84u
xsr2 rs2 tb2 rb vss sg13_lv_nmos w=12.9u l=0.13u ng=1

* rl: 2000 ohm nominal
xrl0 rla rlb vss rppd w=1.0u l=8.18u
xrl1 rla rls0 vss rppd w=0.5u l=130.77u
xsrl0 rls0 t0 rlb vdd sg13_lv_pmos w=7.4u l=0.13u ng=1
xrl2 rla rls1 vss rppd w=0.5u l=65.25u
xsrl1 rls1 t1 rlb vdd sg13_lv_pmos w=14.8u l=0.13u ng=1
xrl3 rla rls2 vss rppd w=0.5u l=32.49u
xsrl2 rls2 t2 rlb vdd sg13_lv_pmos w=29.7u l=0.13u ng=1
.ends rbank_s1
