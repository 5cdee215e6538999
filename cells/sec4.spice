* sec4: biquad section
.subckt sec4 inp inn outp outn n2p n2n cmp cmn ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2 vbn vbp vbc vcm vdd vss
* halves
xhp x1p n1p n2p outp vbn vbp vbc vdd vss bqhalf
xhn x1n n1n n2n outn vbn vbp vbc vdd vss bqhalf

* R4 from the output back to node 1, R1 from the input into X1
xrp outp n1p inp x1p rt0 rt1 rt2 rtb0 rtb1 rtb2 vdd vss rbank_s4
xrn outn n1n inn x1n rt0 rt1 rt2 rtb0 rtb1 rtb2 vdd vss rbank_s4

* C1 at node 1, C2 at node 2
xc1p n1p ct0 ct1 ct2 vss capbank_s4c1
xc1n n1n ct0 ct1 ct2 vss capbank_s4c1
xc2p n2p ct0 ct1 ct2 vss capbank_s4c2
xc2n n2n ct0 ct1 ct2 vss capbank_s4c2

* output common mode through the node-1 loads
* more load current lowers this output, so the sensed level goes to the output side
xcm cmp cmn cm vcm cm n1p n1n vbn vdd vss cmfb
.ends sec4
