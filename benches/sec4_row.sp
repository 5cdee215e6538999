* sec4_row: sec4 alone with its output stage, at the reset codes (ctune 011, rtune 100)
* vos_mv: systematic differential output offset of sec4, the mean of the last 100 ns of a transient
* started from the operating point; no mismatch, so the halves differ only by what is drawn
* inputs: a 0.29 V source (the section-output common mode) through 50 ohm a side, a stiff driver like
* the follower of the section before; outputs into the output stage as in reef_delay, its pins into
* 1 pF and 10 kohm each to ground
* f0_mhz, q (printed only): where the response has turned 90 degrees from 1 MHz, and its gain there over
* the gain at 1 MHz
.include ../cells/bias.spice
.include ../cells/tunedrv.spice
.include ../cells/cmfb.spice
.include ../cells/outbuf.spice
vdd vdd 0 {vdd}
vss vss 0 0
vcm cmi 0 0.29
vip sp cmi dc 0 ac 0.5
vin sn cmi dc 0 ac -0.5
rsp sp inp 50
rsn sn inn 50
ib vdd ibias 100u
vc2 ctune2 0 0
vc1 ctune1 0 {vdd}
vc0 ctune0 0 {vdd}
vr2 rtune2 0 {vdd}
vr1 rtune1 0 0
vr0 rtune0 0 0
xbias ibias vbn vbp vbx vbfp vbl vref vrl vdd vss bias
xtune ctune0 ctune1 ctune2 rtune0 rtune1 rtune2 ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2 vdd vss tunedrv
xdut inp inn o4p o4n o4p o4n ct0 ct1 ct2 rt0 rt1 rt2 rtb0 rtb1 rtb2 ibias vbn vbp vbx vbl vref vrl vdd vss sec4
xob o4n o4p outp outn obcm obcm ibias vref vdd vss outbuf
clp outp 0 1p
cln outn 0 1p
rlp outp 0 10k
rln outn 0 10k
.control
set num_threads=1
save o4p o4n inp inn
op
print v(o4p) v(o4n)
tran 0.5n 300n
let vd = v(o4p) - v(o4n)
meas tran vos_v avg vd from=200n to=300n
let vos_mv = vos_v * 1e3
print vos_mv
ac dec 100 1e6 2e9
let h = (v(o4p) - v(o4n)) / (v(inp) - v(inn))
let ph = 180 / pi * cph(h)
let ph0 = ph[0]
let dph = ph0 - ph
meas ac fph90 when dph=90
let hm = mag(h)
meas ac hf0 find hm at=fph90
let f0_mhz = fph90 / 1e6
let q = hf0 / hm[0]
print f0_mhz q
wrdata sec4_ac.txt h
.endc
.end
