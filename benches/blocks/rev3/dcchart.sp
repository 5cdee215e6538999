* dcchart: DC levels of every section and Vds - Vdsat of every MOS device
* inputs at 0.60 V common mode through 50 ohm a side; codes 3'b011 and 3'b100
.include header.sp
vdd vdd 0 {vdd}
vss vss 0 0
vcm cmi 0 0.6
rsp cmi inp 50
rsn cmi inn 50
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
set num_threads=1
set width=400
op
echo "levels"
print inp xdut.xp xdut.vrl xdut.o1p
print xdut.xs2.x1p xdut.xs2.n1p xdut.xs2.b1p xdut.xs2.x3p xdut.xs2.n2p xdut.o2p
print xdut.xs3.x1p xdut.xs3.n1p xdut.xs3.b1p xdut.xs3.x3p xdut.xs3.n2p xdut.o3p
print xdut.xs4.x1p xdut.xs4.n1p xdut.xs4.b1p xdut.xs4.x3p xdut.xs4.n2p xdut.o4p
print outp outn
print xdut.vbn xdut.vbp xdut.vbx xdut.vbl xdut.vref xdut.vrl xdut.vbs2 xdut.vbs3 xdut.vbs4
echo "currents"
print @n.xdut.xs1.xgp.xm1.nsg13_lv_nmos[ids]
print @n.xdut.xs2.xhp.xg1.xm1.nsg13_lv_nmos[ids]
print @n.xdut.xs2.xhp.xg3.xm1.nsg13_lv_nmos[ids]
print @n.xdut.xs4.xhp.xg1.xm1.nsg13_lv_nmos[ids]
print @n.xdut.xs4.xhp.xg3.xm1.nsg13_lv_nmos[ids]
print @n.xdut.xs2.xhp.xb1.xm1.nsg13_lv_nmos[ids]
print @n.xdut.xs2.xhp.xb2.xm1.nsg13_lv_nmos[ids]
print @n.xdut.xs2.xlp.nsg13_lv_pmos[ids]
print @n.xdut.xs1.xm4.nsg13_lv_nmos[ids]
print -i(vdd)
echo "devices"
show all : ids vgs vds vdss vth
.endc
.end
