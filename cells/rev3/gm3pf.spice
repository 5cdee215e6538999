* gm3pf: inverting positive-feedback common-gate half
.subckt gm3pf x out pf g vbn vbp vbx vrl vdd vss
* common-gate device
xm1 d1 g x vss sg13_lv_nmos w=28u l=0.13u ng=7

* fold: PMOS diode and 1:1 mirror into node 2 from above
* 120/0.26 at 1.2 to 2.4 uA/um: 50 mV less Vdsat than 40u at the 7-core-current fold,
* which ss_hot's high peak needs; l=0.26u for output resistance; costs about 10 degrees
* at 205 MHz over the 40u mirror (d1's pole)
xp2 d1 d1 vdd vdd sg13_lv_pmos w=120u l=0.26u ng=24
xp3 c3 d1 vdd vdd sg13_lv_pmos w=120u l=0.26u ng=24
* low-voltage cascode of the mirror output: 0.35 um for gm ro (node 2 over 300 kohm at
* ss_cold_bcs), 200u for its Vdsat under ss_hot's high peak; about 20 fF more than 160/0.26
xp6 out vbc c3 vdd sg13_lv_pmos w=200u l=0.35u ng=40
* wide-swing gate: one diode at about 1/110 of the cascode's W/L on about 1/7 of its
* current, so the overdrive difference puts xp3 near Vdsat + 50 to 100 mV; no replica of
* xp3 under it; 0.26 um shares the cascode's spread across the hot and cold corners best
xp7 vbc vbc vdd vdd sg13_lv_pmos w=1.27u l=0.26u ng=1
* its current: a constant-gm copy from the vbx line, about 28 uA at tt
xm9 vbc vbx vss vss sg13_lv_nmos w=20u l=1u ng=2
* holds the gate still against node 2's swing through xp6's overlap
xc7 vbc vdd cap_cmim w=14u l=14u

* one eighth of the fold current fed back to the gate node
xp4 pf d1 vdd vdd sg13_lv_pmos w=15u l=0.26u ng=3

* gate node as in gm1pf: diode plus 1.5 core currents, so T0 = gm1/(8 gm5)
xp5 g vbp vdd vdd sg13_lv_pmos w=12u l=1u ng=2
xm5 g g vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1

* X sink on the constant-gm line: the common-gate current (7 core currents) plus
* 0.84 of one for R3, about 50 mV over R3 from B1's output to X
xm6 x vbx vss vss sg13_lv_nmos w=329u l=1u ng=47

* node-2 sink on the constant-gm line like the fold, sized to the current the cascoded
* mirror delivers (0.91 of the common-gate current at tt, R3 then carries 20 uA)
xm7 s7 vbx vss vss sg13_lv_nmos w=266u l=1u ng=38
* its cascode, short and wide for a low Vdsat under node 2's low peak (ff_hot_low);
* 80u is the balance of that margin against node 2's capacitance
xm8 out vbcn s7 vss sg13_lv_nmos w=80u l=0.26u ng=16
* regulated cascode: a plain NMOS cascode gives only 100 to 150 kohm here (lv NMOS
* gm/gds near 20), so xm10 holds xm7's drain at one Vgs and drives xm8's gate;
* 1.5 um for a lower Vt, so vbcn leaves xp8 its margin at ss_cold_bcs
xm10 vbcn s7 vss vss sg13_lv_nmos w=11u l=1.5u ng=1
* xm10's load from the constant-gm PMOS line; 0.5 um for a lower Vdsat under vbcn
xp8 vbcn vbp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
* dominant pole of the regulation loop, which keeps node 2's conductance positive
xc10 vbcn vss cap_cmim w=14u l=14u
.ends gm3pf
