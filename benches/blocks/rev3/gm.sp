* gm: r_x, alpha, T0 and X-sink margins of the transconductors at the section levels
.include header.sp
vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias 100u
xb ibias vbn vbp vbx vbfp vbl vref vrl vbs2 vbs3 vbs4 vdd vss bias

* Each case has two copies of the half. Copy 1 is fed through a real rppd bar (R1 at
* the reset code, 1245 ohm; R3 at the reset code, 1600 ohm) from a bench source at the
* driving level, which also carries the AC test signal, with the output node held by
* a source at its section level. Copy 2 has the same DC feed with X held at AC ground
* by 1 uF, and its positive-feedback loop broken between pf and g for the loop gain
* (Middlebrook, as the stability bench does). The driving levels are set in .control:
* vref and vrl are copied from the bias cell; B1's level is found so that gm3pf's
* common gate carries the constant-gm current, as the node-2 balance makes it do in
* the filter.

* gm1pf_vref: gm1pf fed through S3's R1 from vref
vsa sa 0 dc 0.25 ac 0
xra sa xa vss rppd w=1u l=4.57u
xga xa oa ga ga vbp vbs3 vdd vss gm1pf
voa oa 0 0.65
vta sta 0 dc 0.25
xrta sta xta vss rppd w=1u l=4.57u
cxta xta 0 1u
xgta xta ota pfa gta vbp vbs3 vdd vss gm1pf
vota ota 0 0.65
vria pfa na 0
vlia na ma 0
vinja gta ma dc 0 ac 0
iinja 0 na dc 0 ac 0

* gm1pf_vrl: gm1pf fed through S2's R1 from S1's node at vrl
vsb sb 0 dc 0.25 ac 0
xrb sb xb vss rppd w=1u l=4.57u
xgb xb ob gb gb vbp vbs2 vdd vss gm1pf
vob ob 0 0.65
vtb stb 0 dc 0.25
xrtb stb xtb vss rppd w=1u l=4.57u
cxtb xtb 0 1u
xgtb xtb otb pfb gtb vbp vbs2 vdd vss gm1pf
votb otb 0 0.65
vrib pfb nb 0
vlib nb mb 0
vinjb gtb mb dc 0 ac 0
iinjb 0 nb dc 0 ac 0

* gm3pf: gm3pf fed through R3 from B1's output
vsc sc 0 dc 0.25 ac 0
xrc sc xc vss rppd w=1u l=5.95u
xgc xc oc gc gc vbn vbp vbx vrl vdd vss gm3pf
voc oc 0 0.62
vtc stc 0 dc 0.25
xrtc stc xtc vss rppd w=1u l=5.95u
cxtc xtc 0 1u
xgtc xtc otc pfc gtc vbn vbp vbx vrl vdd vss gm3pf
votc otc 0 0.62
vric pfc nc 0
vlic nc mc 0
vinjc gtc mc dc 0 ac 0
iinjc 0 nc dc 0 ac 0

.control
set num_threads=1
op
* driving levels: vref and vrl as the bias cell makes them
let lv = v(vref)
alter vsa dc = $&lv
alter vta dc = $&lv
let lv = v(vrl)
alter vsb dc = $&lv
alter vtb dc = $&lv
op
* B1's level: Newton steps on gm3pf's common-gate current (R3 takes what the X sink
* leaves), a fixed count of them
repeat 6
  let lv = v(sc) + (@n.xgc.xm1.nsg13_lv_nmos[ids] - 7 * @n.xb.xn1.nsg13_lv_nmos[ids]) * 1600
  alter vsc dc = $&lv
  alter vtc dc = $&lv
  op
end
let iref = 7 * @n.xb.xn1.nsg13_lv_nmos[ids]
let icore = @n.xb.xn1.nsg13_lv_nmos[ids]
echo "core_ua = $&icore"
* the core's gm R (xn1's gm times the degeneration bar) and its devices' margins
let gmrb = @n.xb.xn1.nsg13_lv_nmos[gm] * v(xb.ns) / @n.xb.xn2.nsg13_lv_nmos[ids]
echo "core_gm_rb = $&gmrb"
foreach d xn1 xn2 xc1 xc2 xcd xcd2 xn1b xc1b
  let m = @n.xb.{$d}.nsg13_lv_nmos[vds] - @n.xb.{$d}.nsg13_lv_nmos[vdss]
  echo "core_{$d}_margin_v = $&m"
end
foreach d xpw1 xpw2 xpc xpc2 xp1
  let m = @n.xb.{$d}.nsg13_lv_pmos[vds] - @n.xb.{$d}.nsg13_lv_pmos[vdss]
  echo "core_{$d}_margin_v = $&m"
end

let v1 = v(sa)
let v2 = v(xa)
let v3 = v(ga)
echo "gm1pf_vref levels: drive $&v1 x $&v2 g $&v3"
let icg = @n.xga.xm1.nsg13_lv_nmos[ids] * 1e6
let iref6 = iref * 1e6
let ir = (v(sa) - v(xa)) / 1600 * 1e6
echo "gm1pf_vref_cg_ua = $&icg"
echo "gm1pf_vref_ref_ua = $&iref6"
let ir = -i(vsa) * 1e6
echo "gm1pf_vref_rdc_ua = $&ir"

let v1 = v(sb)
let v2 = v(xb)
let v3 = v(gb)
echo "gm1pf_vrl levels: drive $&v1 x $&v2 g $&v3"
let icg = @n.xgb.xm1.nsg13_lv_nmos[ids] * 1e6
let iref6 = iref * 1e6
let ir = (v(sb) - v(xb)) / 1600 * 1e6
echo "gm1pf_vrl_cg_ua = $&icg"
echo "gm1pf_vrl_ref_ua = $&iref6"
let ir = -i(vsb) * 1e6
echo "gm1pf_vrl_rdc_ua = $&ir"

let v1 = v(sc)
let v2 = v(xc)
let v3 = v(gc)
echo "gm3pf levels: drive $&v1 x $&v2 g $&v3"
let icg = @n.xgc.xm1.nsg13_lv_nmos[ids] * 1e6
let iref6 = iref * 1e6
let ir = (v(sc) - v(xc)) / 1600 * 1e6
echo "gm3pf_cg_ua = $&icg"
echo "gm3pf_ref_ua = $&iref6"
let ir = -i(vsc) * 1e6
echo "gm3pf_rdc_ua = $&ir"


* sink margins at rest and with the driving level at its +/- 50 mV half-swing peaks
let lv = v(sa)
set base_a = "$&lv"
let lv = v(sb)
set base_b = "$&lv"
let lv = v(sc)
set base_c = "$&lv"
* rest
let lv = $base_a + 0
alter vsa dc = $&lv
let lv = $base_b + 0
alter vsb dc = $&lv
let lv = $base_c + 0
alter vsc dc = $&lv
op
let m1 = @n.xga.xm6.nsg13_lv_nmos[vds] - @n.xga.xm6.nsg13_lv_nmos[vdss]
let m2 = @n.xgb.xm6.nsg13_lv_nmos[vds] - @n.xgb.xm6.nsg13_lv_nmos[vdss]
let m3 = @n.xgc.xm6.nsg13_lv_nmos[vds] - @n.xgc.xm6.nsg13_lv_nmos[vdss]
let m4 = @n.xga.xm1.nsg13_lv_nmos[vds] - @n.xga.xm1.nsg13_lv_nmos[vdss]
let m5 = @n.xgb.xm1.nsg13_lv_nmos[vds] - @n.xgb.xm1.nsg13_lv_nmos[vdss]
let m6 = @n.xgc.xm1.nsg13_lv_nmos[vds] - @n.xgc.xm1.nsg13_lv_nmos[vdss]
let m7 = @n.xga.xm5.nsg13_lv_nmos[vds] - @n.xga.xm5.nsg13_lv_nmos[vdss]
let m8 = @n.xgc.xm5.nsg13_lv_nmos[vds] - @n.xgc.xm5.nsg13_lv_nmos[vdss]
let m9 = @n.xga.xm2.nsg13_lv_nmos[vds] - @n.xga.xm2.nsg13_lv_nmos[vdss]
echo "gm1pf_vref_xm6_margin_rest_v = $&m1"
echo "gm1pf_vrl_xm6_margin_rest_v = $&m2"
echo "gm3pf_xm6_margin_rest_v = $&m3"
echo "gm1pf_vref_xm1_margin_rest_v = $&m4"
echo "gm1pf_vrl_xm1_margin_rest_v = $&m5"
echo "gm3pf_xm1_margin_rest_v = $&m6"
echo "gm1pf_xm5_margin_rest_v = $&m7"
echo "gm3pf_xm5_margin_rest_v = $&m8"
echo "gm1pf_xm2_margin_rest_v = $&m9"
* gm1pf's replica fold (xp3, xd) and its copy at the gate node (xp4, xe)
let m1 = @n.xga.xe.nsg13_lv_nmos[vds] - @n.xga.xe.nsg13_lv_nmos[vdss]
let m2 = @n.xga.xp3.nsg13_lv_pmos[vds] - @n.xga.xp3.nsg13_lv_pmos[vdss]
let m3 = @n.xga.xp4.nsg13_lv_pmos[vds] - @n.xga.xp4.nsg13_lv_pmos[vdss]
echo "gm1pf_xe_margin_rest_v = $&m1"
echo "gm1pf_xp3_margin_rest_v = $&m2"
echo "gm1pf_xp4_margin_rest_v = $&m3"
* high
let lv = $base_a + 0.05
alter vsa dc = $&lv
let lv = $base_b + 0.05
alter vsb dc = $&lv
let lv = $base_c + 0.05
alter vsc dc = $&lv
op
let m1 = @n.xga.xm6.nsg13_lv_nmos[vds] - @n.xga.xm6.nsg13_lv_nmos[vdss]
let m2 = @n.xgb.xm6.nsg13_lv_nmos[vds] - @n.xgb.xm6.nsg13_lv_nmos[vdss]
let m3 = @n.xgc.xm6.nsg13_lv_nmos[vds] - @n.xgc.xm6.nsg13_lv_nmos[vdss]
let m4 = @n.xga.xm1.nsg13_lv_nmos[vds] - @n.xga.xm1.nsg13_lv_nmos[vdss]
let m5 = @n.xgb.xm1.nsg13_lv_nmos[vds] - @n.xgb.xm1.nsg13_lv_nmos[vdss]
let m6 = @n.xgc.xm1.nsg13_lv_nmos[vds] - @n.xgc.xm1.nsg13_lv_nmos[vdss]
let m7 = @n.xga.xm5.nsg13_lv_nmos[vds] - @n.xga.xm5.nsg13_lv_nmos[vdss]
let m8 = @n.xgc.xm5.nsg13_lv_nmos[vds] - @n.xgc.xm5.nsg13_lv_nmos[vdss]
let m9 = @n.xga.xm2.nsg13_lv_nmos[vds] - @n.xga.xm2.nsg13_lv_nmos[vdss]
echo "gm1pf_vref_xm6_margin_high_v = $&m1"
echo "gm1pf_vrl_xm6_margin_high_v = $&m2"
echo "gm3pf_xm6_margin_high_v = $&m3"
echo "gm1pf_vref_xm1_margin_high_v = $&m4"
echo "gm1pf_vrl_xm1_margin_high_v = $&m5"
echo "gm3pf_xm1_margin_high_v = $&m6"
echo "gm1pf_xm5_margin_high_v = $&m7"
echo "gm3pf_xm5_margin_high_v = $&m8"
echo "gm1pf_xm2_margin_high_v = $&m9"
* low
let lv = $base_a + -0.05
alter vsa dc = $&lv
let lv = $base_b + -0.05
alter vsb dc = $&lv
let lv = $base_c + -0.05
alter vsc dc = $&lv
op
let m1 = @n.xga.xm6.nsg13_lv_nmos[vds] - @n.xga.xm6.nsg13_lv_nmos[vdss]
let m2 = @n.xgb.xm6.nsg13_lv_nmos[vds] - @n.xgb.xm6.nsg13_lv_nmos[vdss]
let m3 = @n.xgc.xm6.nsg13_lv_nmos[vds] - @n.xgc.xm6.nsg13_lv_nmos[vdss]
let m4 = @n.xga.xm1.nsg13_lv_nmos[vds] - @n.xga.xm1.nsg13_lv_nmos[vdss]
let m5 = @n.xgb.xm1.nsg13_lv_nmos[vds] - @n.xgb.xm1.nsg13_lv_nmos[vdss]
let m6 = @n.xgc.xm1.nsg13_lv_nmos[vds] - @n.xgc.xm1.nsg13_lv_nmos[vdss]
let m7 = @n.xga.xm5.nsg13_lv_nmos[vds] - @n.xga.xm5.nsg13_lv_nmos[vdss]
let m8 = @n.xgc.xm5.nsg13_lv_nmos[vds] - @n.xgc.xm5.nsg13_lv_nmos[vdss]
let m9 = @n.xga.xm2.nsg13_lv_nmos[vds] - @n.xga.xm2.nsg13_lv_nmos[vdss]
echo "gm1pf_vref_xm6_margin_low_v = $&m1"
echo "gm1pf_vrl_xm6_margin_low_v = $&m2"
echo "gm3pf_xm6_margin_low_v = $&m3"
echo "gm1pf_vref_xm1_margin_low_v = $&m4"
echo "gm1pf_vrl_xm1_margin_low_v = $&m5"
echo "gm3pf_xm1_margin_low_v = $&m6"
echo "gm1pf_xm5_margin_low_v = $&m7"
echo "gm3pf_xm5_margin_low_v = $&m8"
echo "gm1pf_xm2_margin_low_v = $&m9"
alter vsa dc = $base_a
alter vsb dc = $base_b
alter vsc dc = $base_c
op
* replica sinks and replica common gates of the bias cell
foreach k 2 3 4
  let m1 = @n.xb.xms{$k}.nsg13_lv_nmos[vds] - @n.xb.xms{$k}.nsg13_lv_nmos[vdss]
  let m2 = @n.xb.xmc{$k}.nsg13_lv_nmos[vds] - @n.xb.xmc{$k}.nsg13_lv_nmos[vdss]
  let m3 = v(xb.xr{$k})
  echo "replica_s{$k}_sink_margin_v = $&m1"
  echo "replica_s{$k}_cg_margin_v = $&m2"
  echo "replica_s{$k}_x_level: $&m3"
end

* r_x, r_x/R and alpha at 1 MHz: 1 V AC on each driving source
alter vsa ac = 1
alter vsb ac = 1
alter vsc ac = 1
ac lin 1 1e6 1e6

let ir = -i(vsa)
let rx = real(v(xa) / ir)
let rr = real((v(sa) - v(xa)) / ir)
let ratio = rx / rr
let al = real(i(voa) / ir)
echo "gm1pf_vref_rx_ohm = $&rx"
echo "gm1pf_vref_r_ohm = $&rr"
echo "gm1pf_vref_rx_over_r = $&ratio"
echo "gm1pf_vref_alpha = $&al"

let ir = -i(vsb)
let rx = real(v(xb) / ir)
let rr = real((v(sb) - v(xb)) / ir)
let ratio = rx / rr
let al = real(i(vob) / ir)
echo "gm1pf_vrl_rx_ohm = $&rx"
echo "gm1pf_vrl_r_ohm = $&rr"
echo "gm1pf_vrl_rx_over_r = $&ratio"
echo "gm1pf_vrl_alpha = $&al"

let ir = -i(vsc)
let rx = real(v(xc) / ir)
let rr = real((v(sc) - v(xc)) / ir)
let ratio = rx / rr
let al = -real(i(voc) / ir)
echo "gm3pf_rx_ohm = $&rx"
echo "gm3pf_r_ohm = $&rr"
echo "gm3pf_rx_over_r = $&ratio"
echo "gm3pf_alpha = $&al"

alter vsa ac = 0
alter vsb ac = 0
alter vsc ac = 0

* positive-feedback loop gain with X at AC ground: series-voltage injection, then
* shunt-current injection
alter vinja ac = 1
alter vinjb ac = 1
alter vinjc ac = 1
ac dec 20 1e5 10e9
set vrun = $curplot
let tv_a = -v(pfa)/v(gta)
let tv_b = -v(pfb)/v(gtb)
let tv_c = -v(pfc)/v(gtc)
alter vinja ac = 0
alter vinjb ac = 0
alter vinjc ac = 0
alter iinja ac = 1
alter iinjb ac = 1
alter iinjc ac = 1
ac dec 20 1e5 10e9
* T = (Tv Ti - 1)/(Tv + Ti + 2), negated so that positive feedback reads positive,
* peak from 1 MHz
let f = real(frequency)

let tv = {$vrun}.tv_a
let ti = -i(vria)/i(vlia)
let tpf = -(tv*ti - 1)/(tv + ti + 2)
let mg = mag(tpf)
let peak = vecmax(mg*(f ge 1e6))
echo "gm1pf_vref_t0 = $&peak"

let tv = {$vrun}.tv_b
let ti = -i(vrib)/i(vlib)
let tpf = -(tv*ti - 1)/(tv + ti + 2)
let mg = mag(tpf)
let peak = vecmax(mg*(f ge 1e6))
echo "gm1pf_vrl_t0 = $&peak"

let tv = {$vrun}.tv_c
let ti = -i(vric)/i(vlic)
let tpf = -(tv*ti - 1)/(tv + ti + 2)
let mg = mag(tpf)
let peak = vecmax(mg*(f ge 1e6))
echo "gm3pf_t0 = $&peak"

.endc
.end
