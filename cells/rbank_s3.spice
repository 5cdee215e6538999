* rbank_s3: rtune resistor pair, written by tools/gen_banks.py
.subckt rbank_s3 r4a r4b r1a r1b t0 t1 t2 tb0 tb1 tb2 vdd vss
* each branch is on at a 0 bit, so R rises with the code
* r4: 2000 ohm nominal
xr40 r4a r4b vss rppd w=1.0u l=8.18u
xr41 r4a r4s0 vss rppd w=0.5u l=130.77u
xsr40 r4s0 t0 r4b vdd sg13_lv_pmos w=4u l=0.13u ng=1
xr42 r4a r4s1 vss rppd w=0.5u l=65.25u
xsr41 r4s1 t1 r4b vdd sg13_lv_pmos w=4u l=0.13u ng=1
xr43 r4a r4s2 vss rppd w=0.5u l=32.49u
xsr42 r4s2 t2 r4b vdd sg13_lv_pmos w=4u l=0.13u ng=1

* r1: 1050 ohm nominal
xr10 r1a r1b vss rppd w=1.0u l=4.16u
xr11 r1a r1s0 vss rppd w=0.5u l=68.52u
xsr10 r1s0 tb0 r1b vss sg13_lv_nmos w=2u l=0.13u ng=1
xr12 r1a r1s1 vss rppd w=0.5u l=34.13u
xsr11 r1s1 tb1 r1b vss sg13_lv_nmos w=2u l=0.13u ng=1
xr13 r1a r1s2 vss rppd w=0.5u l=16.93u
xsr12 r1s2 tb2 r1b vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends rbank_s3
