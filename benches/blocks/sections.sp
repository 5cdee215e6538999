* sections: each section's response in the whole filter, for the w0 and Q fit
* S4 is read at its own output, ahead of the output stage
* codes ctune 3'b011, rtune 3'b100; sources 50 ohm a side, 1 pF and 10 kohm loads
.include header.sp
vdd vdd 0 {vdd}
vss vss 0 0
vcm cmi 0 0.6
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
xdut inp inn outp outn ibias ctune2 ctune1 ctune0 rtune2 rtune1 rtune0 vdd vss reef_delay
clp outp 0 1p
cln outn 0 1p
rlp outp 0 10k
rln outn 0 10k
.control
set num_threads=1
op
print v(outp) v(outn) v(xdut.o1p) v(xdut.o2p) v(xdut.o3p) v(xdut.o4p) v(xdut.xp)
print -i(vdd)
ac dec 40 1e6 1e9
let d0 = v(inp) - v(inn)
let d1 = v(xdut.o1p) - v(xdut.o1n)
let d2 = v(xdut.o2p) - v(xdut.o2n)
let d3 = v(xdut.o3p) - v(xdut.o3n)
let d4 = v(xdut.o4p) - v(xdut.o4n)
let d5 = v(outp) - v(outn)
wrdata sections.txt d0 d1 d2 d3 d4
meas ac gain_1mhz_db find vdb(d5) at=1e6
meas ac gain_100mhz_db find vdb(d5) at=1e8
meas ac gain_400mhz_db find vdb(d5) at=4e8
.endc
.end
