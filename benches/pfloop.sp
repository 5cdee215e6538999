* pfloop: peak positive-feedback loop gain of every transconductor
* written by tools/gen_stability.py; regenerate with make decks
.include ../cells/bqhalf.spice
.include ../cells/sec1.spice
.include ../cells/sec2.spice
.include ../cells/sec3.spice
.include ../cells/sec4.spice

* supply, input common mode and reset codes
vdd vdd 0 {vdd}
vss vss 0 0
vcm cmi 0 0.6
vc2 ctune2 0 0
vc1 ctune1 0 {vdd}
vc0 ctune0 0 {vdd}
vr2 rtune2 0 {vdd}
vr1 rtune1 0 0
vr0 rtune0 0 0

* filter copy a
ripa cmi inp_a 50
rina cmi inn_a 50
iba vdd ibias_a 100u
xbias_a ibias_a vbn_a vbp_a vbx_a vbfp_a vbl_a vref_a vrl_a vdd vss bias
xtune_a ctune0 ctune1 ctune2 rtune0 rtune1 rtune2 ct0_a ct1_a ct2_a rt0_a rt1_a rt2_a rtb0_a rtb1_a rtb2_a vdd vss tunedrv
xs1_a inp_a inn_a o1p_a o1n_a xp_a xn_a o1p_a o1n_a ct0_a ct1_a ct2_a rt0_a rt1_a rt2_a rtb0_a rtb1_a rtb2_a ibias_a vbn_a vbp_a vbx_a vbl_a vref_a vrl_a vdd vss sec1
xs2_a o1p_a o1n_a o2p_a o2n_a o2p_a o2n_a ct0_a ct1_a ct2_a rt0_a rt1_a rt2_a rtb0_a rtb1_a rtb2_a ibias_a vbn_a vbp_a vbx_a vbl_a vref_a vrl_a vdd vss sec2
xs3_a o2p_a o2n_a o3p_a o3n_a o3p_a o3n_a ct0_a ct1_a ct2_a rt0_a rt1_a rt2_a rtb0_a rtb1_a rtb2_a ibias_a vbn_a vbp_a vbx_a vbl_a vref_a vrl_a vdd vss sec3
xs4_a o3p_a o3n_a o4p_a o4n_a o4p_a o4n_a ct0_a ct1_a ct2_a rt0_a rt1_a rt2_a rtb0_a rtb1_a rtb2_a ibias_a vbn_a vbp_a vbx_a vbl_a vref_a vrl_a vdd vss sec4
xob_a o4n_a o4p_a outp_a outn_a ibias_a vref_a vdd vss outbuf
xsv_a outp_a outn_a xp_a xn_a vbp_a vdd vss servo
clpa outp_a 0 1p
clna outn_a 0 1p
rlpa outp_a 0 10k
rlna outn_a 0 10k

* p1: positive-feedback loop of a gm1pf, X and output held at their filter levels
vxp1 x_p1 0 0.2
vop1 o_p1 0 0.6
ibvp1 vdd ibias_vp1 100u
xbias_vp1 ibias_vp1 vbn_vp1 vbp_vp1 vbx_vp1 vbfp_vp1 vbl_vp1 vref_vp1 vrl_vp1 vdd vss bias
xg_vp1 x_p1 o_p1 pf_vp1 g_vp1 vbn_vp1 vbp_vp1 vbx_vp1 vbl_vp1 vdd vss gm1pf
ibip1 vdd ibias_ip1 100u
xbias_ip1 ibias_ip1 vbn_ip1 vbp_ip1 vbx_ip1 vbfp_ip1 vbl_ip1 vref_ip1 vrl_ip1 vdd vss bias
xg_ip1 x_p1 o_p1 pf_ip1 g_ip1 vbn_ip1 vbp_ip1 vbx_ip1 vbl_ip1 vdd vss gm1pf
vinjvp1 g_vp1 pf_vp1 dc 0 ac 1
vrip1 pf_ip1 n_ip1 0
vlip1 n_ip1 g_ip1 0
iinjip1 0 n_ip1 dc 0 ac 1

* p2: positive-feedback loop of a gm1pf, X and output held at their filter levels
vxp2 x_p2 0 0.2
vop2 o_p2 0 0.6
ibvp2 vdd ibias_vp2 100u
xbias_vp2 ibias_vp2 vbn_vp2 vbp_vp2 vbx_vp2 vbfp_vp2 vbl_vp2 vref_vp2 vrl_vp2 vdd vss bias
xg_vp2 x_p2 o_p2 pf_vp2 g_vp2 vbn_vp2 vbp_vp2 vbx_vp2 vbl_vp2 vdd vss gm1pf
ibip2 vdd ibias_ip2 100u
xbias_ip2 ibias_ip2 vbn_ip2 vbp_ip2 vbx_ip2 vbfp_ip2 vbl_ip2 vref_ip2 vrl_ip2 vdd vss bias
xg_ip2 x_p2 o_p2 pf_ip2 g_ip2 vbn_ip2 vbp_ip2 vbx_ip2 vbl_ip2 vdd vss gm1pf
vinjvp2 g_vp2 pf_vp2 dc 0 ac 1
vrip2 pf_ip2 n_ip2 0
vlip2 n_ip2 g_ip2 0
iinjip2 0 n_ip2 dc 0 ac 1

* p3: positive-feedback loop of a gm3pf, X and output held at their filter levels
vxp3 x_p3 0 0.2
vop3 o_p3 0 0.6
ibvp3 vdd ibias_vp3 100u
xbias_vp3 ibias_vp3 vbn_vp3 vbp_vp3 vbx_vp3 vbfp_vp3 vbl_vp3 vref_vp3 vrl_vp3 vdd vss bias
xg_vp3 x_p3 o_p3 pf_vp3 g_vp3 vbn_vp3 vbp_vp3 vbx_vp3 vrl_vp3 vdd vss gm3pf
ibip3 vdd ibias_ip3 100u
xbias_ip3 ibias_ip3 vbn_ip3 vbp_ip3 vbx_ip3 vbfp_ip3 vbl_ip3 vref_ip3 vrl_ip3 vdd vss bias
xg_ip3 x_p3 o_p3 pf_ip3 g_ip3 vbn_ip3 vbp_ip3 vbx_ip3 vrl_ip3 vdd vss gm3pf
vinjvp3 g_vp3 pf_vp3 dc 0 ac 1
vrip3 pf_ip3 n_ip3 0
vlip3 n_ip3 g_ip3 0
iinjip3 0 n_ip3 dc 0 ac 1

* p4: positive-feedback loop of a gm1pf, X and output held at their filter levels
vxp4 x_p4 0 0.2
vop4 o_p4 0 0.6
ibvp4 vdd ibias_vp4 100u
xbias_vp4 ibias_vp4 vbn_vp4 vbp_vp4 vbx_vp4 vbfp_vp4 vbl_vp4 vref_vp4 vrl_vp4 vdd vss bias
xg_vp4 x_p4 o_p4 pf_vp4 g_vp4 vbn_vp4 vbp_vp4 vbx_vp4 vbl_vp4 vdd vss gm1pf
ibip4 vdd ibias_ip4 100u
xbias_ip4 ibias_ip4 vbn_ip4 vbp_ip4 vbx_ip4 vbfp_ip4 vbl_ip4 vref_ip4 vrl_ip4 vdd vss bias
xg_ip4 x_p4 o_p4 pf_ip4 g_ip4 vbn_ip4 vbp_ip4 vbx_ip4 vbl_ip4 vdd vss gm1pf
vinjvp4 g_vp4 pf_vp4 dc 0 ac 1
vrip4 pf_ip4 n_ip4 0
vlip4 n_ip4 g_ip4 0
iinjip4 0 n_ip4 dc 0 ac 1

* p5: positive-feedback loop of a gm3pf, X and output held at their filter levels
vxp5 x_p5 0 0.2
vop5 o_p5 0 0.6
ibvp5 vdd ibias_vp5 100u
xbias_vp5 ibias_vp5 vbn_vp5 vbp_vp5 vbx_vp5 vbfp_vp5 vbl_vp5 vref_vp5 vrl_vp5 vdd vss bias
xg_vp5 x_p5 o_p5 pf_vp5 g_vp5 vbn_vp5 vbp_vp5 vbx_vp5 vrl_vp5 vdd vss gm3pf
ibip5 vdd ibias_ip5 100u
xbias_ip5 ibias_ip5 vbn_ip5 vbp_ip5 vbx_ip5 vbfp_ip5 vbl_ip5 vref_ip5 vrl_ip5 vdd vss bias
xg_ip5 x_p5 o_p5 pf_ip5 g_ip5 vbn_ip5 vbp_ip5 vbx_ip5 vrl_ip5 vdd vss gm3pf
vinjvp5 g_vp5 pf_vp5 dc 0 ac 1
vrip5 pf_ip5 n_ip5 0
vlip5 n_ip5 g_ip5 0
iinjip5 0 n_ip5 dc 0 ac 1

* p6: positive-feedback loop of a gm1pf, X and output held at their filter levels
vxp6 x_p6 0 0.2
vop6 o_p6 0 0.6
ibvp6 vdd ibias_vp6 100u
xbias_vp6 ibias_vp6 vbn_vp6 vbp_vp6 vbx_vp6 vbfp_vp6 vbl_vp6 vref_vp6 vrl_vp6 vdd vss bias
xg_vp6 x_p6 o_p6 pf_vp6 g_vp6 vbn_vp6 vbp_vp6 vbx_vp6 vbl_vp6 vdd vss gm1pf
ibip6 vdd ibias_ip6 100u
xbias_ip6 ibias_ip6 vbn_ip6 vbp_ip6 vbx_ip6 vbfp_ip6 vbl_ip6 vref_ip6 vrl_ip6 vdd vss bias
xg_ip6 x_p6 o_p6 pf_ip6 g_ip6 vbn_ip6 vbp_ip6 vbx_ip6 vbl_ip6 vdd vss gm1pf
vinjvp6 g_vp6 pf_vp6 dc 0 ac 1
vrip6 pf_ip6 n_ip6 0
vlip6 n_ip6 g_ip6 0
iinjip6 0 n_ip6 dc 0 ac 1

* p7: positive-feedback loop of a gm3pf, X and output held at their filter levels
vxp7 x_p7 0 0.2
vop7 o_p7 0 0.6
ibvp7 vdd ibias_vp7 100u
xbias_vp7 ibias_vp7 vbn_vp7 vbp_vp7 vbx_vp7 vbfp_vp7 vbl_vp7 vref_vp7 vrl_vp7 vdd vss bias
xg_vp7 x_p7 o_p7 pf_vp7 g_vp7 vbn_vp7 vbp_vp7 vbx_vp7 vrl_vp7 vdd vss gm3pf
ibip7 vdd ibias_ip7 100u
xbias_ip7 ibias_ip7 vbn_ip7 vbp_ip7 vbx_ip7 vbfp_ip7 vbl_ip7 vref_ip7 vrl_ip7 vdd vss bias
xg_ip7 x_p7 o_p7 pf_ip7 g_ip7 vbn_ip7 vbp_ip7 vbx_ip7 vrl_ip7 vdd vss gm3pf
vinjvp7 g_vp7 pf_vp7 dc 0 ac 1
vrip7 pf_ip7 n_ip7 0
vlip7 n_ip7 g_ip7 0
iinjip7 0 n_ip7 dc 0 ac 1

.control
* copy each transconductor's X and output levels from the filter
op
let level = v(xp_a)
alter vxp1 dc = $&level
let level = v(xs1_a.np)
alter vop1 dc = $&level
let level = v(xs2_a.x1p)
alter vxp2 dc = $&level
let level = v(xs2_a.n1p)
alter vop2 dc = $&level
let level = v(xs2_a.x3p)
alter vxp3 dc = $&level
let level = v(xs2_a.n2p)
alter vop3 dc = $&level
let level = v(xs3_a.x1p)
alter vxp4 dc = $&level
let level = v(xs3_a.n1p)
alter vop4 dc = $&level
let level = v(xs3_a.x3p)
alter vxp5 dc = $&level
let level = v(xs3_a.n2p)
alter vop5 dc = $&level
let level = v(xs4_a.x1p)
alter vxp6 dc = $&level
let level = v(xs4_a.n1p)
alter vop6 dc = $&level
let level = v(xs4_a.x3p)
alter vxp7 dc = $&level
let level = v(xs4_a.n2p)
alter vop7 dc = $&level
ac dec 20 1 10g

* combine each positive-feedback pair (Middlebrook): T = (Tv Ti - 1)/(Tv + Ti + 2)
* negate T so that positive feedback reads positive, and take its peak from 1 MHz
let f = real(frequency)
foreach k p1 p2 p3 p4 p5 p6 p7
  let tv = -v(pf_v$k)/v(g_v$k)
  let ti = -i(vri$k)/i(vli$k)
  let tpf = -(tv*ti - 1)/(tv + ti + 2)
  let mg = mag(tpf)
  let peak = 0
  let n = length(mg)
  let i = 0
  while i < n
    if f[i] >= 1e6
      if mg[i] > peak
        let peak = mg[i]
      end
    end
    let i = i + 1
  end
  echo "loop $k"
  echo "pf_loop_gain = $&peak"
end
.endc
.end
