* rbank_s4: rtune resistor bank, written by tools/gen_banks.py
.subckt rbank_s4 r4a r4b r1a r1b r3a r3b t0 t1 t2 tb0 tb1 tb2 vdd vss
* each branch is on at a 0 bit, so every resistor rises with the code
* r4: 1500 ohm nominal
xr40 r4a r4b vss rppd w=1.0u l=6.07u
xr41 r4a r4s0 vss rppd w=0.5u l=98.01u
xsr40 r4s0 tb0 r4b vss sg13_lv_nmos w=2.2u l=0.13u ng=1
xr42 r4a r4s1 vss rppd w=0.5u l=48.87u
xsr41 r4s1 tb1 r4b vss sg13_lv_nmos w=4.5u l=0.13u ng=1
xr43 r4a r4s2 vss rppd w=0.5u l=24.3u
xsr42 r4s2 tb2 r4b vss sg13_lv_nmos w=9.0u l=0.13u ng=1

* r1: 987 ohm nominal
xr10 r1a r1b vss rppd w=1.0u l=3.9u
xr11 r1a r1s0 vss rppd w=0.5u l=64.4u
xsr10 r1s0 tb0 r1b vss sg13_lv_nmos w=3.4u l=0.13u ng=1
xr12 r1a r1s1 vss rppd w=0.5u l=32.06u
xsr11 r1s1 tb1 r1b vss sg13_lv_nmos w=6.8u l=0.13u ng=1
xr13 r1a r1s2 vss rppd w=0.5u l=15.89u
xsr12 r1s2 tb2 r1b vss sg13_lv_nmos w=13.6u l=0.13u ng=1

* r3: 1240 ohm nominal
xr30 r3a r3b vss rppd w=1.0u l=4.97u
xr31 r3a r3s0 vss rppd w=0.5u l=80.97u
xsr30 r3s0 tb0 r3b vss sg13_lv_nmos w=2.7u l=0.13u ng=1
xr32 r3a r3s1 vss rppd w=0.5u l=40.35u
xsr31 r3s1 tb1 r3b vss sg13_lv_nmos w=5.4u l=0.13u ng=1
xr33 r3a r3s2 vss rppd w=0.5u l=20.04u
xsr32 r3s2 tb2 r3b vss sg13_lv_nmos w=10.9u l=0.13u ng=1
.ends rbank_s4
