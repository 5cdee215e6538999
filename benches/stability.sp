* stability: loop margins and positive-feedback loop gains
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

* filter copy a: s1 loop broken
ripa cmi inp_a 50
rina cmi inn_a 50
iba vdd ibias_a 100u
xbias_a ibias_a vbn_a vbp_a vbx_a vbfp_a vbl_a vref_a vrl_a vdd vss bias
xtune_a ctune0 ctune1 ctune2 rtune0 rtune1 rtune2 ct0_a ct1_a ct2_a rt0_a rt1_a rt2_a rtb0_a rtb1_a rtb2_a vdd vss tunedrv
xs1_a inp_a inn_a o1p_a o1n_a xp_a xn_a cmp_a cmn_a ct0_a ct1_a ct2_a rt0_a rt1_a rt2_a rtb0_a rtb1_a rtb2_a ibias_a vbn_a vbp_a vbx_a vbl_a vref_a vrl_a vdd vss sec1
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
* series source and shunt current source in each sensing line
vmpa o1p_a jp_a 0
vvpa cmp_a jp_a dc 0 ac 1
iipa 0 jp_a dc 0 ac 0
vmna o1n_a jn_a 0
vvna cmn_a jn_a dc 0 ac 1
iina 0 jn_a dc 0 ac 0

* filter copy b: s2 loop broken
ripb cmi inp_b 50
rinb cmi inn_b 50
ibb vdd ibias_b 100u
xbias_b ibias_b vbn_b vbp_b vbx_b vbfp_b vbl_b vref_b vrl_b vdd vss bias
xtune_b ctune0 ctune1 ctune2 rtune0 rtune1 rtune2 ct0_b ct1_b ct2_b rt0_b rt1_b rt2_b rtb0_b rtb1_b rtb2_b vdd vss tunedrv
xs1_b inp_b inn_b o1p_b o1n_b xp_b xn_b o1p_b o1n_b ct0_b ct1_b ct2_b rt0_b rt1_b rt2_b rtb0_b rtb1_b rtb2_b ibias_b vbn_b vbp_b vbx_b vbl_b vref_b vrl_b vdd vss sec1
xs2_b o1p_b o1n_b o2p_b o2n_b cmp_b cmn_b ct0_b ct1_b ct2_b rt0_b rt1_b rt2_b rtb0_b rtb1_b rtb2_b ibias_b vbn_b vbp_b vbx_b vbl_b vref_b vrl_b vdd vss sec2
xs3_b o2p_b o2n_b o3p_b o3n_b o3p_b o3n_b ct0_b ct1_b ct2_b rt0_b rt1_b rt2_b rtb0_b rtb1_b rtb2_b ibias_b vbn_b vbp_b vbx_b vbl_b vref_b vrl_b vdd vss sec3
xs4_b o3p_b o3n_b o4p_b o4n_b o4p_b o4n_b ct0_b ct1_b ct2_b rt0_b rt1_b rt2_b rtb0_b rtb1_b rtb2_b ibias_b vbn_b vbp_b vbx_b vbl_b vref_b vrl_b vdd vss sec4
.nodeset v(xs4_b.x1p)=0.2 v(xs4_b.n1p)=0.6 v(xs4_b.b1p)=0.26 v(xs4_b.x3p)=0.21 v(xs4_b.n2p)=0.69 v(o4p_b)=0.29 v(xs4_b.g1p)=0.74 v(xs4_b.g3p)=0.74 v(xs4_b.x1n)=0.2 v(xs4_b.n1n)=0.6 v(xs4_b.b1n)=0.26 v(xs4_b.x3n)=0.21 v(xs4_b.n2n)=0.69 v(o4n_b)=0.29 v(xs4_b.g1n)=0.74 v(xs4_b.g3n)=0.74 v(xs4_b.e)=0.3
xob_b o4n_b o4p_b outp_b outn_b obcm_b obcm_b ibias_b vref_b vdd vss outbuf
xsv_b outp_b outn_b xp_b xn_b vbp_b vdd vss servo
clpb outp_b 0 1p
clnb outn_b 0 1p
rlpb outp_b 0 10k
rlnb outn_b 0 10k
* series source and shunt current source in each sensing line
vmpb o2p_b jp_b 0
vvpb cmp_b jp_b dc 0 ac 1
iipb 0 jp_b dc 0 ac 0
vmnb o2n_b jn_b 0
vvnb cmn_b jn_b dc 0 ac 1
iinb 0 jn_b dc 0 ac 0

* filter copy c: s3 loop broken
ripc cmi inp_c 50
rinc cmi inn_c 50
ibc vdd ibias_c 100u
xbias_c ibias_c vbn_c vbp_c vbx_c vbfp_c vbl_c vref_c vrl_c vdd vss bias
xtune_c ctune0 ctune1 ctune2 rtune0 rtune1 rtune2 ct0_c ct1_c ct2_c rt0_c rt1_c rt2_c rtb0_c rtb1_c rtb2_c vdd vss tunedrv
xs1_c inp_c inn_c o1p_c o1n_c xp_c xn_c o1p_c o1n_c ct0_c ct1_c ct2_c rt0_c rt1_c rt2_c rtb0_c rtb1_c rtb2_c ibias_c vbn_c vbp_c vbx_c vbl_c vref_c vrl_c vdd vss sec1
xs2_c o1p_c o1n_c o2p_c o2n_c o2p_c o2n_c ct0_c ct1_c ct2_c rt0_c rt1_c rt2_c rtb0_c rtb1_c rtb2_c ibias_c vbn_c vbp_c vbx_c vbl_c vref_c vrl_c vdd vss sec2
xs3_c o2p_c o2n_c o3p_c o3n_c cmp_c cmn_c ct0_c ct1_c ct2_c rt0_c rt1_c rt2_c rtb0_c rtb1_c rtb2_c ibias_c vbn_c vbp_c vbx_c vbl_c vref_c vrl_c vdd vss sec3
xs4_c o3p_c o3n_c o4p_c o4n_c o4p_c o4n_c ct0_c ct1_c ct2_c rt0_c rt1_c rt2_c rtb0_c rtb1_c rtb2_c ibias_c vbn_c vbp_c vbx_c vbl_c vref_c vrl_c vdd vss sec4
.nodeset v(xs4_c.x1p)=0.2 v(xs4_c.n1p)=0.6 v(xs4_c.b1p)=0.26 v(xs4_c.x3p)=0.21 v(xs4_c.n2p)=0.69 v(o4p_c)=0.29 v(xs4_c.g1p)=0.74 v(xs4_c.g3p)=0.74 v(xs4_c.x1n)=0.2 v(xs4_c.n1n)=0.6 v(xs4_c.b1n)=0.26 v(xs4_c.x3n)=0.21 v(xs4_c.n2n)=0.69 v(o4n_c)=0.29 v(xs4_c.g1n)=0.74 v(xs4_c.g3n)=0.74 v(xs4_c.e)=0.3
xob_c o4n_c o4p_c outp_c outn_c obcm_c obcm_c ibias_c vref_c vdd vss outbuf
xsv_c outp_c outn_c xp_c xn_c vbp_c vdd vss servo
clpc outp_c 0 1p
clnc outn_c 0 1p
rlpc outp_c 0 10k
rlnc outn_c 0 10k
* series source and shunt current source in each sensing line
vmpc o3p_c jp_c 0
vvpc cmp_c jp_c dc 0 ac 1
iipc 0 jp_c dc 0 ac 0
vmnc o3n_c jn_c 0
vvnc cmn_c jn_c dc 0 ac 1
iinc 0 jn_c dc 0 ac 0

* filter copy d: s4 loop broken
ripd cmi inp_d 50
rind cmi inn_d 50
ibd vdd ibias_d 100u
xbias_d ibias_d vbn_d vbp_d vbx_d vbfp_d vbl_d vref_d vrl_d vdd vss bias
xtune_d ctune0 ctune1 ctune2 rtune0 rtune1 rtune2 ct0_d ct1_d ct2_d rt0_d rt1_d rt2_d rtb0_d rtb1_d rtb2_d vdd vss tunedrv
xs1_d inp_d inn_d o1p_d o1n_d xp_d xn_d o1p_d o1n_d ct0_d ct1_d ct2_d rt0_d rt1_d rt2_d rtb0_d rtb1_d rtb2_d ibias_d vbn_d vbp_d vbx_d vbl_d vref_d vrl_d vdd vss sec1
xs2_d o1p_d o1n_d o2p_d o2n_d o2p_d o2n_d ct0_d ct1_d ct2_d rt0_d rt1_d rt2_d rtb0_d rtb1_d rtb2_d ibias_d vbn_d vbp_d vbx_d vbl_d vref_d vrl_d vdd vss sec2
xs3_d o2p_d o2n_d o3p_d o3n_d o3p_d o3n_d ct0_d ct1_d ct2_d rt0_d rt1_d rt2_d rtb0_d rtb1_d rtb2_d ibias_d vbn_d vbp_d vbx_d vbl_d vref_d vrl_d vdd vss sec3
xs4_d o3p_d o3n_d o4p_d o4n_d cmp_d cmn_d ct0_d ct1_d ct2_d rt0_d rt1_d rt2_d rtb0_d rtb1_d rtb2_d ibias_d vbn_d vbp_d vbx_d vbl_d vref_d vrl_d vdd vss sec4
.nodeset v(xs4_d.x1p)=0.2 v(xs4_d.n1p)=0.6 v(xs4_d.b1p)=0.26 v(xs4_d.x3p)=0.21 v(xs4_d.n2p)=0.69 v(o4p_d)=0.29 v(xs4_d.g1p)=0.74 v(xs4_d.g3p)=0.74 v(xs4_d.x1n)=0.2 v(xs4_d.n1n)=0.6 v(xs4_d.b1n)=0.26 v(xs4_d.x3n)=0.21 v(xs4_d.n2n)=0.69 v(o4n_d)=0.29 v(xs4_d.g1n)=0.74 v(xs4_d.g3n)=0.74 v(xs4_d.e)=0.3
xob_d o4n_d o4p_d outp_d outn_d obcm_d obcm_d ibias_d vref_d vdd vss outbuf
xsv_d outp_d outn_d xp_d xn_d vbp_d vdd vss servo
clpd outp_d 0 1p
clnd outn_d 0 1p
rlpd outp_d 0 10k
rlnd outn_d 0 10k
* series source and shunt current source in each sensing line
vmpd o4p_d jp_d 0
vvpd cmp_d jp_d dc 0 ac 1
iipd 0 jp_d dc 0 ac 0
vmnd o4n_d jn_d 0
vvnd cmn_d jn_d dc 0 ac 1
iind 0 jn_d dc 0 ac 0

* filter copy e: servo loop broken
ripe cmi inp_e 50
rine cmi inn_e 50
ibe vdd ibias_e 100u
xbias_e ibias_e vbn_e vbp_e vbx_e vbfp_e vbl_e vref_e vrl_e vdd vss bias
xtune_e ctune0 ctune1 ctune2 rtune0 rtune1 rtune2 ct0_e ct1_e ct2_e rt0_e rt1_e rt2_e rtb0_e rtb1_e rtb2_e vdd vss tunedrv
xs1_e inp_e inn_e o1p_e o1n_e xp_e xn_e o1p_e o1n_e ct0_e ct1_e ct2_e rt0_e rt1_e rt2_e rtb0_e rtb1_e rtb2_e ibias_e vbn_e vbp_e vbx_e vbl_e vref_e vrl_e vdd vss sec1
xs2_e o1p_e o1n_e o2p_e o2n_e o2p_e o2n_e ct0_e ct1_e ct2_e rt0_e rt1_e rt2_e rtb0_e rtb1_e rtb2_e ibias_e vbn_e vbp_e vbx_e vbl_e vref_e vrl_e vdd vss sec2
xs3_e o2p_e o2n_e o3p_e o3n_e o3p_e o3n_e ct0_e ct1_e ct2_e rt0_e rt1_e rt2_e rtb0_e rtb1_e rtb2_e ibias_e vbn_e vbp_e vbx_e vbl_e vref_e vrl_e vdd vss sec3
xs4_e o3p_e o3n_e o4p_e o4n_e o4p_e o4n_e ct0_e ct1_e ct2_e rt0_e rt1_e rt2_e rtb0_e rtb1_e rtb2_e ibias_e vbn_e vbp_e vbx_e vbl_e vref_e vrl_e vdd vss sec4
.nodeset v(xs4_e.x1p)=0.2 v(xs4_e.n1p)=0.6 v(xs4_e.b1p)=0.26 v(xs4_e.x3p)=0.21 v(xs4_e.n2p)=0.69 v(o4p_e)=0.29 v(xs4_e.g1p)=0.74 v(xs4_e.g3p)=0.74 v(xs4_e.x1n)=0.2 v(xs4_e.n1n)=0.6 v(xs4_e.b1n)=0.26 v(xs4_e.x3n)=0.21 v(xs4_e.n2n)=0.69 v(o4n_e)=0.29 v(xs4_e.g1n)=0.74 v(xs4_e.g3n)=0.74 v(xs4_e.e)=0.3
xob_e o4n_e o4p_e outp_e outn_e obcm_e obcm_e ibias_e vref_e vdd vss outbuf
xsv_e sp_e sn_e xp_e xn_e vbp_e vdd vss servo
clpe outp_e 0 1p
clne outn_e 0 1p
rlpe outp_e 0 10k
rlne outn_e 0 10k
* series source and shunt current source in each sensing line, in antiphase
vmpe outp_e jp_e 0
vvpe sp_e jp_e dc 0 ac 0.5
iipe 0 jp_e dc 0 ac 0
vmne outn_e jn_e 0
vvne sn_e jn_e dc 0 ac 0.5 180
iine 0 jn_e dc 0 ac 0 180

* filter copy f: outbuf loop broken
ripf cmi inp_f 50
rinf cmi inn_f 50
ibf vdd ibias_f 100u
xbias_f ibias_f vbn_f vbp_f vbx_f vbfp_f vbl_f vref_f vrl_f vdd vss bias
xtune_f ctune0 ctune1 ctune2 rtune0 rtune1 rtune2 ct0_f ct1_f ct2_f rt0_f rt1_f rt2_f rtb0_f rtb1_f rtb2_f vdd vss tunedrv
xs1_f inp_f inn_f o1p_f o1n_f xp_f xn_f o1p_f o1n_f ct0_f ct1_f ct2_f rt0_f rt1_f rt2_f rtb0_f rtb1_f rtb2_f ibias_f vbn_f vbp_f vbx_f vbl_f vref_f vrl_f vdd vss sec1
xs2_f o1p_f o1n_f o2p_f o2n_f o2p_f o2n_f ct0_f ct1_f ct2_f rt0_f rt1_f rt2_f rtb0_f rtb1_f rtb2_f ibias_f vbn_f vbp_f vbx_f vbl_f vref_f vrl_f vdd vss sec2
xs3_f o2p_f o2n_f o3p_f o3n_f o3p_f o3n_f ct0_f ct1_f ct2_f rt0_f rt1_f rt2_f rtb0_f rtb1_f rtb2_f ibias_f vbn_f vbp_f vbx_f vbl_f vref_f vrl_f vdd vss sec3
xs4_f o3p_f o3n_f o4p_f o4n_f o4p_f o4n_f ct0_f ct1_f ct2_f rt0_f rt1_f rt2_f rtb0_f rtb1_f rtb2_f ibias_f vbn_f vbp_f vbx_f vbl_f vref_f vrl_f vdd vss sec4
.nodeset v(xs4_f.x1p)=0.2 v(xs4_f.n1p)=0.6 v(xs4_f.b1p)=0.26 v(xs4_f.x3p)=0.21 v(xs4_f.n2p)=0.69 v(o4p_f)=0.29 v(xs4_f.g1p)=0.74 v(xs4_f.g3p)=0.74 v(xs4_f.x1n)=0.2 v(xs4_f.n1n)=0.6 v(xs4_f.b1n)=0.26 v(xs4_f.x3n)=0.21 v(xs4_f.n2n)=0.69 v(o4n_f)=0.29 v(xs4_f.g1n)=0.74 v(xs4_f.g3n)=0.74 v(xs4_f.e)=0.3
xob_f o4n_f o4p_f outp_f outn_f cms_f cmr_f ibias_f vref_f vdd vss outbuf
xsv_f outp_f outn_f xp_f xn_f vbp_f vdd vss servo
clpf outp_f 0 1p
clnf outn_f 0 1p
rlpf outp_f 0 10k
rlnf outn_f 0 10k
* series source and shunt current source between the halved pins and the amplifier
vmpf cms_f jp_f 0
vvpf cmr_f jp_f dc 0 ac 1
iipf 0 jp_f dc 0 ac 0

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
* copy each transconductor's X current and output level from filter copy a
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

* run the series-voltage injection
ac dec 20 1 10g
set vrun = $curplot

* keep Tv = -v(driver side)/v(load side) of each loop
let tv_a = -(v(jp_a) + v(jn_a))/(v(cmp_a) + v(cmn_a))
let tv_b = -(v(jp_b) + v(jn_b))/(v(cmp_b) + v(cmn_b))
let tv_c = -(v(jp_c) + v(jn_c))/(v(cmp_c) + v(cmn_c))
let tv_d = -(v(jp_d) + v(jn_d))/(v(cmp_d) + v(cmn_d))
let tv_e = -(v(jp_e) - v(jn_e))/(v(sp_e) - v(sn_e))
let tv_f = -v(jp_f)/v(cmr_f)
let tvpf_p1 = -v(pf_p1)/v(g_p1)
let tvpf_p2 = -v(pf_p2)/v(g_p2)
let tvpf_p3 = -v(pf_p3)/v(g_p3)
let tvpf_p4 = -v(pf_p4)/v(g_p4)
let tvpf_p5 = -v(pf_p5)/v(g_p5)
let tvpf_p6 = -v(pf_p6)/v(g_p6)
let tvpf_p7 = -v(pf_p7)/v(g_p7)

* run the shunt-current injection
alter @vvpa[acmag] = 0
alter @vvna[acmag] = 0
alter @iipa[acmag] = 1
alter @iina[acmag] = 1
alter @vvpb[acmag] = 0
alter @vvnb[acmag] = 0
alter @iipb[acmag] = 1
alter @iinb[acmag] = 1
alter @vvpc[acmag] = 0
alter @vvnc[acmag] = 0
alter @iipc[acmag] = 1
alter @iinc[acmag] = 1
alter @vvpd[acmag] = 0
alter @vvnd[acmag] = 0
alter @iipd[acmag] = 1
alter @iind[acmag] = 1
alter @vvpe[acmag] = 0
alter @vvne[acmag] = 0
alter @iipe[acmag] = 0.5
alter @iine[acmag] = 0.5
alter @vvpf[acmag] = 0
alter @iipf[acmag] = 1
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


* keep Ti = -i(out of the driver)/i(into the load) of each loop
let ti_a = (i(vmpa) + i(vmna))/(i(vvpa) + i(vvna))
let ti_b = (i(vmpb) + i(vmnb))/(i(vvpb) + i(vvnb))
let ti_c = (i(vmpc) + i(vmnc))/(i(vvpc) + i(vvnc))
let ti_d = (i(vmpd) + i(vmnd))/(i(vvpd) + i(vvnd))
let ti_e = (i(vmpe) - i(vmne))/(i(vvpe) - i(vvne))
let ti_f = i(vmpf)/i(vvpf)

* combine the injections into L, with the closed loop 1/(1 + L)
* take 180 + phase at the worst unity-gain crossing
* a phase above 45 degrees at 1 Hz is positive feedback, so it is moved down by 360
* a loop with no crossing does not regulate, and reads 0
foreach k a b c d e f
  let tv = {$vrun}.tv_$k
  let ti = ti_$k
  let lg = (tv*ti - 1)/(tv + ti + 2)
  let mg = mag(lg)
  let ph = cph(lg)*180/pi
  if ph[0] > 45
    let ph = ph - 360
  end
  let n = length(mg)
  let m0 = mg[0,n-2]
  let m1 = mg[1,n-1]
  let p0 = ph[0,n-2]
  let p1 = ph[1,n-1]
  let cross = ((m0 - 1)*(m1 - 1) le 0)*(m0 ne m1)
  let t = db(m0)/(db(m0) - db(m1) + (m0 eq m1))
  let p = 180 + p0 + t*(p1 - p0)
  let pm = vecmin(p*cross + 1000*(1 - cross))
  if pm > 999
    let pm = 0
  end
  echo "loop $k"
  echo "pm_deg = $&pm"
end
.endc
.end
