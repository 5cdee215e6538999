* sec3: biquad section
.subckt sec3 inp inn outp outn cmp cmn ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2 ibias vbn vbp vbx vbl vref vrl vbs vdd vss
* halves
xhp x1p n1p b1p x3p n2p outp g1p g3p vbn vbp vbx vbl vrl vbs vdd vss bqhalf
xhn x1n n1n b1n x3n n2n outn g1n g3n vbn vbp vbx vbl vrl vbs vdd vss bqhalf

* R4 from node 1 to the output, R1 from the input into X1, R3 from B1 into X3
xrp n1p outp inp x1p b1p x3p rt0 rt1 rt2 rtb0 rtb1 rtb2 vdd vss rbank_s3
xrn n1n outn inn x1n b1n x3n rt0 rt1 rt2 rtb0 rtb1 rtb2 vdd vss rbank_s3

* C1 at node 1, C2 at node 2
xc1p n1p ct0 ct1 ct2 vss capbank_s3c1
xc1n n1n ct0 ct1 ct2 vss capbank_s3c1
xc2p n2p ct0 ct1 ct2 vss capbank_s3c2
xc2n n2n ct0 ct1 ct2 vss capbank_s3c2

* output common mode through the node-1 loads
* more load current lowers the output, so the sensed level goes to the pair's diode side
xcm cmp cmn vref e ctl ibias vdd vss cmfb
* node-1 loads: a constant-gm part for the common-gate current and six times the
* cmfb output diode's W/L for R4's DC current; the split keeps the cmfb loop gain low
* enough for its margin; 1 um long, twice revision 2's, since node 1's own loss moved
* each biquad's Q with temperature and supply (at 0.5 um ss_hot trimmed to -39 % fc)
xm3 dl vbn vss vss sg13_lv_nmos w=8u l=1u ng=2
xp3 dl dl vdd vdd sg13_lv_pmos w=28u l=1u ng=4
xfp n1p dl vdd vdd sg13_lv_pmos w=160u l=1u ng=16
xfn n1n dl vdd vdd sg13_lv_pmos w=160u l=1u ng=16
xlp n1p ctl vdd vdd sg13_lv_pmos w=96u l=1u ng=12
xln n1n ctl vdd vdd sg13_lv_pmos w=96u l=1u ng=12

* estimated wire loads of the halves
xw1 x1p vss cparasitic c=5f
xw2 n1p vss cparasitic c=5f
xw3 b1p vss cparasitic c=5f
xw4 x3p vss cparasitic c=5f
xw5 n2p vss cparasitic c=5f
xw6 outp vss cparasitic c=10f
xw7 g1p vss cparasitic c=3f
xw8 g3p vss cparasitic c=3f
xw9 x1n vss cparasitic c=5f
xw10 n1n vss cparasitic c=5f
xw11 b1n vss cparasitic c=5f
xw12 x3n vss cparasitic c=5f
xw13 n2n vss cparasitic c=5f
xw14 outn vss cparasitic c=10f
xw15 g1n vss cparasitic c=3f
xw16 g3n vss cparasitic c=3f
.ends sec3
