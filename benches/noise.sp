* noise: input-referred noise density of the whole filter at 10 MHz
* 0.60 V common mode, 50 ohm a side, codes 3'b011 and 3'b100, 1 pF and 10 kohm loads
.include ../cells/bqhalf.spice
.include ../cells/sec1.spice
.include ../cells/sec2.spice
.include ../cells/sec3.spice
.include ../cells/sec4.spice
.include ../cells/reef_delay.spice
vdd vdd 0 {vdd}
vss vss 0 0
vcm cmi 0 0.6

* differential input source vd, split evenly about the common mode by noiseless controlled sources
vd d 0 dc 0 ac 1
esp sp cmi d 0 0.5
esn sn cmi d 0 -0.5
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
* report the operating point of the small-signal runs
op
let isupply = -i(vdd)
let cm = (v(outp) + v(outn)) / 2
echo "operating point: supply current $&isupply A, output common mode $&cm V"

* measure the gain from vd to the differential output
ac lin 1 10meg 10meg
let gain = abs(v(outp) - v(outn))
echo "differential gain at 10 MHz: $&gain"

* read the noise at 10 MHz; inoise is the output noise over the gain from vd, the differential input
noise v(outp,outn) vd lin 1 10meg 10meg
setplot noise1
let onv = onoise_spectrum * 1e9
let inv = inoise_spectrum * 1e9
let ratio = onoise_spectrum / inoise_spectrum
echo "output noise $&onv nV/rtHz, noise gain $&ratio"
echo "in_nv_rthz = $&inv"
.endc
.end
