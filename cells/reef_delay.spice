* reef_delay: seventh-order linear-phase low-pass filter
.subckt reef_delay inp inn outp outn ibias ctune2 ctune1 ctune0 rtune2 rtune1 rtune0 vdd vss
xbias ibias vbn vbp vbx vbfp vbl vref vrl vdd vss bias
xtune ctune0 ctune1 ctune2 rtune0 rtune1 rtune2 ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2 vdd vss tunedrv

* sections: S1 does not invert and each biquad does
xs1 inp inn o1p o1n xp xn o1p o1n ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2 ibias vbn vbp vbx vbl vref vrl vdd vss sec1
xs2 o1p o1n o2p o2n o2p o2n ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2 ibias vbn vbp vbx vbl vref vrl vdd vss sec2
xs3 o2p o2n o3p o3n o3p o3n ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2 ibias vbn vbp vbx vbl vref vrl vdd vss sec3
xs4 o3p o3n o4p o4n o4p o4n ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2 ibias vbn vbp vbx vbl vref vrl vdd vss sec4

* output stage, crossed once to undo the three inversions
xob o4n o4p outp outn obcm obcm ibias vref vdd vss outbuf

* offset servo
xsv outp outn xp xn vbp vdd vss servo

* estimated wire loads on the bias lines
xw1 vbn vss cparasitic c=20f
xw2 vbp vss cparasitic c=20f
xw4 vref vss cparasitic c=20f
xw5 vbl vss cparasitic c=20f
xw6 vrl vss cparasitic c=20f
.ends reef_delay
