* startup: settling after a supply ramp from zero, fast and slow ramps
* inputs at 0.60 V common mode through 50 ohm a side, codes 3'b011 and 3'b100, 1 pF and 10 kohm loads
* KLU: the sparse solver's factors fill in with the extracted sec4's wiring capacitors
.options klu
.include ../cells/bqhalf.spice
.include ../cells/sec1.spice
.include ../cells/sec2.spice
.include ../cells/sec3.spice
.include ../cells/sec4.spice
.include ../cells/reef_delay.spice
.param tramp=100n
* ramp the supply from zero; the slow case changes tramp
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vss vss 0 0
vcm cmi 0 0.6
rsp cmi inp 50
rsn cmi inn 50
* feed ibias from vdd, rising with the supply
ib vdd ibias dc 100u pwl(0 0 {tramp} 100u)
* tie the code pins to vss or to the ramping vdd
ec2 ctune2 0 vss 0 1
ec1 ctune1 0 vdd 0 1
ec0 ctune0 0 vdd 0 1
er2 rtune2 0 vdd 0 1
er1 rtune1 0 vss 0 1
er0 rtune0 0 vss 0 1
xdut inp inn outp outn ibias ctune2 ctune1 ctune0 rtune2 rtune1 rtune0 vdd vss reef_delay
clp outp 0 1p
cln outn 0 1p
rlp outp 0 10k
rln outn 0 10k
.control
* record the operating point with the supply and ibias at their DC values
op
let iop = -i(vdd)
let vrbop = v(xdut.xbias.ns)
echo "op: supply current $&iop A, constant-gm degeneration $&vrbop V"
let vpop = v(outp)
let vnop = v(outn)
echo "op: outp $&vpop V, outn $&vnop V"
set iop = "$&iop"
set vrbop = "$&vrbop"
set vpop = "$&vpop"
set vnop = "$&vnop"

* run the 100 ns ramp, then a 10 us ramp that must start as well
foreach ramp 100n 10u
  alterparam tramp = $ramp
  reset
  tran 5n 40u uic
  echo "case: supply ramp $ramp"

  * take the final values from the last point
  let n = length(time) - 1
  let vpf = v(outp)[n]
  let vnf = v(outn)[n]
  let cmf = (vpf + vnf) / 2
  let dmf = abs(vpf - vnf)
  let ifin = -i(vdd)[n]
  let vrbf = v(xdut.xbias.ns)[n]
  echo "final: outp $&vpf V, outn $&vnf V, supply current $&ifin A, degeneration $&vrbf V"

  * find the last time, from the start of the ramp, that either output was 5 mV off
  let away = (abs(v(outp) - vpf) gt 5m) | (abs(v(outn) - vnf) gt 5m)
  let settle = vecmax(time * away) * 1e6

  * reject a dead or wrong operating point, because it also settles quickly
  let bad = 0
  if $vrbop < 20m
    echo "FAIL: the operating point itself has no bias current"
    let bad = 1
  end
  if (cmf < 0.45) | (cmf > 0.75)
    echo "FAIL: output common mode $&cmf V is outside 0.45 to 0.75 V"
    let bad = 1
  end
  if dmf > 50m
    echo "FAIL: outputs differ by $&dmf V at the end"
    let bad = 1
  end
  if abs(ifin / $iop - 1) > 0.25
    echo "FAIL: supply current $&ifin A is not within 25 % of the operating point"
    let bad = 1
  end
  if abs(vrbf / $vrbop - 1) > 0.25
    echo "FAIL: constant-gm current is not within 25 % of the operating point"
    let bad = 1
  end
  if (abs(vpf - $vpop) > 10m) | (abs(vnf - $vnop) > 10m)
    echo "FAIL: the outputs did not reach their operating-point levels within 10 mV"
    let bad = 1
  end
  if bad > 0
    let settle = 1e6
    echo "FAIL: not at the intended operating point after the $ramp ramp, so settle_us is forced to 1e6"
  end
  echo "settle_us = $&settle"
end
.endc
.end
