* reef_delay: seventh-order linear-phase low-pass filter
.subckt reef_delay inp inn outp outn ibias ctune2 ctune1 ctune0 rtune2 rtune1 rtune0 vdd vss
xbias ibias vbn vbp vbx vbfp vbl vref vrl vbs2 vbs3 vbs4 vdd vss bias
xtune ctune0 ctune1 ctune2 rtune0 rtune1 rtune2 ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2 vdd vss tunedrv

* sections: S1 does not invert and each biquad does
xs1 inp inn o1p o1n xp xn o1p o1n ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2 ibias vbn vbp vbx vbl vref vrl vbs3 vdd vss sec1
xs2 o1p o1n o2p o2n o2p o2n ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2 ibias vbn vbp vbx vbl vref vrl vbs2 vdd vss sec2
xs3 o2p o2n o3p o3n o3p o3n ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2 ibias vbn vbp vbx vbl vref vrl vbs3 vdd vss sec3
xs4 o3p o3n o4p o4n o4p o4n ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2 ibias vbn vbp vbx vbl vref vrl vbs4 vdd vss sec4

* output stage, crossed once to undo the three inversions
xob o4n o4p outp outn obcm obcm ibias vbp vbx vdd vss outbuf

* offset servo
xsv outp outn xp xn vbp vdd vss servo

* estimated wire loads on the bias lines
xw1 vbn vss cparasitic c=20f
xw2 vbp vss cparasitic c=20f
xw4 vref vss cparasitic c=20f
xw5 vbl vss cparasitic c=20f
xw6 vrl vss cparasitic c=20f

* starting levels of S4's nodes, as its cells' .nodeset lines give them (the halves'
* nodes and outputs, and the cmfb's e): the drawn sec4 is simulated extracted, without
* them, and then ngspice meets a singular matrix and falls back to gmin stepping, or to a
* transient operating point that does not finish (trim bench, ff_cold, codes 111/111)
.nodeset v(xs4.x1p)=0.2 v(xs4.n1p)=0.6 v(xs4.b1p)=0.26 v(xs4.x3p)=0.2 v(xs4.n2p)=0.6 v(o4p)=0.22 v(xs4.g1p)=0.74 v(xs4.g3p)=0.74 v(xs4.x1n)=0.2 v(xs4.n1n)=0.6 v(xs4.b1n)=0.26 v(xs4.x3n)=0.2 v(xs4.n2n)=0.6 v(o4n)=0.22 v(xs4.g1n)=0.74 v(xs4.g3n)=0.74 v(xs4.e)=0.3
.ends reef_delay
