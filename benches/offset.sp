* offset: differential output offset with the input at common mode
* inputs at 0.60 V common mode through 50 ohm a side, codes 3'b011 and 3'b100, 1 pF and 10 kohm loads
* KLU: the sparse solver's factors fill in with the extracted sec4's wiring capacitors
.options klu
.include ../cells/bqhalf.spice
.include ../cells/sec1.spice
.include ../cells/sec2.spice
.include ../cells/sec3.spice
.include ../cells/sec4.spice
.include ../cells/reef_delay.spice
vdd vdd 0 {vdd}
vss vss 0 0
vcm cmi 0 0.6
rsp cmi inp 50
rsn cmi inn 50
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
* solve the operating point, then run a short transient from it
* the servo's high-pass corner is near 20 kHz, so the operating point is already the settled state
op
let vosop = (v(outp) - v(outn)) * 1000
echo "op: differential output $&vosop mV"
tran 1n 200n

* take the offset at the end of the transient
let n = length(time) - 1
let vos = (v(outp)[n] - v(outn)[n]) * 1000
let cm = (v(outp)[n] + v(outn)[n]) / 2
echo "output common mode $&cm V"
echo "vos_mv = $&vos"
.endc
.end
