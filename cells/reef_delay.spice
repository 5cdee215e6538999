* reef_delay: seventh-order linear-phase low-pass filter
.subckt reef_delay inp inn outp outn ibias ctune2 ctune1 ctune0 rtune2 rtune1 rtune0 vdd vss
xbias ibias vbn vbp vbc vcm vrl vdd vss bias
xtune ctune0 ctune1 ctune2 rtune0 rtune1 rtune2 ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2 vdd vss tunedrv

* sections
xs1 inp inn o1p o1n xp xn o1p o1n ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2 vbn vbp vrl vcm vdd vss sec1
xs2 o1p o1n o2p o2n m2p m2n o2p o2n ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2 vbn vbp vbc vcm vdd vss sec2
xs3 o2p o2n o3p o3n m3p m3n o3p o3n ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2 vbn vbp vbc vcm vdd vss sec3
xs4 o3p o3n o4p o4n m4p m4n o4p o4n ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2 vbn vbp vbc vcm vdd vss sec4

* output stage from node 2 of the last section
xop m4p outp vbp vbn vdd vss outbuf
xon m4n outn vbp vbn vdd vss outbuf

* offset servo
xsv outp outn xp xn vbp vdd vss servo

* estimated wire loads on the bias lines
xw1 vbn vss cparasitic c=20f
xw2 vbp vss cparasitic c=20f
xw3 vbc vss cparasitic c=20f
xw4 vcm vss cparasitic c=20f
.ends reef_delay
