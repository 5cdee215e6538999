* rbank_s3: rtune resistor bank, written by tools/gen_banks.py
.subckt rbank_s3 r4a r4b r1a r1b r3a r3b t0 t1 t2 tb0 tb1 tb2 vdd vss
* each branch is on at a 0 bit, so every resistor rises with the code
* r4: 1264 ohm nominal
* unswitched part, r_x times the numerator-to-input ratio: 100 ohm
xr4c r4a r4m vss rppd w=2.0u l=0.51u
xr40 r4m r4b vss rppd w=1.0u l=5.07u
xr41 r4m r4s0 vss rppd w=0.5u l=82.54u
xsr40 r4s0 tb0 r4b vss sg13_lv_nmos w=2.7u l=0.13u ng=1
xr42 r4m r4s1 vss rppd w=0.5u l=41.14u
xsr41 r4s1 tb1 r4b vss sg13_lv_nmos w=5.3u l=0.13u ng=1
xr43 r4m r4s2 vss rppd w=0.5u l=20.43u
xsr42 r4s2 tb2 r4b vss sg13_lv_nmos w=10.6u l=0.13u ng=1

* r1: 1101 ohm nominal
xr10 r1a r1b vss rppd w=1.0u l=4.38u
xr11 r1a r1s0 vss rppd w=0.5u l=71.85u
xsr10 r1s0 tb0 r1b vss sg13_lv_nmos w=3.1u l=0.13u ng=1
xr12 r1a r1s1 vss rppd w=0.5u l=35.79u
xsr11 r1s1 tb1 r1b vss sg13_lv_nmos w=6.1u l=0.13u ng=1
xr13 r1a r1s2 vss rppd w=0.5u l=17.76u
xsr12 r1s2 tb2 r1b vss sg13_lv_nmos w=12.2u l=0.13u ng=1

* r3: 1402 ohm nominal
xr30 r3a r3b vss rppd w=1.0u l=5.65u
xr31 r3a r3s0 vss rppd w=0.5u l=91.62u
xsr30 r3s0 tb0 r3b vss sg13_lv_nmos w=2.4u l=0.13u ng=1
xr32 r3a r3s1 vss rppd w=0.5u l=45.67u
xsr31 r3s1 tb1 r3b vss sg13_lv_nmos w=4.8u l=0.13u ng=1
xr33 r3a r3s2 vss rppd w=0.5u l=22.7u
xsr32 r3s2 tb2 r3b vss sg13_lv_nmos w=9.6u l=0.13u ng=1
.ends rbank_s3
