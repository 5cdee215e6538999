* power: idle supply power from a transient, reference current included
* inputs at 0.60 V common mode through 50 ohm a side, codes at reset, 1 pF and 10 kohm loads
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
* ibias: 100 uA sunk by the IP from a source tied to vdd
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
.tran 1n 2u
.control
run
meas tran isupply avg i(vdd) from=1.5u to=2u
meas tran vsupply avg v(vdd) from=1.5u to=2u
let power = -isupply * vsupply * 1000
echo "power_mw = $&power"
.endc
.end
