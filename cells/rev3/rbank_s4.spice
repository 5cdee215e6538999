* rbank_s4: rtune resistor bank, written by tools/gen_banks.py
.subckt rbank_s4 r4a r4b r1a r1b r3a r3b t0 t1 t2 tb0 tb1 tb2 vdd vss
* each branch is on at a 0 bit, so every resistor rises with the code
* r4: 787 ohm nominal
* unswitched part, r_x times the numerator-to-input ratio: 99 ohm
xr4c r4a r4m vss rppd w=2.0u l=0.5u
xr40 r4m r4b vss rppd w=1.0u l=3.05u
xr41 r4m r4s0 vss rppd w=0.5u l=51.28u
xsr40 r4s0 tb0 r4b vss sg13_lv_nmos w=4.3u l=0.13u ng=1
xr42 r4m r4s1 vss rppd w=0.5u l=25.51u
xsr41 r4s1 tb1 r4b vss sg13_lv_nmos w=8.6u l=0.13u ng=1
xr43 r4m r4s2 vss rppd w=0.5u l=12.62u
xsr42 r4s2 tb2 r4b vss sg13_lv_nmos w=17.1u l=0.13u ng=1

* r1: 691 ohm nominal
xr10 r1a r1b vss rppd w=1.0u l=2.65u
xr11 r1a r1s0 vss rppd w=0.5u l=44.99u
xsr10 r1s0 tb0 r1b vss sg13_lv_nmos w=4.9u l=0.13u ng=1
xr12 r1a r1s1 vss rppd w=0.5u l=22.36u
xsr11 r1s1 tb1 r1b vss sg13_lv_nmos w=9.7u l=0.13u ng=1
xr13 r1a r1s2 vss rppd w=0.5u l=11.04u
xsr12 r1s2 tb2 r1b vss sg13_lv_nmos w=19.5u l=0.13u ng=1

* r3: 868 ohm nominal
xr30 r3a r3b vss rppd w=1.0u l=3.4u
xr31 r3a r3s0 vss rppd w=0.5u l=56.6u
xsr30 r3s0 tb0 r3b vss sg13_lv_nmos w=3.9u l=0.13u ng=1
xr32 r3a r3s1 vss rppd w=0.5u l=28.16u
xsr31 r3s1 tb1 r3b vss sg13_lv_nmos w=7.8u l=0.13u ng=1
xr33 r3a r3s2 vss rppd w=0.5u l=13.95u
xsr32 r3s2 tb2 r3b vss sg13_lv_nmos w=15.5u l=0.13u ng=1
.ends rbank_s4
