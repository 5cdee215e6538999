* node2: gm3pf's cascoded fold into node 2 with B2, at rest and at the half-swing peaks
* gm3pf fed through R3 from a held B1 output level; node 2 loaded by a real sfbuf2, whose
* output carries R4 back to a held node-1 level and the next section's R1 into a held X
* level, so that B2 and its sink carry their filter currents. Node 2 is held by a source
* (vh) to measure it: .control moves vh until B2's output sits at vref and moves the B1
* level until vh carries no current, so node 2 rests where the filter puts it.
* A reference copy of the fold without its cascode (gm3ref, the previous gm3pf) runs beside
* it at the same levels, for the cascode's share of the phase.
.include header.sp
vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias 100u
xb ibias vbn vbp vbx vbfp vbl vref vrl vbs2 vbs3 vbs4 vdd vss bias

* gm3pf under test, R3 (1.65 kohm) from the held B1 level, X3 current injection for the phase
vs3 s3 0 0.26
xr3 s3 x3 vss rppd w=1u l=6.3u
ix3 0 x3 dc 0 ac 0
xg3 x3 n2 g3 g3 vbn vbp vbx vrl vdd vss gm3pf
vh n2 0 dc 0.66 ac 0

* B2 and its loads: R4 (2 kohm) to node 1 held at 0.6 V, the next R1 (1.3 kohm) into X at 0.2 V
xb2 n2 o vbl vdd vss sfbuf2
vn1 n1 0 0.6
xr4 n1 o vss rppd w=1u l=7.6u
vx1 xn 0 0.2
xr1 o xn vss rppd w=1u l=4.9u

* reference: the fold without its cascode, node 2 held at the same level
.subckt gm3ref x out pf g vbn vbp vbx vrl vdd vss
xm1 d1 g x vss sg13_lv_nmos w=28u l=0.13u ng=7
xp2 d1 d1 vdd vdd sg13_lv_pmos w=40u l=0.26u ng=8
xp3 out d1 vdd vdd sg13_lv_pmos w=40u l=0.26u ng=8
xp4 pf d1 vdd vdd sg13_lv_pmos w=5u l=0.26u ng=1
xp5 g vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xm5 g g vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xm6 x vbx vss vss sg13_lv_nmos w=238u l=1u ng=34
xm7 s7 vbx vss vss sg13_lv_nmos w=190u l=1u ng=27
xm8 out vrl s7 vss sg13_lv_nmos w=45u l=1u ng=6
.ends gm3ref
vs3r s3r 0 0.26
xr3r s3r x3r vss rppd w=1u l=6.3u
ix3r 0 x3r dc 0 ac 0
xg3r x3r n2r g3r g3r vbn vbp vbx vrl vdd vss gm3ref
vhr n2r 0 dc 0.66 ac 0

.control
set num_threads=1
op

* rest level: B2's output at vref, and no current in vh (node 2's DC balance through R3)
* a fixed count of damped Newton steps; vs3 moves 1.95 kohm per A of imbalance
set v2 = 0.66
set b1 = 0.26
set b1r = 0.26
repeat 14
  let t = $v2 + (v(vref) - v(o)) / 0.8
  set v2 = "$&t"
  let t = $b1 + i(vh) * 1950
  set b1 = "$&t"
  let t = $b1r + i(vhr) * 1950
  set b1r = "$&t"
  alter vh dc = $v2
  alter vhr dc = $v2
  alter vs3 dc = $b1
  alter vs3r dc = $b1r
  op
end
let t = i(vh) * 1e9
echo "balance_residual_na = $&t"
echo "node2_dc_v = $v2"
echo "vref_v = $&v(vref)"
let t = v(o)
echo "b2_out_dc_v = $&t"
let t = (v(s3) - v(x3)) * 1000
echo "b1_over_x3_mv = $&t"
let t = v(x3)
echo "x3_dc_v = $&t"
let t = v(xg3.vbc)
echo "cascode_gate_v = $&t"
let t = v(vdd) - v(xg3.c3)
echo "foldout_vsd_v = $&t"
let t = v(xg3.vbcn)
echo "sink_cascode_gate_v = $&t"
let t = v(xg3.s7)
echo "sink_vds_v = $&t"
let icg = @n.xg3.xm1.nsg13_lv_nmos[ids]
let t = icg * 1e6
echo "common_gate_ua = $&t"
let t = @n.xg3.xp3.nsg13_lv_pmos[ids] / icg
echo "fold_ratio = $&t"
let t = @n.xg3.xm7.nsg13_lv_nmos[ids] / @n.xg3.xm6.nsg13_lv_nmos[ids]
echo "sink_to_x_sink_ratio = $&t"
let t = @n.xb2.xm1.nsg13_lv_nmos[ids] * 1e6
echo "b2_follower_ua = $&t"
let t = @n.xb2.xm2.nsg13_lv_nmos[ids] * 1e6
echo "b2_sink_ua = $&t"
let t = (@n.xg3.xp7.nsg13_lv_pmos[ids] + @n.xg3.xp8.nsg13_lv_pmos[ids]) * 1e6
echo "cascode_bias_ua = $&t"
* bias devices' margins (they do not move with node 2)
let t = (abs(@n.xg3.xm9.nsg13_lv_nmos[vds]) - abs(@n.xg3.xm9.nsg13_lv_nmos[vdss])) * 1000
echo "cascode_bias_sink_margin_mv = $&t"
let t = (abs(@n.xg3.xp8.nsg13_lv_pmos[vds]) - abs(@n.xg3.xp8.nsg13_lv_pmos[vdss])) * 1000
echo "sink_bias_source_margin_mv = $&t"

* margins at rest and at the +/- 68 mV peaks of node 2, and node 2's resistance
set mirmin = 1e6
set casmin = 1e6
set snkmin = 1e6
set sncmin = 1e6
set b2smin = 1e6
set b2fmin = 1e6
set romin = 1e9
foreach k 0 1 2
  if $k = 0
    set pk = rest
    let t = $v2
  end
  if $k = 1
    set pk = high_peak
    let t = $v2 + 0.068
  end
  if $k = 2
    set pk = low_peak
    let t = $v2 - 0.068
  end
  set vpk = "$&t"
  alter vh dc = $vpk
  alter vh ac = 0
  op
  let t = v(o)
  echo "b2_out_{$pk}_v = $&t"
  let m = (abs(@n.xg3.xp3.nsg13_lv_pmos[vds]) - abs(@n.xg3.xp3.nsg13_lv_pmos[vdss])) * 1000
  echo "foldout_margin_{$pk}_mv = $&m"
  let t = $mirmin + (m - $mirmin) * (m lt $mirmin)
  set mirmin = "$&t"
  let m = (abs(@n.xg3.xp6.nsg13_lv_pmos[vds]) - abs(@n.xg3.xp6.nsg13_lv_pmos[vdss])) * 1000
  echo "cascode_margin_{$pk}_mv = $&m"
  let t = $casmin + (m - $casmin) * (m lt $casmin)
  set casmin = "$&t"
  let m = (abs(@n.xg3.xm7.nsg13_lv_nmos[vds]) - abs(@n.xg3.xm7.nsg13_lv_nmos[vdss])) * 1000
  echo "sink_margin_{$pk}_mv = $&m"
  let t = $snkmin + (m - $snkmin) * (m lt $snkmin)
  set snkmin = "$&t"
  let m = (abs(@n.xg3.xm8.nsg13_lv_nmos[vds]) - abs(@n.xg3.xm8.nsg13_lv_nmos[vdss])) * 1000
  echo "sink_cascode_margin_{$pk}_mv = $&m"
  let t = $sncmin + (m - $sncmin) * (m lt $sncmin)
  set sncmin = "$&t"
  let m = (abs(@n.xb2.xm2.nsg13_lv_nmos[vds]) - abs(@n.xb2.xm2.nsg13_lv_nmos[vdss])) * 1000
  echo "b2_sink_margin_{$pk}_mv = $&m"
  let t = $b2smin + (m - $b2smin) * (m lt $b2smin)
  set b2smin = "$&t"
  let m = (abs(@n.xb2.xm1.nsg13_lv_nmos[vds]) - abs(@n.xb2.xm1.nsg13_lv_nmos[vdss])) * 1000
  let t = $b2fmin + (m - $b2fmin) * (m lt $b2fmin)
  set b2fmin = "$&t"
  * each side's cascoded output resistance from its devices' small-signal values
  let r3 = 1 / @n.xg3.xp3.nsg13_lv_pmos[gds]
  let r6 = 1 / @n.xg3.xp6.nsg13_lv_pmos[gds]
  let t = (r3 + r6 + (@n.xg3.xp6.nsg13_lv_pmos[gm] + @n.xg3.xp6.nsg13_lv_pmos[gmb]) * r3 * r6) / 1000
  echo "fold_rout_{$pk}_kohm = $&t"
  alter vh ac = 1
  ac lin 1 1e6 1e6
  let r = 1 / real(-i(vh)) / 1000
  if $k = 0
    echo "node2_rout_kohm = $&r"
  else
    echo "node2_rout_{$pk}_kohm = $&r"
  end
  let t = $romin + (r - $romin) * (r lt $romin)
  set romin = "$&t"
end
alter vh ac = 0
echo "foldout_margin_min_mv = $mirmin"
echo "cascode_margin_min_mv = $casmin"
echo "sink_margin_min_mv = $snkmin"
echo "sink_cascode_margin_min_mv = $sncmin"
echo "b2_sink_margin_min_mv = $b2smin"
echo "b2_follower_margin_min_mv = $b2fmin"
echo "node2_rout_min_kohm = $romin"

* node 2's capacitance at rest: admittance at 100 MHz with every device on node 2 and
* B2 into its loads
alter vh dc = $v2
alter vh ac = 1
alter vhr ac = 1
ac lin 1 100e6 100e6
let t = imag(-i(vh)) / (2 * pi * 100e6) * 1e15
echo "node2_cap_ff = $&t"
let t = imag(-i(vhr)) / (2 * pi * 100e6) * 1e15
echo "node2_cap_reference_fold_ff = $&t"
alter vh ac = 0
alter vhr ac = 0

* phase of node 2's short-circuit current against the current injected at X3, at 205 MHz
* against 1 MHz; the same for the reference fold, and the difference is the cascode's
alter ix3 ac = 1
alter ix3r ac = 1
ac lin 1 1e6 1e6
let t = real(i(vh))
set zre = "$&t"
let t = imag(i(vh))
set zim = "$&t"
let t = real(i(vhr))
set zrre = "$&t"
let t = imag(i(vhr))
set zrim = "$&t"
let t = mag(i(vh)) / mag(i(vhr))
echo "fold_gain_to_reference = $&t"
ac lin 1 205e6 205e6
let ph = 180 / pi * phase(i(vh) / ($zre + j($zim)))
let phr = 180 / pi * phase(i(vhr) / ($zrre + j($zrim)))
let t = ph - phr
echo "fold_phase_205_deg = $&ph"
echo "fold_phase_reference_205_deg = $&phr"
echo "cascode_phase_205_deg = $&t"
.endc
.end
