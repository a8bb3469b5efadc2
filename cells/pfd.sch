v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================== pfd.sch : tristate TSPC PFD with lock window ====================} -400 -560 0 0 0.4 0.4 {}
C {ipin.sym} -400 -460 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -430 0 0 {name=p2 lab=div}
C {opin.sym} -400 -400 0 0 {name=p3 lab=up}
C {opin.sym} -400 -370 0 0 {name=p4 lab=upb}
C {opin.sym} -400 -340 0 0 {name=p5 lab=dn}
C {opin.sym} -400 -310 0 0 {name=p6 lab=dnb}
C {opin.sym} -400 -280 0 0 {name=p7 lab=win}
C {iopin.sym} -400 -250 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p9 lab=vss}
C {pfet.sym} 0 10 0 0 {name=Nupr model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -20 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 10 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 20 40 0 1 {name=l3 lab=xu_a}
C {lab_pin.sym} 20 10 0 1 {name=l4 lab=vdd}
T {precharge stack, doubled for the series pair} -60 55 0 0 0.18 0.18 {}
C {pfet.sym} 420 10 0 0 {name=Nupc model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 -20 0 1 {name=l5 lab=xu_a}
C {lab_pin.sym} 400 10 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 440 40 0 1 {name=l7 lab=xu}
C {lab_pin.sym} 440 10 0 1 {name=l8 lab=vdd}
T {clock device, light load on ref} 360 55 0 0 0.18 0.18 {}
C {nfet.sym} 840 10 0 0 {name=Nunr model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 -20 0 1 {name=l9 lab=xu}
C {lab_pin.sym} 820 10 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 860 40 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 860 10 0 1 {name=l12 lab=vss}
T {reset pull-down, fast against the precharge} 780 55 0 0 0.18 0.18 {}
C {pfet.sym} 1260 10 0 0 {name=Nupx model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 -20 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1240 10 0 0 {name=l14 lab=xu}
C {lab_pin.sym} 1280 40 0 1 {name=l15 lab=ybu}
C {lab_pin.sym} 1280 10 0 1 {name=l16 lab=vdd}
T {restores the output at reset} 1200 55 0 0 0.18 0.18 {}
C {nfet.sym} 1680 10 0 0 {name=Nunx model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1700 -20 0 1 {name=l17 lab=ybu}
C {lab_pin.sym} 1660 10 0 0 {name=l18 lab=xu}
C {lab_pin.sym} 1700 40 0 1 {name=l19 lab=ybu_m}
C {lab_pin.sym} 1700 10 0 1 {name=l20 lab=vss}
T {evaluate stack, three fins for a sharp edge} 1620 55 0 0 0.18 0.18 {}
C {nfet.sym} 2100 10 0 0 {name=Nunc model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2120 -20 0 1 {name=l21 lab=ybu_m}
C {lab_pin.sym} 2080 10 0 0 {name=l22 lab=ref}
C {lab_pin.sym} 2120 40 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2120 10 0 1 {name=l24 lab=vss}
T {clock device, light load on ref} 2040 55 0 0 0.18 0.18 {}
C {pfet.sym} 0 210 0 0 {name=Niu1p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 180 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 210 0 0 {name=l26 lab=ybu}
C {lab_pin.sym} 20 240 0 1 {name=l27 lab=up}
C {lab_pin.sym} 20 210 0 1 {name=l28 lab=vdd}
T {drives the pump switches} -60 255 0 0 0.18 0.18 {}
C {nfet.sym} 420 210 0 0 {name=Niu1n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 440 180 0 1 {name=l29 lab=up}
C {lab_pin.sym} 400 210 0 0 {name=l30 lab=ybu}
C {lab_pin.sym} 440 240 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 440 210 0 1 {name=l32 lab=vss}
T {drives the pump switches} 360 255 0 0 0.18 0.18 {}
C {pfet.sym} 840 210 0 0 {name=Niu2p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 860 180 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 820 210 0 0 {name=l34 lab=up}
C {lab_pin.sym} 860 240 0 1 {name=l35 lab=upb}
C {lab_pin.sym} 860 210 0 1 {name=l36 lab=vdd}
T {drives the pump switches} 780 255 0 0 0.18 0.18 {}
C {nfet.sym} 1260 210 0 0 {name=Niu2n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1280 180 0 1 {name=l37 lab=upb}
C {lab_pin.sym} 1240 210 0 0 {name=l38 lab=up}
C {lab_pin.sym} 1280 240 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1280 210 0 1 {name=l40 lab=vss}
T {drives the pump switches} 1200 255 0 0 0.18 0.18 {}
C {pfet.sym} 1680 210 0 0 {name=Ndpr model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1700 180 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1660 210 0 0 {name=l42 lab=rst}
C {lab_pin.sym} 1700 240 0 1 {name=l43 lab=xd_a}
C {lab_pin.sym} 1700 210 0 1 {name=l44 lab=vdd}
T {precharge stack, doubled for the series pair} 1620 255 0 0 0.18 0.18 {}
C {pfet.sym} 2100 210 0 0 {name=Ndpc model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 180 0 1 {name=l45 lab=xd_a}
C {lab_pin.sym} 2080 210 0 0 {name=l46 lab=div}
C {lab_pin.sym} 2120 240 0 1 {name=l47 lab=xd}
C {lab_pin.sym} 2120 210 0 1 {name=l48 lab=vdd}
T {clock device, light load on div} 2040 255 0 0 0.18 0.18 {}
C {nfet.sym} 0 410 0 0 {name=Ndnr model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 380 0 1 {name=l49 lab=xd}
C {lab_pin.sym} -20 410 0 0 {name=l50 lab=rst}
C {lab_pin.sym} 20 440 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 410 0 1 {name=l52 lab=vss}
T {reset pull-down, fast against the precharge} -60 455 0 0 0.18 0.18 {}
C {pfet.sym} 420 410 0 0 {name=Ndpx model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 380 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 400 410 0 0 {name=l54 lab=xd}
C {lab_pin.sym} 440 440 0 1 {name=l55 lab=ybd}
C {lab_pin.sym} 440 410 0 1 {name=l56 lab=vdd}
T {restores the output at reset} 360 455 0 0 0.18 0.18 {}
C {nfet.sym} 840 410 0 0 {name=Ndnx model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 860 380 0 1 {name=l57 lab=ybd}
C {lab_pin.sym} 820 410 0 0 {name=l58 lab=xd}
C {lab_pin.sym} 860 440 0 1 {name=l59 lab=ybd_m}
C {lab_pin.sym} 860 410 0 1 {name=l60 lab=vss}
T {evaluate stack, three fins for a sharp edge} 780 455 0 0 0.18 0.18 {}
C {nfet.sym} 1260 410 0 0 {name=Ndnc model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1280 380 0 1 {name=l61 lab=ybd_m}
C {lab_pin.sym} 1240 410 0 0 {name=l62 lab=div}
C {lab_pin.sym} 1280 440 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1280 410 0 1 {name=l64 lab=vss}
T {clock device, light load on div} 1200 455 0 0 0.18 0.18 {}
C {pfet.sym} 1680 410 0 0 {name=Nid1p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1700 380 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1660 410 0 0 {name=l66 lab=ybd}
C {lab_pin.sym} 1700 440 0 1 {name=l67 lab=dn}
C {lab_pin.sym} 1700 410 0 1 {name=l68 lab=vdd}
T {drives the pump switches} 1620 455 0 0 0.18 0.18 {}
C {nfet.sym} 2100 410 0 0 {name=Nid1n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2120 380 0 1 {name=l69 lab=dn}
C {lab_pin.sym} 2080 410 0 0 {name=l70 lab=ybd}
C {lab_pin.sym} 2120 440 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2120 410 0 1 {name=l72 lab=vss}
T {drives the pump switches} 2040 455 0 0 0.18 0.18 {}
C {pfet.sym} 0 610 0 0 {name=Nid2p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 580 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} -20 610 0 0 {name=l74 lab=dn}
C {lab_pin.sym} 20 640 0 1 {name=l75 lab=dnb}
C {lab_pin.sym} 20 610 0 1 {name=l76 lab=vdd}
T {drives the pump switches} -60 655 0 0 0.18 0.18 {}
C {nfet.sym} 420 610 0 0 {name=Nid2n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 440 580 0 1 {name=l77 lab=dnb}
C {lab_pin.sym} 400 610 0 0 {name=l78 lab=dn}
C {lab_pin.sym} 440 640 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 440 610 0 1 {name=l80 lab=vss}
T {drives the pump switches} 360 655 0 0 0.18 0.18 {}
C {pfet.sym} 840 610 0 0 {name=Nrapa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 580 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 820 610 0 0 {name=l82 lab=up}
C {lab_pin.sym} 860 640 0 1 {name=l83 lab=both_b}
C {lab_pin.sym} 860 610 0 1 {name=l84 lab=vdd}
T {two fins, since four loaded up and dn and cut the gain near zero at ff} 780 655 0 0 0.18 0.18 {}
C {pfet.sym} 1260 610 0 0 {name=Nrapb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 580 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1240 610 0 0 {name=l86 lab=dn}
C {lab_pin.sym} 1280 640 0 1 {name=l87 lab=both_b}
C {lab_pin.sym} 1280 610 0 1 {name=l88 lab=vdd}
T {two fins, since four loaded up and dn and cut the gain near zero at ff} 1200 655 0 0 0.18 0.18 {}
C {nfet.sym} 1680 610 0 0 {name=Nrana model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 1700 580 0 1 {name=l89 lab=both_b}
C {lab_pin.sym} 1660 610 0 0 {name=l90 lab=up}
C {lab_pin.sym} 1700 640 0 1 {name=l91 lab=ra_m}
C {lab_pin.sym} 1700 610 0 1 {name=l92 lab=vss}
T {series pair of five fins, sets the reset delay into the 56-fin gate} 1620 655 0 0 0.18 0.18 {}
C {nfet.sym} 2100 610 0 0 {name=Nranb model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 2120 580 0 1 {name=l93 lab=ra_m}
C {lab_pin.sym} 2080 610 0 0 {name=l94 lab=dn}
C {lab_pin.sym} 2120 640 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2120 610 0 1 {name=l96 lab=vss}
T {series pair of five fins, sets the reset delay into the 56-fin gate} 2040 655 0 0 0.18 0.18 {}
C {pfet.sym} 0 810 0 0 {name=Nrdp model=pmos_lvt l=40n nfin=56}
C {lab_pin.sym} 20 780 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} -20 810 0 0 {name=l98 lab=both_b}
C {lab_pin.sym} 20 840 0 1 {name=l99 lab=rst}
C {lab_pin.sym} 20 810 0 1 {name=l100 lab=vdd}
T {56 fins of gate set the reset delay, far above the wire load. 55 and 57 fins stopped the operating point of the reset deck at tt (failures note 1.100)} -60 855 0 0 0.18 0.18 {}
C {nfet.sym} 420 810 0 0 {name=Nrdn model=nmos_lvt l=40n nfin=56}
C {lab_pin.sym} 440 780 0 1 {name=l101 lab=rst}
C {lab_pin.sym} 400 810 0 0 {name=l102 lab=both_b}
C {lab_pin.sym} 440 840 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 440 810 0 1 {name=l104 lab=vss}
T {56 fins of gate set the reset delay, far above the wire load. 55 and 57 fins stopped the operating point of the reset deck at tt (failures note 1.100)} 360 855 0 0 0.18 0.18 {}
C {pfet.sym} 1680 1010 0 0 {name=Nxpa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1700 980 0 1 {name=l137 lab=xnor_a}
C {lab_pin.sym} 1660 1010 0 0 {name=l138 lab=upb}
C {lab_pin.sym} 1700 1040 0 1 {name=l139 lab=xnor}
C {lab_pin.sym} 1700 1010 0 1 {name=l140 lab=vdd}
T {XNOR pull-up, series pair} 1620 1055 0 0 0.18 0.18 {}
C {pfet.sym} 2100 1010 0 0 {name=Nxpb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 980 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 2080 1010 0 0 {name=l142 lab=dnb}
C {lab_pin.sym} 2120 1040 0 1 {name=l143 lab=xnor_a}
C {lab_pin.sym} 2120 1010 0 1 {name=l144 lab=vdd}
T {XNOR pull-up, series pair} 2040 1055 0 0 0.18 0.18 {}
C {pfet.sym} 0 1210 0 0 {name=Nxpc model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1180 0 1 {name=l145 lab=xnor_b}
C {lab_pin.sym} -20 1210 0 0 {name=l146 lab=up}
C {lab_pin.sym} 20 1240 0 1 {name=l147 lab=xnor}
C {lab_pin.sym} 20 1210 0 1 {name=l148 lab=vdd}
T {XNOR pull-up, series pair} -60 1255 0 0 0.18 0.18 {}
C {pfet.sym} 420 1210 0 0 {name=Nxpd model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 1180 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 400 1210 0 0 {name=l150 lab=dn}
C {lab_pin.sym} 440 1240 0 1 {name=l151 lab=xnor_b}
C {lab_pin.sym} 440 1210 0 1 {name=l152 lab=vdd}
T {XNOR pull-up, series pair} 360 1255 0 0 0.18 0.18 {}
C {nfet.sym} 840 1210 0 0 {name=Nxna model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 1180 0 1 {name=l153 lab=xnor}
C {lab_pin.sym} 820 1210 0 0 {name=l154 lab=up}
C {lab_pin.sym} 860 1240 0 1 {name=l155 lab=xnor_c}
C {lab_pin.sym} 860 1210 0 1 {name=l156 lab=vss}
T {XNOR pull-down, series pair} 780 1255 0 0 0.18 0.18 {}
C {nfet.sym} 1260 1210 0 0 {name=Nxnb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 1180 0 1 {name=l157 lab=xnor_c}
C {lab_pin.sym} 1240 1210 0 0 {name=l158 lab=dnb}
C {lab_pin.sym} 1280 1240 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1280 1210 0 1 {name=l160 lab=vss}
T {XNOR pull-down, series pair} 1200 1255 0 0 0.18 0.18 {}
C {nfet.sym} 1680 1210 0 0 {name=Nxnc model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1700 1180 0 1 {name=l161 lab=xnor}
C {lab_pin.sym} 1660 1210 0 0 {name=l162 lab=upb}
C {lab_pin.sym} 1700 1240 0 1 {name=l163 lab=xnor_d}
C {lab_pin.sym} 1700 1210 0 1 {name=l164 lab=vss}
T {XNOR pull-down, series pair} 1620 1255 0 0 0.18 0.18 {}
C {nfet.sym} 2100 1210 0 0 {name=Nxnd model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 1180 0 1 {name=l165 lab=xnor_d}
C {lab_pin.sym} 2080 1210 0 0 {name=l166 lab=dn}
C {lab_pin.sym} 2120 1240 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2120 1210 0 1 {name=l168 lab=vss}
T {XNOR pull-down, series pair} 2040 1255 0 0 0.18 0.18 {}
C {pfet.sym} 0 1410 0 0 {name=Nxip model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1380 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} -20 1410 0 0 {name=l170 lab=xnor}
C {lab_pin.sym} 20 1440 0 1 {name=l171 lab=xor}
C {lab_pin.sym} 20 1410 0 1 {name=l172 lab=vdd}
T {logic inverter, minimum length} -60 1455 0 0 0.18 0.18 {}
C {nfet.sym} 420 1410 0 0 {name=Nxin model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 1380 0 1 {name=l173 lab=xor}
C {lab_pin.sym} 400 1410 0 0 {name=l174 lab=xnor}
C {lab_pin.sym} 440 1440 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 440 1410 0 1 {name=l176 lab=vss}
T {logic inverter, minimum length} 360 1455 0 0 0.18 0.18 {}
C {pfet.sym} 840 1410 0 0 {name=Nwd0p model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 860 1380 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 820 1410 0 0 {name=l178 lab=xor}
C {lab_pin.sym} 860 1440 0 1 {name=l179 lab=xd1}
C {lab_pin.sym} 860 1410 0 1 {name=l180 lab=vdd}
T {two fins, slow into the next stage's gate} 780 1455 0 0 0.18 0.18 {}
C {nfet.sym} 1260 1410 0 0 {name=Nwd0n model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1280 1380 0 1 {name=l181 lab=xd1}
C {lab_pin.sym} 1240 1410 0 0 {name=l182 lab=xor}
C {lab_pin.sym} 1280 1440 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1280 1410 0 1 {name=l184 lab=vss}
T {two fins, slow into the next stage's gate} 1200 1455 0 0 0.18 0.18 {}
C {pfet.sym} 1680 1410 0 0 {name=Nwd1p model=pmos_lvt l=40n nfin=20}
C {lab_pin.sym} 1700 1380 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 1660 1410 0 0 {name=l186 lab=xd1}
C {lab_pin.sym} 1700 1440 0 1 {name=l187 lab=xd2}
C {lab_pin.sym} 1700 1410 0 1 {name=l188 lab=vdd}
T {20 fins of gate set the delay, far above the wire load} 1620 1455 0 0 0.18 0.18 {}
C {nfet.sym} 2100 1410 0 0 {name=Nwd1n model=nmos_lvt l=40n nfin=20}
C {lab_pin.sym} 2120 1380 0 1 {name=l189 lab=xd2}
C {lab_pin.sym} 2080 1410 0 0 {name=l190 lab=xd1}
C {lab_pin.sym} 2120 1440 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 2120 1410 0 1 {name=l192 lab=vss}
T {20 fins of gate set the delay, far above the wire load} 2040 1455 0 0 0.18 0.18 {}
C {pfet.sym} 0 1610 0 0 {name=Nwd2p model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 20 1580 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} -20 1610 0 0 {name=l194 lab=xd2}
C {lab_pin.sym} 20 1640 0 1 {name=l195 lab=xd3}
C {lab_pin.sym} 20 1610 0 1 {name=l196 lab=vdd}
T {two fins, slow into the next stage's gate} -60 1655 0 0 0.18 0.18 {}
C {nfet.sym} 420 1610 0 0 {name=Nwd2n model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 440 1580 0 1 {name=l197 lab=xd3}
C {lab_pin.sym} 400 1610 0 0 {name=l198 lab=xd2}
C {lab_pin.sym} 440 1640 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 440 1610 0 1 {name=l200 lab=vss}
T {two fins, slow into the next stage's gate} 360 1655 0 0 0.18 0.18 {}
C {pfet.sym} 840 1610 0 0 {name=Nwd3p model=pmos_lvt l=40n nfin=20}
C {lab_pin.sym} 860 1580 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 820 1610 0 0 {name=l202 lab=xd3}
C {lab_pin.sym} 860 1640 0 1 {name=l203 lab=xor_late}
C {lab_pin.sym} 860 1610 0 1 {name=l204 lab=vdd}
T {20 fins of gate set the delay, far above the wire load} 780 1655 0 0 0.18 0.18 {}
C {nfet.sym} 1260 1610 0 0 {name=Nwd3n model=nmos_lvt l=40n nfin=20}
C {lab_pin.sym} 1280 1580 0 1 {name=l205 lab=xor_late}
C {lab_pin.sym} 1240 1610 0 0 {name=l206 lab=xd3}
C {lab_pin.sym} 1280 1640 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1280 1610 0 1 {name=l208 lab=vss}
T {20 fins of gate set the delay, far above the wire load} 1200 1655 0 0 0.18 0.18 {}
C {pfet.sym} 1680 1610 0 0 {name=Nfckp model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1700 1580 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 1660 1610 0 0 {name=l210 lab=ref}
C {lab_pin.sym} 1700 1640 0 1 {name=l211 lab=refb}
C {lab_pin.sym} 1700 1610 0 1 {name=l212 lab=vdd}
T {sized so that ref keeps the edge it had before and the gain near zero holds} 1620 1655 0 0 0.18 0.18 {}
C {nfet.sym} 2100 1610 0 0 {name=Nfckn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2120 1580 0 1 {name=l213 lab=refb}
C {lab_pin.sym} 2080 1610 0 0 {name=l214 lab=ref}
C {lab_pin.sym} 2120 1640 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 2120 1610 0 1 {name=l216 lab=vss}
T {sized so that ref keeps the edge it had before and the gain near zero holds} 2040 1655 0 0 0.18 0.18 {}
C {pfet.sym} 840 1810 0 0 {name=Nwapa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 1780 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 820 1810 0 0 {name=l226 lab=xor}
C {lab_pin.sym} 860 1840 0 1 {name=l227 lab=long_b}
C {lab_pin.sym} 860 1810 0 1 {name=l228 lab=vdd}
T {NAND2, stack doubled in fins} 780 1855 0 0 0.18 0.18 {}
C {pfet.sym} 1260 1810 0 0 {name=Nwapb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 1780 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 1240 1810 0 0 {name=l230 lab=xor_late}
C {lab_pin.sym} 1280 1840 0 1 {name=l231 lab=long_b}
C {lab_pin.sym} 1280 1810 0 1 {name=l232 lab=vdd}
T {NAND2, stack doubled in fins} 1200 1855 0 0 0.18 0.18 {}
C {nfet.sym} 1680 1810 0 0 {name=Nwana model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1700 1780 0 1 {name=l233 lab=long_b}
C {lab_pin.sym} 1660 1810 0 0 {name=l234 lab=xor}
C {lab_pin.sym} 1700 1840 0 1 {name=l235 lab=wa_m}
C {lab_pin.sym} 1700 1810 0 1 {name=l236 lab=vss}
T {NAND2, stack doubled in fins} 1620 1855 0 0 0.18 0.18 {}
C {nfet.sym} 2100 1810 0 0 {name=Nwanb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 1780 0 1 {name=l237 lab=wa_m}
C {lab_pin.sym} 2080 1810 0 0 {name=l238 lab=xor_late}
C {lab_pin.sym} 2120 1840 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 2120 1810 0 1 {name=l240 lab=vss}
T {NAND2, stack doubled in fins} 2040 1855 0 0 0.18 0.18 {}
C {pfet.sym} 0 2010 0 0 {name=Nwbp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1980 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} -20 2010 0 0 {name=l242 lab=long_b}
C {lab_pin.sym} 20 2040 0 1 {name=l243 lab=long}
C {lab_pin.sym} 20 2010 0 1 {name=l244 lab=vdd}
T {logic inverter, minimum length} -60 2055 0 0 0.18 0.18 {}
C {nfet.sym} 420 2010 0 0 {name=Nwbn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 1980 0 1 {name=l245 lab=long}
C {lab_pin.sym} 400 2010 0 0 {name=l246 lab=long_b}
C {lab_pin.sym} 440 2040 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 440 2010 0 1 {name=l248 lab=vss}
T {logic inverter, minimum length} 360 2055 0 0 0.18 0.18 {}
C {pfet.sym} 840 2010 0 0 {name=Ncd0p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 1980 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 820 2010 0 0 {name=l250 lab=refb}
C {lab_pin.sym} 860 2040 0 1 {name=l251 lab=rc1}
C {lab_pin.sym} 860 2010 0 1 {name=l252 lab=vdd}
T {single fin, edge delay for the clear pulse} 780 2055 0 0 0.18 0.18 {}
C {nfet.sym} 1260 2010 0 0 {name=Ncd0n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 1980 0 1 {name=l253 lab=rc1}
C {lab_pin.sym} 1240 2010 0 0 {name=l254 lab=refb}
C {lab_pin.sym} 1280 2040 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 1280 2010 0 1 {name=l256 lab=vss}
T {single fin, edge delay for the clear pulse} 1200 2055 0 0 0.18 0.18 {}
C {pfet.sym} 1680 2010 0 0 {name=Ncd1p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 1980 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 1660 2010 0 0 {name=l258 lab=rc1}
C {lab_pin.sym} 1700 2040 0 1 {name=l259 lab=rc2}
C {lab_pin.sym} 1700 2010 0 1 {name=l260 lab=vdd}
T {single fin, edge delay for the clear pulse} 1620 2055 0 0 0.18 0.18 {}
C {nfet.sym} 2100 2010 0 0 {name=Ncd1n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 1980 0 1 {name=l261 lab=rc2}
C {lab_pin.sym} 2080 2010 0 0 {name=l262 lab=rc1}
C {lab_pin.sym} 2120 2040 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 2120 2010 0 1 {name=l264 lab=vss}
T {single fin, edge delay for the clear pulse} 2040 2055 0 0 0.18 0.18 {}
C {pfet.sym} 0 2210 0 0 {name=Ncd2p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2180 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} -20 2210 0 0 {name=l266 lab=rc2}
C {lab_pin.sym} 20 2240 0 1 {name=l267 lab=rc3}
C {lab_pin.sym} 20 2210 0 1 {name=l268 lab=vdd}
T {single fin, edge delay for the clear pulse} -60 2255 0 0 0.18 0.18 {}
C {nfet.sym} 420 2210 0 0 {name=Ncd2n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 2180 0 1 {name=l269 lab=rc3}
C {lab_pin.sym} 400 2210 0 0 {name=l270 lab=rc2}
C {lab_pin.sym} 440 2240 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 440 2210 0 1 {name=l272 lab=vss}
T {single fin, edge delay for the clear pulse} 360 2255 0 0 0.18 0.18 {}
C {pfet.sym} 840 2210 0 0 {name=Ncd3p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 2180 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 820 2210 0 0 {name=l274 lab=rc3}
C {lab_pin.sym} 860 2240 0 1 {name=l275 lab=rc4}
C {lab_pin.sym} 860 2210 0 1 {name=l276 lab=vdd}
T {single fin, edge delay for the clear pulse} 780 2255 0 0 0.18 0.18 {}
C {nfet.sym} 1260 2210 0 0 {name=Ncd3n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 2180 0 1 {name=l277 lab=rc4}
C {lab_pin.sym} 1240 2210 0 0 {name=l278 lab=rc3}
C {lab_pin.sym} 1280 2240 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 1280 2210 0 1 {name=l280 lab=vss}
T {single fin, edge delay for the clear pulse} 1200 2255 0 0 0.18 0.18 {}
C {pfet.sym} 1680 2210 0 0 {name=Ncd4p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 2180 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 1660 2210 0 0 {name=l282 lab=rc4}
C {lab_pin.sym} 1700 2240 0 1 {name=l283 lab=rc5}
C {lab_pin.sym} 1700 2210 0 1 {name=l284 lab=vdd}
T {single fin, edge delay for the clear pulse} 1620 2255 0 0 0.18 0.18 {}
C {nfet.sym} 2100 2210 0 0 {name=Ncd4n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 2180 0 1 {name=l285 lab=rc5}
C {lab_pin.sym} 2080 2210 0 0 {name=l286 lab=rc4}
C {lab_pin.sym} 2120 2240 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 2120 2210 0 1 {name=l288 lab=vss}
T {single fin, edge delay for the clear pulse} 2040 2255 0 0 0.18 0.18 {}
C {pfet.sym} 0 2410 0 0 {name=Ncd5p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2380 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} -20 2410 0 0 {name=l290 lab=rc5}
C {lab_pin.sym} 20 2440 0 1 {name=l291 lab=rc6}
C {lab_pin.sym} 20 2410 0 1 {name=l292 lab=vdd}
T {single fin, edge delay for the clear pulse} -60 2455 0 0 0.18 0.18 {}
C {nfet.sym} 420 2410 0 0 {name=Ncd5n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 2380 0 1 {name=l293 lab=rc6}
C {lab_pin.sym} 400 2410 0 0 {name=l294 lab=rc5}
C {lab_pin.sym} 440 2440 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 440 2410 0 1 {name=l296 lab=vss}
T {single fin, edge delay for the clear pulse} 360 2455 0 0 0.18 0.18 {}
C {pfet.sym} 840 2410 0 0 {name=Ncnpa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 2380 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 820 2410 0 0 {name=l298 lab=rc3}
C {lab_pin.sym} 860 2440 0 1 {name=l299 lab=cn_m}
C {lab_pin.sym} 860 2410 0 1 {name=l300 lab=vdd}
T {NOR2, PMOS stack doubled} 780 2455 0 0 0.18 0.18 {}
C {pfet.sym} 1260 2410 0 0 {name=Ncnpb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 2380 0 1 {name=l301 lab=cn_m}
C {lab_pin.sym} 1240 2410 0 0 {name=l302 lab=rc6}
C {lab_pin.sym} 1280 2440 0 1 {name=l303 lab=clr}
C {lab_pin.sym} 1280 2410 0 1 {name=l304 lab=vdd}
T {NOR2, PMOS stack doubled} 1200 2455 0 0 0.18 0.18 {}
C {nfet.sym} 1680 2410 0 0 {name=Ncnna model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1700 2380 0 1 {name=l305 lab=clr}
C {lab_pin.sym} 1660 2410 0 0 {name=l306 lab=rc3}
C {lab_pin.sym} 1700 2440 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 1700 2410 0 1 {name=l308 lab=vss}
T {NOR2, PMOS stack doubled} 1620 2455 0 0 0.18 0.18 {}
C {nfet.sym} 2100 2410 0 0 {name=Ncnnb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 2380 0 1 {name=l309 lab=clr}
C {lab_pin.sym} 2080 2410 0 0 {name=l310 lab=rc6}
C {lab_pin.sym} 2120 2440 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 2120 2410 0 1 {name=l312 lab=vss}
T {NOR2, PMOS stack doubled} 2040 2455 0 0 0.18 0.18 {}
C {pfet.sym} 0 2610 0 0 {name=Nlapa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2580 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} -20 2610 0 0 {name=l314 lab=clr}
C {lab_pin.sym} 20 2640 0 1 {name=l315 lab=la_m}
C {lab_pin.sym} 20 2610 0 1 {name=l316 lab=vdd}
T {NOR2, PMOS stack doubled} -60 2655 0 0 0.18 0.18 {}
C {pfet.sym} 420 2610 0 0 {name=Nlapb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 2580 0 1 {name=l317 lab=la_m}
C {lab_pin.sym} 400 2610 0 0 {name=l318 lab=ok}
C {lab_pin.sym} 440 2640 0 1 {name=l319 lab=miss}
C {lab_pin.sym} 440 2610 0 1 {name=l320 lab=vdd}
T {NOR2, PMOS stack doubled} 360 2655 0 0 0.18 0.18 {}
C {nfet.sym} 840 2610 0 0 {name=Nlana model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 2580 0 1 {name=l321 lab=miss}
C {lab_pin.sym} 820 2610 0 0 {name=l322 lab=clr}
C {lab_pin.sym} 860 2640 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 860 2610 0 1 {name=l324 lab=vss}
T {NOR2, PMOS stack doubled} 780 2655 0 0 0.18 0.18 {}
C {nfet.sym} 1260 2610 0 0 {name=Nlanb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 2580 0 1 {name=l325 lab=miss}
C {lab_pin.sym} 1240 2610 0 0 {name=l326 lab=ok}
C {lab_pin.sym} 1280 2640 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 1280 2610 0 1 {name=l328 lab=vss}
T {NOR2, PMOS stack doubled} 1200 2655 0 0 0.18 0.18 {}
C {pfet.sym} 1680 2610 0 0 {name=Nlbpa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1700 2580 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} 1660 2610 0 0 {name=l330 lab=long}
C {lab_pin.sym} 1700 2640 0 1 {name=l331 lab=lb_m}
C {lab_pin.sym} 1700 2610 0 1 {name=l332 lab=vdd}
T {NOR2, PMOS stack doubled} 1620 2655 0 0 0.18 0.18 {}
C {pfet.sym} 2100 2610 0 0 {name=Nlbpb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 2580 0 1 {name=l333 lab=lb_m}
C {lab_pin.sym} 2080 2610 0 0 {name=l334 lab=miss}
C {lab_pin.sym} 2120 2640 0 1 {name=l335 lab=ok}
C {lab_pin.sym} 2120 2610 0 1 {name=l336 lab=vdd}
T {NOR2, PMOS stack doubled} 2040 2655 0 0 0.18 0.18 {}
C {nfet.sym} 0 2810 0 0 {name=Nlbna model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2780 0 1 {name=l337 lab=ok}
C {lab_pin.sym} -20 2810 0 0 {name=l338 lab=long}
C {lab_pin.sym} 20 2840 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 20 2810 0 1 {name=l340 lab=vss}
T {NOR2, PMOS stack doubled} -60 2855 0 0 0.18 0.18 {}
C {nfet.sym} 420 2810 0 0 {name=Nlbnb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 2780 0 1 {name=l341 lab=ok}
C {lab_pin.sym} 400 2810 0 0 {name=l342 lab=miss}
C {lab_pin.sym} 440 2840 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 440 2810 0 1 {name=l344 lab=vss}
T {NOR2, PMOS stack doubled} 360 2855 0 0 0.18 0.18 {}
C {pfet.sym} 840 2810 0 0 {name=Nfcdp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 2780 0 1 {name=l400 lab=vdd}
C {lab_pin.sym} 820 2810 0 0 {name=l401 lab=refb}
C {lab_pin.sym} 860 2840 0 1 {name=l402 lab=refd}
C {lab_pin.sym} 860 2810 0 1 {name=l403 lab=vdd}
T {second clock phase of the flag flop} 780 2855 0 0 0.18 0.18 {}
C {nfet.sym} 1260 2810 0 0 {name=Nfcdn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 2780 0 1 {name=l404 lab=refd}
C {lab_pin.sym} 1240 2810 0 0 {name=l405 lab=refb}
C {lab_pin.sym} 1280 2840 0 1 {name=l406 lab=vss}
C {lab_pin.sym} 1280 2810 0 1 {name=l407 lab=vss}
T {second clock phase of the flag flop} 1200 2855 0 0 0.18 0.18 {}
C {pfet.sym} 1680 2810 0 0 {name=Nfmpd model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1700 2780 0 1 {name=l408 lab=vdd}
C {lab_pin.sym} 1660 2810 0 0 {name=l409 lab=ok}
C {lab_pin.sym} 1700 2840 0 1 {name=l410 lab=fm_p}
C {lab_pin.sym} 1700 2810 0 1 {name=l411 lab=vdd}
T {flag master, open while ref is high} 1620 2855 0 0 0.18 0.18 {}
C {pfet.sym} 2100 2810 0 0 {name=Nfmpc model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 2780 0 1 {name=l412 lab=fm_p}
C {lab_pin.sym} 2080 2810 0 0 {name=l413 lab=refdb}
C {lab_pin.sym} 2120 2840 0 1 {name=l414 lab=fmb}
C {lab_pin.sym} 2120 2810 0 1 {name=l415 lab=vdd}
T {flag master, open while ref is high} 2040 2855 0 0 0.18 0.18 {}
C {nfet.sym} 0 3010 0 0 {name=Nfmnc model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2980 0 1 {name=l416 lab=fmb}
C {lab_pin.sym} -20 3010 0 0 {name=l417 lab=refd}
C {lab_pin.sym} 20 3040 0 1 {name=l418 lab=fm_n}
C {lab_pin.sym} 20 3010 0 1 {name=l419 lab=vss}
T {flag master, open while ref is high} -60 3055 0 0 0.18 0.18 {}
C {nfet.sym} 420 3010 0 0 {name=Nfmnd model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 2980 0 1 {name=l420 lab=fm_n}
C {lab_pin.sym} 400 3010 0 0 {name=l421 lab=ok}
C {lab_pin.sym} 440 3040 0 1 {name=l422 lab=vss}
C {lab_pin.sym} 440 3010 0 1 {name=l423 lab=vss}
T {flag master, open while ref is high} 360 3055 0 0 0.18 0.18 {}
C {pfet.sym} 840 3010 0 0 {name=Nfmip model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 2980 0 1 {name=l424 lab=vdd}
C {lab_pin.sym} 820 3010 0 0 {name=l425 lab=fmb}
C {lab_pin.sym} 860 3040 0 1 {name=l426 lab=fm}
C {lab_pin.sym} 860 3010 0 1 {name=l427 lab=vdd}
T {logic inverter, minimum length} 780 3055 0 0 0.18 0.18 {}
C {nfet.sym} 1260 3010 0 0 {name=Nfmin model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 2980 0 1 {name=l428 lab=fm}
C {lab_pin.sym} 1240 3010 0 0 {name=l429 lab=fmb}
C {lab_pin.sym} 1280 3040 0 1 {name=l430 lab=vss}
C {lab_pin.sym} 1280 3010 0 1 {name=l431 lab=vss}
T {logic inverter, minimum length} 1200 3055 0 0 0.18 0.18 {}
C {pfet.sym} 1680 3010 0 0 {name=Nfkpd model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 2980 0 1 {name=l432 lab=vdd}
C {lab_pin.sym} 1660 3010 0 0 {name=l433 lab=fm}
C {lab_pin.sym} 1700 3040 0 1 {name=l434 lab=fk_p}
C {lab_pin.sym} 1700 3010 0 1 {name=l435 lab=vdd}
T {keeps the master while ref is low, one fin} 1620 3055 0 0 0.18 0.18 {}
C {pfet.sym} 0 3410 0 0 {name=Nfkpc model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 3380 0 1 {name=l436 lab=fk_p}
C {lab_pin.sym} -20 3410 0 0 {name=l437 lab=refd}
C {lab_pin.sym} 20 3440 0 1 {name=l438 lab=fmb}
C {lab_pin.sym} 20 3410 0 1 {name=l439 lab=vdd}
T {keeps the master while ref is low, one fin} -60 3455 0 0 0.18 0.18 {}
C {nfet.sym} 420 3410 0 0 {name=Nfknc model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 3380 0 1 {name=l440 lab=fmb}
C {lab_pin.sym} 400 3410 0 0 {name=l441 lab=refb}
C {lab_pin.sym} 440 3440 0 1 {name=l442 lab=fk_n}
C {lab_pin.sym} 440 3410 0 1 {name=l443 lab=vss}
T {keeps the master while ref is low, one fin} 360 3455 0 0 0.18 0.18 {}
C {nfet.sym} 840 3410 0 0 {name=Nfknd model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 3380 0 1 {name=l444 lab=fk_n}
C {lab_pin.sym} 820 3410 0 0 {name=l445 lab=fm}
C {lab_pin.sym} 860 3440 0 1 {name=l446 lab=vss}
C {lab_pin.sym} 860 3410 0 1 {name=l447 lab=vss}
T {keeps the master while ref is low, one fin} 780 3455 0 0 0.18 0.18 {}
C {pfet.sym} 1260 3410 0 0 {name=Nfspd model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 3380 0 1 {name=l448 lab=vdd}
C {lab_pin.sym} 1240 3410 0 0 {name=l449 lab=fm}
C {lab_pin.sym} 1280 3440 0 1 {name=l450 lab=fs_p}
C {lab_pin.sym} 1280 3410 0 1 {name=l451 lab=vdd}
T {flag slave, open while ref is low, so win moves at the falling edge} 1200 3455 0 0 0.18 0.18 {}
C {pfet.sym} 1680 3410 0 0 {name=Nfspc model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1700 3380 0 1 {name=l452 lab=fs_p}
C {lab_pin.sym} 1660 3410 0 0 {name=l453 lab=refd}
C {lab_pin.sym} 1700 3440 0 1 {name=l454 lab=fsb}
C {lab_pin.sym} 1700 3410 0 1 {name=l455 lab=vdd}
T {flag slave, open while ref is low, so win moves at the falling edge} 1620 3455 0 0 0.18 0.18 {}
C {nfet.sym} 2100 3410 0 0 {name=Nfsnc model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 3380 0 1 {name=l456 lab=fsb}
C {lab_pin.sym} 2080 3410 0 0 {name=l457 lab=refb}
C {lab_pin.sym} 2120 3440 0 1 {name=l458 lab=fs_n}
C {lab_pin.sym} 2120 3410 0 1 {name=l459 lab=vss}
T {flag slave, open while ref is low, so win moves at the falling edge} 2040 3455 0 0 0.18 0.18 {}
C {nfet.sym} 0 3610 0 0 {name=Nfsnd model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 3580 0 1 {name=l460 lab=fs_n}
C {lab_pin.sym} -20 3610 0 0 {name=l461 lab=fm}
C {lab_pin.sym} 20 3640 0 1 {name=l462 lab=vss}
C {lab_pin.sym} 20 3610 0 1 {name=l463 lab=vss}
T {flag slave, open while ref is low, so win moves at the falling edge} -60 3655 0 0 0.18 0.18 {}
C {pfet.sym} 420 3610 0 0 {name=Nfhpd model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 3580 0 1 {name=l464 lab=vdd}
C {lab_pin.sym} 400 3610 0 0 {name=l465 lab=win}
C {lab_pin.sym} 440 3640 0 1 {name=l466 lab=fh_p}
C {lab_pin.sym} 440 3610 0 1 {name=l467 lab=vdd}
T {keeps the slave while ref is high, one fin} 360 3655 0 0 0.18 0.18 {}
C {pfet.sym} 840 3610 0 0 {name=Nfhpc model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 3580 0 1 {name=l468 lab=fh_p}
C {lab_pin.sym} 820 3610 0 0 {name=l469 lab=refb}
C {lab_pin.sym} 860 3640 0 1 {name=l470 lab=fsb}
C {lab_pin.sym} 860 3610 0 1 {name=l471 lab=vdd}
T {keeps the slave while ref is high, one fin} 780 3655 0 0 0.18 0.18 {}
C {nfet.sym} 1260 3610 0 0 {name=Nfhnc model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 3580 0 1 {name=l472 lab=fsb}
C {lab_pin.sym} 1240 3610 0 0 {name=l473 lab=refd}
C {lab_pin.sym} 1280 3640 0 1 {name=l474 lab=fh_n}
C {lab_pin.sym} 1280 3610 0 1 {name=l475 lab=vss}
T {keeps the slave while ref is high, one fin} 1200 3655 0 0 0.18 0.18 {}
C {nfet.sym} 1680 3610 0 0 {name=Nfhnd model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 3580 0 1 {name=l476 lab=fh_n}
C {lab_pin.sym} 1660 3610 0 0 {name=l477 lab=win}
C {lab_pin.sym} 1700 3640 0 1 {name=l478 lab=vss}
C {lab_pin.sym} 1700 3610 0 1 {name=l479 lab=vss}
T {keeps the slave while ref is high, one fin} 1620 3655 0 0 0.18 0.18 {}
C {pfet.sym} 2100 3610 0 0 {name=Nfcep model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 3580 0 1 {name=l480 lab=vdd}
C {lab_pin.sym} 2080 3610 0 0 {name=l481 lab=refd}
C {lab_pin.sym} 2120 3640 0 1 {name=l482 lab=refdb}
C {lab_pin.sym} 2120 3610 0 1 {name=l483 lab=vdd}
T {third phase, so the master opens after the slave has closed} 2040 3655 0 0 0.18 0.18 {}
C {nfet.sym} 0 3810 0 0 {name=Nfcen model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 3780 0 1 {name=l484 lab=refdb}
C {lab_pin.sym} -20 3810 0 0 {name=l485 lab=refd}
C {lab_pin.sym} 20 3840 0 1 {name=l486 lab=vss}
C {lab_pin.sym} 20 3810 0 1 {name=l487 lab=vss}
T {third phase, so the master opens after the slave has closed} -60 3855 0 0 0.18 0.18 {}
C {pfet.sym} 2100 3010 0 0 {name=Nfop model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 2980 0 1 {name=l381 lab=vdd}
C {lab_pin.sym} 2080 3010 0 0 {name=l382 lab=fsb}
C {lab_pin.sym} 2120 3040 0 1 {name=l383 lab=win}
C {lab_pin.sym} 2120 3010 0 1 {name=l384 lab=vdd}
T {logic inverter, minimum length} 2040 3055 0 0 0.18 0.18 {}
C {nfet.sym} 0 3210 0 0 {name=Nfon model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 3180 0 1 {name=l385 lab=win}
C {lab_pin.sym} -20 3210 0 0 {name=l386 lab=fsb}
C {lab_pin.sym} 20 3240 0 1 {name=l387 lab=vss}
C {lab_pin.sym} 20 3210 0 1 {name=l388 lab=vss}
T {logic inverter, minimum length} -60 3255 0 0 0.18 0.18 {}
C {capa.sym} 440 3210 0 0 {name=C1 value="\{cwire\}" m=1}
C {lab_pin.sym} 440 3180 0 1 {name=l389 lab=win}
C {lab_pin.sym} 440 3240 0 1 {name=l390 lab=vss}
T {win leaves the analog core with no level to load it, and the kit cards carry no junction capacitance, so its wire load is placed here. A bare win node aborts the transient as it falls.} 550 3195 0 0 0.18 0.18 {}
