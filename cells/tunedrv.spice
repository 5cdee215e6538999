* tunedrv: tuning code drivers
.subckt tunedrv c0 c1 c2 r0 r1 r2 ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2 vdd vss
* capacitor code, two inverters a bit
xn1 cb0 c0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp1 cb0 c0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn2 ct0 cb0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp2 ct0 cb0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xn3 cb1 c1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp3 cb1 c1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn4 ct1 cb1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp4 ct1 cb1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xn5 cb2 c2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp5 cb2 c2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn6 ct2 cb2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp6 ct2 cb2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* resistor code, complement and true
xn7 rtb0 r0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp7 rtb0 r0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xn8 rt0 rtb0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp8 rt0 rtb0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xn9 rtb1 r1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp9 rtb1 r1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xn10 rt1 rtb1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp10 rt1 rtb1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xn11 rtb2 r2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp11 rtb2 r2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xn12 rt2 rtb2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp12 rt2 rtb2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends tunedrv
