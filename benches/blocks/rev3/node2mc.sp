* node2mc: node 2's cascode biases over 30 mismatch samples (make node2mc CORNER=tt)
* the circuit of node2.sp without its reference fold; tools/blocks.py gives this deck the
* kit's mismatch library. Seed 1, 30 samples, each redrawn by mc_source; in each, vh
* (holding node 2, as in node2.sp) and the B1 level are moved until B2's output sits at
* vref and vh carries no current, then node 2 is stepped to the +/- 68 mV peaks.
.include header.sp
vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias 100u
xb ibias vbn vbp vbx vbfp vbl vref vrl vbs2 vbs3 vbs4 vdd vss bias

vs3 s3 0 0.26
xr3 s3 x3 vss rppd w=1u l=6.3u
xg3 x3 n2 g3 g3 vbn vbp vbx vrl vdd vss gm3pf
vh n2 0 dc 0.66 ac 0

xb2 n2 o vbl vdd vss sfbuf2
vn1 n1 0 0.6
xr4 n1 o vss rppd w=1u l=7.6u
vx1 xn 0 0.2
xr1 o xn vss rppd w=1u l=4.9u

.control
set num_threads=1
setseed 1
set mirmin = 1e6
set casmin = 1e6
set snkmin = 1e6
set sncmin = 1e6
set romin = 1e9
set rorest = 1e9
set vsdmin = 1e6
set vsdmax = -1e6
set n = 0
repeat 30
  mc_source
  op
  set v2 = 0.66
  set b1 = 0.26
  repeat 14
    let t = $v2 + (v(vref) - v(o)) / 0.8
    set v2 = "$&t"
    let t = $b1 + i(vh) * 1950
    set b1 = "$&t"
    alter vh dc = $v2
    alter vs3 dc = $b1
    op
  end
  let t = (v(vdd) - v(xg3.c3)) * 1000
  let t2 = $vsdmin + (t - $vsdmin) * (t lt $vsdmin)
  set vsdmin = "$&t2"
  let t2 = $vsdmax + (t - $vsdmax) * (t gt $vsdmax)
  set vsdmax = "$&t2"
  foreach k 0 1 2
    if $k = 0
      let t = $v2
    end
    if $k = 1
      let t = $v2 + 0.068
    end
    if $k = 2
      let t = $v2 - 0.068
    end
    set vpk = "$&t"
    alter vh dc = $vpk
    alter vh ac = 0
    op
    let m = (abs(@n.xg3.xp3.nsg13_lv_pmos[vds]) - abs(@n.xg3.xp3.nsg13_lv_pmos[vdss])) * 1000
    let t = $mirmin + (m - $mirmin) * (m lt $mirmin)
    set mirmin = "$&t"
    let m = (abs(@n.xg3.xp6.nsg13_lv_pmos[vds]) - abs(@n.xg3.xp6.nsg13_lv_pmos[vdss])) * 1000
    let t = $casmin + (m - $casmin) * (m lt $casmin)
    set casmin = "$&t"
    let m = (abs(@n.xg3.xm7.nsg13_lv_nmos[vds]) - abs(@n.xg3.xm7.nsg13_lv_nmos[vdss])) * 1000
    let t = $snkmin + (m - $snkmin) * (m lt $snkmin)
    set snkmin = "$&t"
    let m = (abs(@n.xg3.xm8.nsg13_lv_nmos[vds]) - abs(@n.xg3.xm8.nsg13_lv_nmos[vdss])) * 1000
    let t = $sncmin + (m - $sncmin) * (m lt $sncmin)
    set sncmin = "$&t"
    alter vh ac = 1
    ac lin 1 1e6 1e6
    let r = 1 / real(-i(vh)) / 1000
    let t = $romin + (r - $romin) * (r lt $romin)
    set romin = "$&t"
    if $k = 0
      let t = $rorest + (r - $rorest) * (r lt $rorest)
      set rorest = "$&t"
    end
  end
  let t = $n + 1
  set n = "$&t"
end
echo "mc_samples = $n"
echo "mc_foldout_vsd_min_mv = $vsdmin"
echo "mc_foldout_vsd_max_mv = $vsdmax"
echo "mc_foldout_margin_min_mv = $mirmin"
echo "mc_cascode_margin_min_mv = $casmin"
echo "mc_sink_margin_min_mv = $snkmin"
echo "mc_sink_cascode_margin_min_mv = $sncmin"
echo "mc_node2_rout_rest_min_kohm = $rorest"
echo "mc_node2_rout_min_kohm = $romin"
.endc
.end
