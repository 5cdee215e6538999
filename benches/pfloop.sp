* pfloop: peak positive-feedback loop gain of every transconductor
* written by tools/gen_stability.py; regenerate with make decks
.include ../cells/bqhalf.spice
.include ../cells/sec1.spice
.include ../cells/sec2.spice
.include ../cells/sec3.spice
.include ../cells/sec4.spice

* supply, input common mode and reset codes
* KLU: the sparse solver takes minutes for each operating point of the extracted sec4
.options klu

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
.nodeset v(xs4_a.x1p)=0.2 v(xs4_a.n1p)=0.6 v(xs4_a.b1p)=0.26 v(xs4_a.x3p)=0.21 v(xs4_a.n2p)=0.69 v(o4p_a)=0.29 v(xs4_a.g1p)=0.74 v(xs4_a.g3p)=0.74 v(xs4_a.x1n)=0.2 v(xs4_a.n1n)=0.6 v(xs4_a.b1n)=0.26 v(xs4_a.x3n)=0.21 v(xs4_a.n2n)=0.69 v(o4n_a)=0.29 v(xs4_a.g1n)=0.74 v(xs4_a.g3n)=0.74 v(xs4_a.e)=0.3
xob_a o4n_a o4p_a outp_a outn_a obcm_a obcm_a ibias_a vref_a vdd vss outbuf
xsv_a outp_a outn_a xp_a xn_a vbp_a vdd vss servo
clpa outp_a 0 1p
clna outn_a 0 1p
rlpa outp_a 0 10k
rlna outn_a 0 10k

* p1: positive-feedback loop of a gm1pf, X at AC ground with its filter current
cxp1 x_p1 0 1u
ixp1 0 x_p1 dc 0
rxp1 x_p1 h_p1 10k
vxp1 h_p1 0 0.2
vop1 o_p1 0 0.6
ibp1 vdd ibias_p1 100u
xbias_p1 ibias_p1 vbn_p1 vbp_p1 vbx_p1 vbfp_p1 vbl_p1 vref_p1 vrl_p1 vdd vss bias
xg_p1 x_p1 o_p1 pf_p1 g_p1 vbn_p1 vbp_p1 vbx_p1 vbl_p1 vdd vss gm1pf
vrip1 pf_p1 n_p1 0
vlip1 n_p1 m_p1 0
vinjp1 g_p1 m_p1 dc 0 ac 1
iinjp1 0 n_p1 dc 0 ac 0

* p2: positive-feedback loop of a gm1pf, X at AC ground with its filter current
cxp2 x_p2 0 1u
vdp2 d_p2 0 0.3
vup2 u_p2 0 0.3
xrp2 u_p2 u_p2 d_p2 x_p2 u_p2 u_p2 rt0_a rt1_a rt2_a rtb0_a rtb1_a rtb2_a vdd vss rbank_s2
vop2 o_p2 0 0.6
ibp2 vdd ibias_p2 100u
xbias_p2 ibias_p2 vbn_p2 vbp_p2 vbx_p2 vbfp_p2 vbl_p2 vref_p2 vrl_p2 vdd vss bias
xg_p2 x_p2 o_p2 pf_p2 g_p2 vbn_p2 vbp_p2 vbx_p2 vbl_p2 vdd vss gm1pf
vrip2 pf_p2 n_p2 0
vlip2 n_p2 m_p2 0
vinjp2 g_p2 m_p2 dc 0 ac 1
iinjp2 0 n_p2 dc 0 ac 0

* p3: positive-feedback loop of a gm3pf, X at AC ground with its filter current
cxp3 x_p3 0 1u
vdp3 d_p3 0 0.3
vup3 u_p3 0 0.3
xrp3 u_p3 u_p3 u_p3 u_p3 d_p3 x_p3 rt0_a rt1_a rt2_a rtb0_a rtb1_a rtb2_a vdd vss rbank_s2
vop3 o_p3 0 0.6
ibp3 vdd ibias_p3 100u
xbias_p3 ibias_p3 vbn_p3 vbp_p3 vbx_p3 vbfp_p3 vbl_p3 vref_p3 vrl_p3 vdd vss bias
xg_p3 x_p3 o_p3 pf_p3 g_p3 vbn_p3 vbp_p3 vbx_p3 vrl_p3 vdd vss gm3pf
vrip3 pf_p3 n_p3 0
vlip3 n_p3 m_p3 0
vinjp3 g_p3 m_p3 dc 0 ac 1
iinjp3 0 n_p3 dc 0 ac 0

* p4: positive-feedback loop of a gm1pf, X at AC ground with its filter current
cxp4 x_p4 0 1u
vdp4 d_p4 0 0.3
vup4 u_p4 0 0.3
xrp4 u_p4 u_p4 d_p4 x_p4 u_p4 u_p4 rt0_a rt1_a rt2_a rtb0_a rtb1_a rtb2_a vdd vss rbank_s3
vop4 o_p4 0 0.6
ibp4 vdd ibias_p4 100u
xbias_p4 ibias_p4 vbn_p4 vbp_p4 vbx_p4 vbfp_p4 vbl_p4 vref_p4 vrl_p4 vdd vss bias
xg_p4 x_p4 o_p4 pf_p4 g_p4 vbn_p4 vbp_p4 vbx_p4 vbl_p4 vdd vss gm1pf
vrip4 pf_p4 n_p4 0
vlip4 n_p4 m_p4 0
vinjp4 g_p4 m_p4 dc 0 ac 1
iinjp4 0 n_p4 dc 0 ac 0

* p5: positive-feedback loop of a gm3pf, X at AC ground with its filter current
cxp5 x_p5 0 1u
vdp5 d_p5 0 0.3
vup5 u_p5 0 0.3
xrp5 u_p5 u_p5 u_p5 u_p5 d_p5 x_p5 rt0_a rt1_a rt2_a rtb0_a rtb1_a rtb2_a vdd vss rbank_s3
vop5 o_p5 0 0.6
ibp5 vdd ibias_p5 100u
xbias_p5 ibias_p5 vbn_p5 vbp_p5 vbx_p5 vbfp_p5 vbl_p5 vref_p5 vrl_p5 vdd vss bias
xg_p5 x_p5 o_p5 pf_p5 g_p5 vbn_p5 vbp_p5 vbx_p5 vrl_p5 vdd vss gm3pf
vrip5 pf_p5 n_p5 0
vlip5 n_p5 m_p5 0
vinjp5 g_p5 m_p5 dc 0 ac 1
iinjp5 0 n_p5 dc 0 ac 0

* p6: positive-feedback loop of a gm1pf, X at AC ground with its filter current
cxp6 x_p6 0 1u
vdp6 d_p6 0 0.3
vup6 u_p6 0 0.3
xrp6 u_p6 u_p6 d_p6 x_p6 u_p6 u_p6 rt0_a rt1_a rt2_a rtb0_a rtb1_a rtb2_a vdd vss rbank_s4
vop6 o_p6 0 0.6
ibp6 vdd ibias_p6 100u
xbias_p6 ibias_p6 vbn_p6 vbp_p6 vbx_p6 vbfp_p6 vbl_p6 vref_p6 vrl_p6 vdd vss bias
xg_p6 x_p6 o_p6 pf_p6 g_p6 vbn_p6 vbp_p6 vbx_p6 vbl_p6 vdd vss gm1pf
vrip6 pf_p6 n_p6 0
vlip6 n_p6 m_p6 0
vinjp6 g_p6 m_p6 dc 0 ac 1
iinjp6 0 n_p6 dc 0 ac 0

* p7: positive-feedback loop of a gm3pf, X at AC ground with its filter current
cxp7 x_p7 0 1u
vdp7 d_p7 0 0.3
vup7 u_p7 0 0.3
xrp7 u_p7 u_p7 u_p7 u_p7 d_p7 x_p7 rt0_a rt1_a rt2_a rtb0_a rtb1_a rtb2_a vdd vss rbank_s4
vop7 o_p7 0 0.6
ibp7 vdd ibias_p7 100u
xbias_p7 ibias_p7 vbn_p7 vbp_p7 vbx_p7 vbfp_p7 vbl_p7 vref_p7 vrl_p7 vdd vss bias
xg_p7 x_p7 o_p7 pf_p7 g_p7 vbn_p7 vbp_p7 vbx_p7 vrl_p7 vdd vss gm3pf
vrip7 pf_p7 n_p7 0
vlip7 n_p7 m_p7 0
vinjp7 g_p7 m_p7 dc 0 ac 1
iinjp7 0 n_p7 dc 0 ac 0

.control
* copy each transconductor's X current and output level from the filter
op
let level = @n.xs1_a.xgp.xm6.nsg13_lv_nmos[ids] + @n.xs1_a.xgp.xm7.nsg13_lv_nmos[ids] - @n.xs1_a.xgp.xm1.nsg13_lv_nmos[ids] - @n.xs1_a.xgp.xm2.nsg13_lv_nmos[ids]
alter ixp1 dc = $&level
let level = v(xp_a)
alter vxp1 dc = $&level
let level = v(xs1_a.np)
alter vop1 dc = $&level
let level = v(o1p_a)
alter vdp2 dc = $&level
let level = v(xs2_a.n1p)
alter vop2 dc = $&level
let level = v(xs2_a.b1p)
alter vdp3 dc = $&level
let level = v(xs2_a.n2p)
alter vop3 dc = $&level
let level = v(o2p_a)
alter vdp4 dc = $&level
let level = v(xs3_a.n1p)
alter vop4 dc = $&level
let level = v(xs3_a.b1p)
alter vdp5 dc = $&level
let level = v(xs3_a.n2p)
alter vop5 dc = $&level
let level = v(o3p_a)
alter vdp6 dc = $&level
let level = v(xs4_a.n1p)
alter vop6 dc = $&level
let level = v(xs4_a.b1p)
alter vdp7 dc = $&level
let level = v(xs4_a.n2p)
alter vop7 dc = $&level

* the halves' own operating point: a level out of range is an error, never a figure
op
if v(outp_a) < 0.45 or v(outp_a) > 0.75
  echo "error: filter copy a has no valid operating point"
  quit 1
end
if v(x_p1) < 0.05 or v(x_p1) > 0.5
  echo "error: X of loop p1 out of range"
  quit 1
end
if v(x_p2) < 0.05 or v(x_p2) > 0.5
  echo "error: X of loop p2 out of range"
  quit 1
end
if v(x_p3) < 0.05 or v(x_p3) > 0.5
  echo "error: X of loop p3 out of range"
  quit 1
end
if v(x_p4) < 0.05 or v(x_p4) > 0.5
  echo "error: X of loop p4 out of range"
  quit 1
end
if v(x_p5) < 0.05 or v(x_p5) > 0.5
  echo "error: X of loop p5 out of range"
  quit 1
end
if v(x_p6) < 0.05 or v(x_p6) > 0.5
  echo "error: X of loop p6 out of range"
  quit 1
end
if v(x_p7) < 0.05 or v(x_p7) > 0.5
  echo "error: X of loop p7 out of range"
  quit 1
end

* run the series-voltage injection, then the shunt-current injection
ac dec 20 1 10g
set vrun = $curplot
let tvpf_p1 = -v(pf_p1)/v(g_p1)
let tvpf_p2 = -v(pf_p2)/v(g_p2)
let tvpf_p3 = -v(pf_p3)/v(g_p3)
let tvpf_p4 = -v(pf_p4)/v(g_p4)
let tvpf_p5 = -v(pf_p5)/v(g_p5)
let tvpf_p6 = -v(pf_p6)/v(g_p6)
let tvpf_p7 = -v(pf_p7)/v(g_p7)
alter @vinjp1[acmag] = 0
alter @iinjp1[acmag] = 1
alter @vinjp2[acmag] = 0
alter @iinjp2[acmag] = 1
alter @vinjp3[acmag] = 0
alter @iinjp3[acmag] = 1
alter @vinjp4[acmag] = 0
alter @iinjp4[acmag] = 1
alter @vinjp5[acmag] = 0
alter @iinjp5[acmag] = 1
alter @vinjp6[acmag] = 0
alter @iinjp6[acmag] = 1
alter @vinjp7[acmag] = 0
alter @iinjp7[acmag] = 1
ac dec 20 1 10g

* combine the two injections (Middlebrook): T = (Tv Ti - 1)/(Tv + Ti + 2)
* negate T so that positive feedback reads positive, and take its peak from 1 MHz
let f = real(frequency)
foreach k p1 p2 p3 p4 p5 p6 p7
  let tv = {$vrun}.tvpf_$k
  let ti = -i(vri$k)/i(vli$k)
  let tpf = -(tv*ti - 1)/(tv + ti + 2)
  let mg = mag(tpf)
  let peak = vecmax(mg*(f ge 1e6))
  echo "loop $k"
  echo "pf_loop_gain = $&peak"
end
.endc
.end
