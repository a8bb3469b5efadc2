v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================== cp.sch : current-steering charge pump ====================} -400 -560 0 0 0.4 0.4 {}
C {ipin.sym} -400 -460 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -430 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 -400 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 -370 0 0 {name=p4 lab=dnb}
C {ipin.sym} -400 -340 0 0 {name=p5 lab=icp0}
C {ipin.sym} -400 -310 0 0 {name=p6 lab=icp1}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=icp2}
C {ipin.sym} -400 -250 0 0 {name=p8 lab=icp3}
C {iopin.sym} -400 -220 0 0 {name=p9 lab=iref}
C {ipin.sym} -400 -190 0 0 {name=p10 lab=en}
C {iopin.sym} -400 -160 0 0 {name=p11 lab=out}
C {iopin.sym} -400 -130 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p13 lab=vss}
C {pfet.sym} 0 130 0 0 {name=Nenp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 100 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 130 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 160 0 1 {name=l3 lab=enb}
C {lab_pin.sym} 20 130 0 1 {name=l4 lab=vdd}
T {logic inverter, minimum length} -60 175 0 0 0.18 0.18 {}
C {nfet.sym} 420 130 0 0 {name=Nenn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 100 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 400 130 0 0 {name=l6 lab=en}
C {lab_pin.sym} 440 160 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 440 130 0 1 {name=l8 lab=vss}
T {logic inverter, minimum length} 360 175 0 0 0.18 0.18 {}
C {pfet.sym} 840 130 0 0 {name=Ns0pa model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 100 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 820 130 0 0 {name=l10 lab=icp0}
C {lab_pin.sym} 860 160 0 1 {name=l11 lab=selb0}
C {lab_pin.sym} 860 130 0 1 {name=l12 lab=vdd}
T {select gate, static, one fin} 780 175 0 0 0.18 0.18 {}
C {pfet.sym} 1260 130 0 0 {name=Ns0pb model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 100 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1240 130 0 0 {name=l14 lab=en}
C {lab_pin.sym} 1280 160 0 1 {name=l15 lab=selb0}
C {lab_pin.sym} 1280 130 0 1 {name=l16 lab=vdd}
T {select gate, static, one fin} 1200 175 0 0 0.18 0.18 {}
C {nfet.sym} 1680 130 0 0 {name=Ns0na model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 100 0 1 {name=l17 lab=selb0}
C {lab_pin.sym} 1660 130 0 0 {name=l18 lab=icp0}
C {lab_pin.sym} 1700 160 0 1 {name=l19 lab=s0_m}
C {lab_pin.sym} 1700 130 0 1 {name=l20 lab=vss}
T {select gate, static, one fin} 1620 175 0 0 0.18 0.18 {}
C {nfet.sym} 2100 130 0 0 {name=Ns0nb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 100 0 1 {name=l21 lab=s0_m}
C {lab_pin.sym} 2080 130 0 0 {name=l22 lab=en}
C {lab_pin.sym} 2120 160 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2120 130 0 1 {name=l24 lab=vss}
T {select gate, static, one fin} 2040 175 0 0 0.18 0.18 {}
C {pfet.sym} 0 330 0 0 {name=Ns0ip model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 300 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 330 0 0 {name=l26 lab=selb0}
C {lab_pin.sym} 20 360 0 1 {name=l27 lab=sel0}
C {lab_pin.sym} 20 330 0 1 {name=l28 lab=vdd}
T {select gate, static, one fin} -60 375 0 0 0.18 0.18 {}
C {nfet.sym} 420 330 0 0 {name=Ns0in model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 300 0 1 {name=l29 lab=sel0}
C {lab_pin.sym} 400 330 0 0 {name=l30 lab=selb0}
C {lab_pin.sym} 440 360 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 440 330 0 1 {name=l32 lab=vss}
T {select gate, static, one fin} 360 375 0 0 0.18 0.18 {}
C {pfet.sym} 840 330 0 0 {name=Ns1pa model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 300 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 820 330 0 0 {name=l34 lab=icp1}
C {lab_pin.sym} 860 360 0 1 {name=l35 lab=selb1}
C {lab_pin.sym} 860 330 0 1 {name=l36 lab=vdd}
T {select gate, static, one fin} 780 375 0 0 0.18 0.18 {}
C {pfet.sym} 1260 330 0 0 {name=Ns1pb model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 300 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1240 330 0 0 {name=l38 lab=en}
C {lab_pin.sym} 1280 360 0 1 {name=l39 lab=selb1}
C {lab_pin.sym} 1280 330 0 1 {name=l40 lab=vdd}
T {select gate, static, one fin} 1200 375 0 0 0.18 0.18 {}
C {nfet.sym} 1680 330 0 0 {name=Ns1na model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 300 0 1 {name=l41 lab=selb1}
C {lab_pin.sym} 1660 330 0 0 {name=l42 lab=icp1}
C {lab_pin.sym} 1700 360 0 1 {name=l43 lab=s1_m}
C {lab_pin.sym} 1700 330 0 1 {name=l44 lab=vss}
T {select gate, static, one fin} 1620 375 0 0 0.18 0.18 {}
C {nfet.sym} 2100 330 0 0 {name=Ns1nb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 300 0 1 {name=l45 lab=s1_m}
C {lab_pin.sym} 2080 330 0 0 {name=l46 lab=en}
C {lab_pin.sym} 2120 360 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2120 330 0 1 {name=l48 lab=vss}
T {select gate, static, one fin} 2040 375 0 0 0.18 0.18 {}
C {pfet.sym} 0 530 0 0 {name=Ns1ip model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 500 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 530 0 0 {name=l50 lab=selb1}
C {lab_pin.sym} 20 560 0 1 {name=l51 lab=sel1}
C {lab_pin.sym} 20 530 0 1 {name=l52 lab=vdd}
T {select gate, static, one fin} -60 575 0 0 0.18 0.18 {}
C {nfet.sym} 420 530 0 0 {name=Ns1in model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 500 0 1 {name=l53 lab=sel1}
C {lab_pin.sym} 400 530 0 0 {name=l54 lab=selb1}
C {lab_pin.sym} 440 560 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 440 530 0 1 {name=l56 lab=vss}
T {select gate, static, one fin} 360 575 0 0 0.18 0.18 {}
C {pfet.sym} 840 530 0 0 {name=Ns2pa model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 500 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 820 530 0 0 {name=l58 lab=icp2}
C {lab_pin.sym} 860 560 0 1 {name=l59 lab=selb2}
C {lab_pin.sym} 860 530 0 1 {name=l60 lab=vdd}
T {select gate, static, one fin} 780 575 0 0 0.18 0.18 {}
C {pfet.sym} 1260 530 0 0 {name=Ns2pb model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 500 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1240 530 0 0 {name=l62 lab=en}
C {lab_pin.sym} 1280 560 0 1 {name=l63 lab=selb2}
C {lab_pin.sym} 1280 530 0 1 {name=l64 lab=vdd}
T {select gate, static, one fin} 1200 575 0 0 0.18 0.18 {}
C {nfet.sym} 1680 530 0 0 {name=Ns2na model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 500 0 1 {name=l65 lab=selb2}
C {lab_pin.sym} 1660 530 0 0 {name=l66 lab=icp2}
C {lab_pin.sym} 1700 560 0 1 {name=l67 lab=s2_m}
C {lab_pin.sym} 1700 530 0 1 {name=l68 lab=vss}
T {select gate, static, one fin} 1620 575 0 0 0.18 0.18 {}
C {nfet.sym} 2100 530 0 0 {name=Ns2nb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 500 0 1 {name=l69 lab=s2_m}
C {lab_pin.sym} 2080 530 0 0 {name=l70 lab=en}
C {lab_pin.sym} 2120 560 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2120 530 0 1 {name=l72 lab=vss}
T {select gate, static, one fin} 2040 575 0 0 0.18 0.18 {}
C {pfet.sym} 0 730 0 0 {name=Ns2ip model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 700 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} -20 730 0 0 {name=l74 lab=selb2}
C {lab_pin.sym} 20 760 0 1 {name=l75 lab=sel2}
C {lab_pin.sym} 20 730 0 1 {name=l76 lab=vdd}
T {select gate, static, one fin} -60 775 0 0 0.18 0.18 {}
C {nfet.sym} 420 730 0 0 {name=Ns2in model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 700 0 1 {name=l77 lab=sel2}
C {lab_pin.sym} 400 730 0 0 {name=l78 lab=selb2}
C {lab_pin.sym} 440 760 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 440 730 0 1 {name=l80 lab=vss}
T {select gate, static, one fin} 360 775 0 0 0.18 0.18 {}
C {pfet.sym} 840 730 0 0 {name=Ns3pa model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 700 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 820 730 0 0 {name=l82 lab=icp3}
C {lab_pin.sym} 860 760 0 1 {name=l83 lab=selb3}
C {lab_pin.sym} 860 730 0 1 {name=l84 lab=vdd}
T {select gate, static, one fin} 780 775 0 0 0.18 0.18 {}
C {pfet.sym} 1260 730 0 0 {name=Ns3pb model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 700 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1240 730 0 0 {name=l86 lab=en}
C {lab_pin.sym} 1280 760 0 1 {name=l87 lab=selb3}
C {lab_pin.sym} 1280 730 0 1 {name=l88 lab=vdd}
T {select gate, static, one fin} 1200 775 0 0 0.18 0.18 {}
C {nfet.sym} 1680 730 0 0 {name=Ns3na model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 700 0 1 {name=l89 lab=selb3}
C {lab_pin.sym} 1660 730 0 0 {name=l90 lab=icp3}
C {lab_pin.sym} 1700 760 0 1 {name=l91 lab=s3_m}
C {lab_pin.sym} 1700 730 0 1 {name=l92 lab=vss}
T {select gate, static, one fin} 1620 775 0 0 0.18 0.18 {}
C {nfet.sym} 2100 730 0 0 {name=Ns3nb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 700 0 1 {name=l93 lab=s3_m}
C {lab_pin.sym} 2080 730 0 0 {name=l94 lab=en}
C {lab_pin.sym} 2120 760 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2120 730 0 1 {name=l96 lab=vss}
T {select gate, static, one fin} 2040 775 0 0 0.18 0.18 {}
C {pfet.sym} 0 930 0 0 {name=Ns3ip model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 900 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} -20 930 0 0 {name=l98 lab=selb3}
C {lab_pin.sym} 20 960 0 1 {name=l99 lab=sel3}
C {lab_pin.sym} 20 930 0 1 {name=l100 lab=vdd}
T {select gate, static, one fin} -60 975 0 0 0.18 0.18 {}
C {nfet.sym} 420 930 0 0 {name=Ns3in model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 900 0 1 {name=l101 lab=sel3}
C {lab_pin.sym} 400 930 0 0 {name=l102 lab=selb3}
C {lab_pin.sym} 440 960 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 440 930 0 1 {name=l104 lab=vss}
T {select gate, static, one fin} 360 975 0 0 0.18 0.18 {}
C {pfet.sym} 840 930 0 0 {name=Nref model=pmos_lvt l=60n nfin=24}
C {lab_pin.sym} 860 900 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 820 930 0 0 {name=l106 lab=iref}
C {lab_pin.sym} 860 960 0 1 {name=l107 lab=iref}
C {lab_pin.sym} 860 930 0 1 {name=l108 lab=vdd}
T {iref diode, 24 fins so that Nrefo at 22 gives 5 uA a unit into the 2 um sinks} 780 975 0 0 0.18 0.18 {}
C {pfet.sym} 1260 930 0 0 {name=Nrefo model=pmos_lvt l=60n nfin=22}
C {lab_pin.sym} 1280 900 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1240 930 0 0 {name=l110 lab=iref}
C {lab_pin.sym} 1280 960 0 1 {name=l111 lab=nref_a}
C {lab_pin.sym} 1280 930 0 1 {name=l112 lab=vdd}
T {one fin in twelve short, offsets the Vds gain of the sinks} 1200 975 0 0 0.18 0.18 {}
C {pfet.sym} 1680 930 0 0 {name=Nrefs model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1700 900 0 1 {name=l113 lab=nref_a}
C {lab_pin.sym} 1660 930 0 0 {name=l114 lab=enb}
C {lab_pin.sym} 1700 960 0 1 {name=l115 lab=vbn}
C {lab_pin.sym} 1700 930 0 1 {name=l116 lab=vdd}
T {enable switch, wide for a small drop} 1620 975 0 0 0.18 0.18 {}
C {nfet.sym} 2100 930 0 0 {name=Nbias model=nmos_slvt l=2000n nfin=24}
C {lab_pin.sym} 2120 900 0 1 {name=l117 lab=vbn}
C {lab_pin.sym} 2080 930 0 0 {name=l118 lab=vbn}
C {lab_pin.sym} 2120 960 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2120 930 0 1 {name=l120 lab=vss}
T {NMOS unit diode, 5 uA, slvt and as long as the sinks} 2040 975 0 0 0.18 0.18 {}
C {nfet.sym} 0 1130 0 0 {name=Nbnoff model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1100 0 1 {name=l121 lab=vbn}
C {lab_pin.sym} -20 1130 0 0 {name=l122 lab=enb}
C {lab_pin.sym} 20 1160 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 20 1130 0 1 {name=l124 lab=vss}
T {holds the sinks off when disabled} -60 1175 0 0 0.18 0.18 {}
C {pfet.sym} 420 1130 0 0 {name=Nbpoff model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 1100 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 400 1130 0 0 {name=l126 lab=en}
C {lab_pin.sym} 440 1160 0 1 {name=l127 lab=vbp}
C {lab_pin.sym} 440 1130 0 1 {name=l128 lab=vdd}
T {holds the sources off when disabled} 360 1175 0 0 0.18 0.18 {}
C {nfet.sym} 840 1130 0 0 {name=Ntn0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 1100 0 1 {name=l129 lab=vbn}
C {lab_pin.sym} 820 1130 0 0 {name=l130 lab=sel0}
C {lab_pin.sym} 860 1160 0 1 {name=l131 lab=gn0}
C {lab_pin.sym} 860 1130 0 1 {name=l132 lab=vss}
T {gate switch, carries no current} 780 1175 0 0 0.18 0.18 {}
C {pfet.sym} 1260 1130 0 0 {name=Ntp0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 1100 0 1 {name=l133 lab=vbn}
C {lab_pin.sym} 1240 1130 0 0 {name=l134 lab=selb0}
C {lab_pin.sym} 1280 1160 0 1 {name=l135 lab=gn0}
C {lab_pin.sym} 1280 1130 0 1 {name=l136 lab=vdd}
T {gate switch, carries no current} 1200 1175 0 0 0.18 0.18 {}
C {nfet.sym} 1680 1130 0 0 {name=Nzn0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 1100 0 1 {name=l137 lab=gn0}
C {lab_pin.sym} 1660 1130 0 0 {name=l138 lab=selb0}
C {lab_pin.sym} 1700 1160 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1700 1130 0 1 {name=l140 lab=vss}
T {parks the unselected sink} 1620 1175 0 0 0.18 0.18 {}
C {nfet.sym} 2100 1130 0 0 {name=Nup0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 1100 0 1 {name=l141 lab=vbp}
C {lab_pin.sym} 2080 1130 0 0 {name=l142 lab=sel0}
C {lab_pin.sym} 2120 1160 0 1 {name=l143 lab=gp0}
C {lab_pin.sym} 2120 1130 0 1 {name=l144 lab=vss}
T {gate switch, carries no current} 2040 1175 0 0 0.18 0.18 {}
C {pfet.sym} 0 1330 0 0 {name=Nuq0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1300 0 1 {name=l145 lab=vbp}
C {lab_pin.sym} -20 1330 0 0 {name=l146 lab=selb0}
C {lab_pin.sym} 20 1360 0 1 {name=l147 lab=gp0}
C {lab_pin.sym} 20 1330 0 1 {name=l148 lab=vdd}
T {gate switch, carries no current} -60 1375 0 0 0.18 0.18 {}
C {pfet.sym} 420 1330 0 0 {name=Nzp0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 1300 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 400 1330 0 0 {name=l150 lab=sel0}
C {lab_pin.sym} 440 1360 0 1 {name=l151 lab=gp0}
C {lab_pin.sym} 440 1330 0 1 {name=l152 lab=vdd}
T {parks the unselected source} 360 1375 0 0 0.18 0.18 {}
C {pfet.sym} 840 1330 0 0 {name=Nsp0 model=pmos_lvt l=480n nfin=72}
C {lab_pin.sym} 860 1300 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 820 1330 0 0 {name=l154 lab=gp0}
C {lab_pin.sym} 860 1360 0 1 {name=l155 lab=ps0}
C {lab_pin.sym} 860 1330 0 1 {name=l156 lab=vdd}
T {1 unit of 72 fins, 480 nm: overdrive for a low gm/Id, still 10% current at the window top at ss} 780 1375 0 0 0.18 0.18 {}
C {pfet.sym} 1260 1330 0 0 {name=Nwpo0 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 1300 0 1 {name=l157 lab=ps0}
C {lab_pin.sym} 1240 1330 0 0 {name=l158 lab=dnb}
C {lab_pin.sym} 1280 1360 0 1 {name=l159 lab=out}
C {lab_pin.sym} 1280 1330 0 1 {name=l160 lab=vdd}
T {steers to out, 2 fins a unit} 1200 1375 0 0 0.18 0.18 {}
C {pfet.sym} 1680 1330 0 0 {name=Nwpd0 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1700 1300 0 1 {name=l161 lab=ps0}
C {lab_pin.sym} 1660 1330 0 0 {name=l162 lab=dn2}
C {lab_pin.sym} 1700 1360 0 1 {name=l163 lab=dummy}
C {lab_pin.sym} 1700 1330 0 1 {name=l164 lab=vdd}
T {steers to dummy, equal to its twin} 1620 1375 0 0 0.18 0.18 {}
C {nfet.sym} 2100 1330 0 0 {name=Nsn0 model=nmos_slvt l=2000n nfin=24}
C {lab_pin.sym} 2120 1300 0 1 {name=l165 lab=ns0}
C {lab_pin.sym} 2080 1330 0 0 {name=l166 lab=gn0}
C {lab_pin.sym} 2120 1360 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2120 1330 0 1 {name=l168 lab=vss}
T {1 unit of 24 fins, 2 um slvt: high overdrive with vbn near 0.33 V, fins for a small offset} 2040 1375 0 0 0.18 0.18 {}
C {nfet.sym} 0 1530 0 0 {name=Nwno0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1500 0 1 {name=l169 lab=out}
C {lab_pin.sym} -20 1530 0 0 {name=l170 lab=up}
C {lab_pin.sym} 20 1560 0 1 {name=l171 lab=ns0}
C {lab_pin.sym} 20 1530 0 1 {name=l172 lab=vss}
T {steers from out, 2 fins a unit} -60 1575 0 0 0.18 0.18 {}
C {nfet.sym} 420 1530 0 0 {name=Nwnd0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 1500 0 1 {name=l173 lab=dummy}
C {lab_pin.sym} 400 1530 0 0 {name=l174 lab=upb}
C {lab_pin.sym} 440 1560 0 1 {name=l175 lab=ns0}
C {lab_pin.sym} 440 1530 0 1 {name=l176 lab=vss}
T {steers from dummy, equal to its twin} 360 1575 0 0 0.18 0.18 {}
C {nfet.sym} 840 1530 0 0 {name=Ntn1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 1500 0 1 {name=l177 lab=vbn}
C {lab_pin.sym} 820 1530 0 0 {name=l178 lab=sel1}
C {lab_pin.sym} 860 1560 0 1 {name=l179 lab=gn1}
C {lab_pin.sym} 860 1530 0 1 {name=l180 lab=vss}
T {gate switch, carries no current} 780 1575 0 0 0.18 0.18 {}
C {pfet.sym} 1260 1530 0 0 {name=Ntp1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 1500 0 1 {name=l181 lab=vbn}
C {lab_pin.sym} 1240 1530 0 0 {name=l182 lab=selb1}
C {lab_pin.sym} 1280 1560 0 1 {name=l183 lab=gn1}
C {lab_pin.sym} 1280 1530 0 1 {name=l184 lab=vdd}
T {gate switch, carries no current} 1200 1575 0 0 0.18 0.18 {}
C {nfet.sym} 1680 1530 0 0 {name=Nzn1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 1500 0 1 {name=l185 lab=gn1}
C {lab_pin.sym} 1660 1530 0 0 {name=l186 lab=selb1}
C {lab_pin.sym} 1700 1560 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1700 1530 0 1 {name=l188 lab=vss}
T {parks the unselected sink} 1620 1575 0 0 0.18 0.18 {}
C {nfet.sym} 2100 1530 0 0 {name=Nup1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 1500 0 1 {name=l189 lab=vbp}
C {lab_pin.sym} 2080 1530 0 0 {name=l190 lab=sel1}
C {lab_pin.sym} 2120 1560 0 1 {name=l191 lab=gp1}
C {lab_pin.sym} 2120 1530 0 1 {name=l192 lab=vss}
T {gate switch, carries no current} 2040 1575 0 0 0.18 0.18 {}
C {pfet.sym} 0 1730 0 0 {name=Nuq1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1700 0 1 {name=l193 lab=vbp}
C {lab_pin.sym} -20 1730 0 0 {name=l194 lab=selb1}
C {lab_pin.sym} 20 1760 0 1 {name=l195 lab=gp1}
C {lab_pin.sym} 20 1730 0 1 {name=l196 lab=vdd}
T {gate switch, carries no current} -60 1775 0 0 0.18 0.18 {}
C {pfet.sym} 420 1730 0 0 {name=Nzp1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 1700 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 400 1730 0 0 {name=l198 lab=sel1}
C {lab_pin.sym} 440 1760 0 1 {name=l199 lab=gp1}
C {lab_pin.sym} 440 1730 0 1 {name=l200 lab=vdd}
T {parks the unselected source} 360 1775 0 0 0.18 0.18 {}
C {pfet.sym} 840 1730 0 0 {name=Nsp1 model=pmos_lvt l=480n nfin=144}
C {lab_pin.sym} 860 1700 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 820 1730 0 0 {name=l202 lab=gp1}
C {lab_pin.sym} 860 1760 0 1 {name=l203 lab=ps1}
C {lab_pin.sym} 860 1730 0 1 {name=l204 lab=vdd}
T {2 units of 72 fins, 480 nm: overdrive for a low gm/Id, still 10% current at the window top at ss} 780 1775 0 0 0.18 0.18 {}
C {pfet.sym} 1260 1730 0 0 {name=Nwpo1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1280 1700 0 1 {name=l205 lab=ps1}
C {lab_pin.sym} 1240 1730 0 0 {name=l206 lab=dnb}
C {lab_pin.sym} 1280 1760 0 1 {name=l207 lab=out}
C {lab_pin.sym} 1280 1730 0 1 {name=l208 lab=vdd}
T {steers to out, 2 fins a unit} 1200 1775 0 0 0.18 0.18 {}
C {pfet.sym} 1680 1730 0 0 {name=Nwpd1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1700 1700 0 1 {name=l209 lab=ps1}
C {lab_pin.sym} 1660 1730 0 0 {name=l210 lab=dn2}
C {lab_pin.sym} 1700 1760 0 1 {name=l211 lab=dummy}
C {lab_pin.sym} 1700 1730 0 1 {name=l212 lab=vdd}
T {steers to dummy, equal to its twin} 1620 1775 0 0 0.18 0.18 {}
C {nfet.sym} 2100 1730 0 0 {name=Nsn1 model=nmos_slvt l=2000n nfin=48}
C {lab_pin.sym} 2120 1700 0 1 {name=l213 lab=ns1}
C {lab_pin.sym} 2080 1730 0 0 {name=l214 lab=gn1}
C {lab_pin.sym} 2120 1760 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 2120 1730 0 1 {name=l216 lab=vss}
T {2 units of 24 fins, 2 um slvt: high overdrive with vbn near 0.33 V, fins for a small offset} 2040 1775 0 0 0.18 0.18 {}
C {nfet.sym} 0 1930 0 0 {name=Nwno1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 1900 0 1 {name=l217 lab=out}
C {lab_pin.sym} -20 1930 0 0 {name=l218 lab=up}
C {lab_pin.sym} 20 1960 0 1 {name=l219 lab=ns1}
C {lab_pin.sym} 20 1930 0 1 {name=l220 lab=vss}
T {steers from out, 2 fins a unit} -60 1975 0 0 0.18 0.18 {}
C {nfet.sym} 420 1930 0 0 {name=Nwnd1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 440 1900 0 1 {name=l221 lab=dummy}
C {lab_pin.sym} 400 1930 0 0 {name=l222 lab=upb}
C {lab_pin.sym} 440 1960 0 1 {name=l223 lab=ns1}
C {lab_pin.sym} 440 1930 0 1 {name=l224 lab=vss}
T {steers from dummy, equal to its twin} 360 1975 0 0 0.18 0.18 {}
C {nfet.sym} 840 1930 0 0 {name=Ntn2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 1900 0 1 {name=l225 lab=vbn}
C {lab_pin.sym} 820 1930 0 0 {name=l226 lab=sel2}
C {lab_pin.sym} 860 1960 0 1 {name=l227 lab=gn2}
C {lab_pin.sym} 860 1930 0 1 {name=l228 lab=vss}
T {gate switch, carries no current} 780 1975 0 0 0.18 0.18 {}
C {pfet.sym} 1260 1930 0 0 {name=Ntp2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 1900 0 1 {name=l229 lab=vbn}
C {lab_pin.sym} 1240 1930 0 0 {name=l230 lab=selb2}
C {lab_pin.sym} 1280 1960 0 1 {name=l231 lab=gn2}
C {lab_pin.sym} 1280 1930 0 1 {name=l232 lab=vdd}
T {gate switch, carries no current} 1200 1975 0 0 0.18 0.18 {}
C {nfet.sym} 1680 1930 0 0 {name=Nzn2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 1900 0 1 {name=l233 lab=gn2}
C {lab_pin.sym} 1660 1930 0 0 {name=l234 lab=selb2}
C {lab_pin.sym} 1700 1960 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1700 1930 0 1 {name=l236 lab=vss}
T {parks the unselected sink} 1620 1975 0 0 0.18 0.18 {}
C {nfet.sym} 2100 1930 0 0 {name=Nup2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 1900 0 1 {name=l237 lab=vbp}
C {lab_pin.sym} 2080 1930 0 0 {name=l238 lab=sel2}
C {lab_pin.sym} 2120 1960 0 1 {name=l239 lab=gp2}
C {lab_pin.sym} 2120 1930 0 1 {name=l240 lab=vss}
T {gate switch, carries no current} 2040 1975 0 0 0.18 0.18 {}
C {pfet.sym} 0 2130 0 0 {name=Nuq2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2100 0 1 {name=l241 lab=vbp}
C {lab_pin.sym} -20 2130 0 0 {name=l242 lab=selb2}
C {lab_pin.sym} 20 2160 0 1 {name=l243 lab=gp2}
C {lab_pin.sym} 20 2130 0 1 {name=l244 lab=vdd}
T {gate switch, carries no current} -60 2175 0 0 0.18 0.18 {}
C {pfet.sym} 420 2130 0 0 {name=Nzp2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 2100 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 400 2130 0 0 {name=l246 lab=sel2}
C {lab_pin.sym} 440 2160 0 1 {name=l247 lab=gp2}
C {lab_pin.sym} 440 2130 0 1 {name=l248 lab=vdd}
T {parks the unselected source} 360 2175 0 0 0.18 0.18 {}
C {pfet.sym} 840 2130 0 0 {name=Nsp2 model=pmos_lvt l=480n nfin=288}
C {lab_pin.sym} 860 2100 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 820 2130 0 0 {name=l250 lab=gp2}
C {lab_pin.sym} 860 2160 0 1 {name=l251 lab=ps2}
C {lab_pin.sym} 860 2130 0 1 {name=l252 lab=vdd}
T {4 units of 72 fins, 480 nm: overdrive for a low gm/Id, still 10% current at the window top at ss} 780 2175 0 0 0.18 0.18 {}
C {pfet.sym} 1260 2130 0 0 {name=Nwpo2 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1280 2100 0 1 {name=l253 lab=ps2}
C {lab_pin.sym} 1240 2130 0 0 {name=l254 lab=dnb}
C {lab_pin.sym} 1280 2160 0 1 {name=l255 lab=out}
C {lab_pin.sym} 1280 2130 0 1 {name=l256 lab=vdd}
T {steers to out, 2 fins a unit} 1200 2175 0 0 0.18 0.18 {}
C {pfet.sym} 1680 2130 0 0 {name=Nwpd2 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1700 2100 0 1 {name=l257 lab=ps2}
C {lab_pin.sym} 1660 2130 0 0 {name=l258 lab=dn2}
C {lab_pin.sym} 1700 2160 0 1 {name=l259 lab=dummy}
C {lab_pin.sym} 1700 2130 0 1 {name=l260 lab=vdd}
T {steers to dummy, equal to its twin} 1620 2175 0 0 0.18 0.18 {}
C {nfet.sym} 2100 2130 0 0 {name=Nsn2 model=nmos_slvt l=2000n nfin=96}
C {lab_pin.sym} 2120 2100 0 1 {name=l261 lab=ns2}
C {lab_pin.sym} 2080 2130 0 0 {name=l262 lab=gn2}
C {lab_pin.sym} 2120 2160 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 2120 2130 0 1 {name=l264 lab=vss}
T {4 units of 24 fins, 2 um slvt: high overdrive with vbn near 0.33 V, fins for a small offset} 2040 2175 0 0 0.18 0.18 {}
C {nfet.sym} 0 2330 0 0 {name=Nwno2 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 2300 0 1 {name=l265 lab=out}
C {lab_pin.sym} -20 2330 0 0 {name=l266 lab=up}
C {lab_pin.sym} 20 2360 0 1 {name=l267 lab=ns2}
C {lab_pin.sym} 20 2330 0 1 {name=l268 lab=vss}
T {steers from out, 2 fins a unit} -60 2375 0 0 0.18 0.18 {}
C {nfet.sym} 420 2330 0 0 {name=Nwnd2 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 440 2300 0 1 {name=l269 lab=dummy}
C {lab_pin.sym} 400 2330 0 0 {name=l270 lab=upb}
C {lab_pin.sym} 440 2360 0 1 {name=l271 lab=ns2}
C {lab_pin.sym} 440 2330 0 1 {name=l272 lab=vss}
T {steers from dummy, equal to its twin} 360 2375 0 0 0.18 0.18 {}
C {nfet.sym} 840 2330 0 0 {name=Ntn3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 2300 0 1 {name=l273 lab=vbn}
C {lab_pin.sym} 820 2330 0 0 {name=l274 lab=sel3}
C {lab_pin.sym} 860 2360 0 1 {name=l275 lab=gn3}
C {lab_pin.sym} 860 2330 0 1 {name=l276 lab=vss}
T {gate switch, carries no current} 780 2375 0 0 0.18 0.18 {}
C {pfet.sym} 1260 2330 0 0 {name=Ntp3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 2300 0 1 {name=l277 lab=vbn}
C {lab_pin.sym} 1240 2330 0 0 {name=l278 lab=selb3}
C {lab_pin.sym} 1280 2360 0 1 {name=l279 lab=gn3}
C {lab_pin.sym} 1280 2330 0 1 {name=l280 lab=vdd}
T {gate switch, carries no current} 1200 2375 0 0 0.18 0.18 {}
C {nfet.sym} 1680 2330 0 0 {name=Nzn3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 2300 0 1 {name=l281 lab=gn3}
C {lab_pin.sym} 1660 2330 0 0 {name=l282 lab=selb3}
C {lab_pin.sym} 1700 2360 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 1700 2330 0 1 {name=l284 lab=vss}
T {parks the unselected sink} 1620 2375 0 0 0.18 0.18 {}
C {nfet.sym} 2100 2330 0 0 {name=Nup3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 2300 0 1 {name=l285 lab=vbp}
C {lab_pin.sym} 2080 2330 0 0 {name=l286 lab=sel3}
C {lab_pin.sym} 2120 2360 0 1 {name=l287 lab=gp3}
C {lab_pin.sym} 2120 2330 0 1 {name=l288 lab=vss}
T {gate switch, carries no current} 2040 2375 0 0 0.18 0.18 {}
C {pfet.sym} 0 2530 0 0 {name=Nuq3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2500 0 1 {name=l289 lab=vbp}
C {lab_pin.sym} -20 2530 0 0 {name=l290 lab=selb3}
C {lab_pin.sym} 20 2560 0 1 {name=l291 lab=gp3}
C {lab_pin.sym} 20 2530 0 1 {name=l292 lab=vdd}
T {gate switch, carries no current} -60 2575 0 0 0.18 0.18 {}
C {pfet.sym} 420 2530 0 0 {name=Nzp3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 2500 0 1 {name=l293 lab=vdd}
C {lab_pin.sym} 400 2530 0 0 {name=l294 lab=sel3}
C {lab_pin.sym} 440 2560 0 1 {name=l295 lab=gp3}
C {lab_pin.sym} 440 2530 0 1 {name=l296 lab=vdd}
T {parks the unselected source} 360 2575 0 0 0.18 0.18 {}
C {pfet.sym} 840 2530 0 0 {name=Nsp3 model=pmos_lvt l=480n nfin=576}
C {lab_pin.sym} 860 2500 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 820 2530 0 0 {name=l298 lab=gp3}
C {lab_pin.sym} 860 2560 0 1 {name=l299 lab=ps3}
C {lab_pin.sym} 860 2530 0 1 {name=l300 lab=vdd}
T {8 units of 72 fins, 480 nm: overdrive for a low gm/Id, still 10% current at the window top at ss} 780 2575 0 0 0.18 0.18 {}
C {pfet.sym} 1260 2530 0 0 {name=Nwpo3 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1280 2500 0 1 {name=l301 lab=ps3}
C {lab_pin.sym} 1240 2530 0 0 {name=l302 lab=dnb}
C {lab_pin.sym} 1280 2560 0 1 {name=l303 lab=out}
C {lab_pin.sym} 1280 2530 0 1 {name=l304 lab=vdd}
T {steers to out, 2 fins a unit} 1200 2575 0 0 0.18 0.18 {}
C {pfet.sym} 1680 2530 0 0 {name=Nwpd3 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1700 2500 0 1 {name=l305 lab=ps3}
C {lab_pin.sym} 1660 2530 0 0 {name=l306 lab=dn2}
C {lab_pin.sym} 1700 2560 0 1 {name=l307 lab=dummy}
C {lab_pin.sym} 1700 2530 0 1 {name=l308 lab=vdd}
T {steers to dummy, equal to its twin} 1620 2575 0 0 0.18 0.18 {}
C {nfet.sym} 2100 2530 0 0 {name=Nsn3 model=nmos_slvt l=2000n nfin=192}
C {lab_pin.sym} 2120 2500 0 1 {name=l309 lab=ns3}
C {lab_pin.sym} 2080 2530 0 0 {name=l310 lab=gn3}
C {lab_pin.sym} 2120 2560 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 2120 2530 0 1 {name=l312 lab=vss}
T {8 units of 24 fins, 2 um slvt: high overdrive with vbn near 0.33 V, fins for a small offset} 2040 2575 0 0 0.18 0.18 {}
C {nfet.sym} 0 2730 0 0 {name=Nwno3 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 2700 0 1 {name=l313 lab=out}
C {lab_pin.sym} -20 2730 0 0 {name=l314 lab=up}
C {lab_pin.sym} 20 2760 0 1 {name=l315 lab=ns3}
C {lab_pin.sym} 20 2730 0 1 {name=l316 lab=vss}
T {steers from out, 2 fins a unit} -60 2775 0 0 0.18 0.18 {}
C {nfet.sym} 420 2730 0 0 {name=Nwnd3 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 440 2700 0 1 {name=l317 lab=dummy}
C {lab_pin.sym} 400 2730 0 0 {name=l318 lab=upb}
C {lab_pin.sym} 440 2760 0 1 {name=l319 lab=ns3}
C {lab_pin.sym} 440 2730 0 1 {name=l320 lab=vss}
T {steers from dummy, equal to its twin} 360 2775 0 0 0.18 0.18 {}
C {pfet.sym} 840 2730 0 0 {name=Nrsp model=pmos_lvt l=480n nfin=720}
C {lab_pin.sym} 860 2700 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 820 2730 0 0 {name=l322 lab=vbp}
C {lab_pin.sym} 860 2760 0 1 {name=l323 lab=rp}
C {lab_pin.sym} 860 2730 0 1 {name=l324 lab=vdd}
T {replica source, ten units like the code-10 array, since every p source follows it} 780 2775 0 0 0.18 0.18 {}
C {pfet.sym} 1260 2730 0 0 {name=Nrwp model=pmos_lvt l=20n nfin=20}
C {lab_pin.sym} 1280 2700 0 1 {name=l325 lab=rp}
C {lab_pin.sym} 1240 2730 0 0 {name=l326 lab=vss}
C {lab_pin.sym} 1280 2760 0 1 {name=l327 lab=rx}
C {lab_pin.sym} 1280 2730 0 1 {name=l328 lab=vdd}
T {replica of a closed switch, ten units} 1200 2775 0 0 0.18 0.18 {}
C {nfet.sym} 1680 2730 0 0 {name=Nrwn model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 1700 2700 0 1 {name=l329 lab=rx}
C {lab_pin.sym} 1660 2730 0 0 {name=l330 lab=vdd}
C {lab_pin.sym} 1700 2760 0 1 {name=l331 lab=rn}
C {lab_pin.sym} 1700 2730 0 1 {name=l332 lab=vss}
T {replica of a closed switch, ten units} 1620 2775 0 0 0.18 0.18 {}
C {nfet.sym} 2100 2730 0 0 {name=Nrsn model=nmos_slvt l=2000n nfin=240}
C {lab_pin.sym} 2120 2700 0 1 {name=l333 lab=rn}
C {lab_pin.sym} 2080 2730 0 0 {name=l334 lab=vbn}
C {lab_pin.sym} 2120 2760 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 2120 2730 0 1 {name=l336 lab=vss}
T {replica sink, ten units like the code-10 array, since every p source follows it} 2040 2775 0 0 0.18 0.18 {}
C {nfet.sym} 0 2930 0 0 {name=Nma model=nmos_slvt l=160n nfin=16}
C {lab_pin.sym} 20 2900 0 1 {name=l337 lab=ma}
C {lab_pin.sym} -20 2930 0 0 {name=l338 lab=rx}
C {lab_pin.sym} 20 2960 0 1 {name=l339 lab=mt}
C {lab_pin.sym} 20 2930 0 1 {name=l340 lab=vss}
T {low-threshold pair, 16 fins at 160 nm: the Vgs of 4 fins at 40 nm, half the offset} -60 2975 0 0 0.18 0.18 {}
C {nfet.sym} 420 2930 0 0 {name=Nmb model=nmos_slvt l=160n nfin=16}
C {lab_pin.sym} 440 2900 0 1 {name=l341 lab=vbp}
C {lab_pin.sym} 400 2930 0 0 {name=l342 lab=out}
C {lab_pin.sym} 440 2960 0 1 {name=l343 lab=mt}
C {lab_pin.sym} 440 2930 0 1 {name=l344 lab=vss}
T {low-threshold pair, 16 fins at 160 nm: the Vgs of 4 fins at 40 nm, half the offset} 360 2975 0 0 0.18 0.18 {}
C {pfet.sym} 840 2930 0 0 {name=Nmc model=pmos_lvt l=240n nfin=16}
C {lab_pin.sym} 860 2900 0 1 {name=l345 lab=vdd}
C {lab_pin.sym} 820 2930 0 0 {name=l346 lab=ma}
C {lab_pin.sym} 860 2960 0 1 {name=l347 lab=ma}
C {lab_pin.sym} 860 2930 0 1 {name=l348 lab=vdd}
T {load mirror, 16 fins at 240 nm: the Vgs of 4 fins at 60 nm, half the offset} 780 2975 0 0 0.18 0.18 {}
C {pfet.sym} 1260 2930 0 0 {name=Nmd model=pmos_lvt l=240n nfin=16}
C {lab_pin.sym} 1280 2900 0 1 {name=l349 lab=vdd}
C {lab_pin.sym} 1240 2930 0 0 {name=l350 lab=ma}
C {lab_pin.sym} 1280 2960 0 1 {name=l351 lab=vbp}
C {lab_pin.sym} 1280 2930 0 1 {name=l352 lab=vdd}
T {load mirror, 16 fins at 240 nm: the Vgs of 4 fins at 60 nm, half the offset} 1200 2975 0 0 0.18 0.18 {}
C {nfet.sym} 1680 2930 0 0 {name=Nmt model=nmos_slvt l=2000n nfin=24}
C {lab_pin.sym} 1700 2900 0 1 {name=l353 lab=mt}
C {lab_pin.sym} 1660 2930 0 0 {name=l354 lab=vbn}
C {lab_pin.sym} 1700 2960 0 1 {name=l355 lab=vss}
C {lab_pin.sym} 1700 2930 0 1 {name=l356 lab=vss}
T {tail, one 5 uA unit, slvt and as long as the sinks} 1620 2975 0 0 0.18 0.18 {}
C {capa.sym} 2100 2930 0 0 {name=C1 value="\{4p*cap_scale\}" m=1}
C {lab_pin.sym} 2100 2900 0 0 {name=l357 lab=vdd}
C {lab_pin.sym} 2100 2960 0 0 {name=l358 lab=vbp}
T {dominant pole of the matching loop} 2040 2975 0 0 0.18 0.18 {}
C {nfet.sym} 0 3130 0 0 {name=Nfa model=nmos_slvt l=40n nfin=64}
C {lab_pin.sym} 20 3100 0 1 {name=l359 lab=fa}
C {lab_pin.sym} -20 3130 0 0 {name=l360 lab=out}
C {lab_pin.sym} 20 3160 0 1 {name=l361 lab=ft}
C {lab_pin.sym} 20 3130 0 1 {name=l362 lab=vss}
T {low-threshold pair, 40 uA a side, 64 fins for a small offset on dummy} -60 3175 0 0 0.18 0.18 {}
C {nfet.sym} 420 3130 0 0 {name=Nfb model=nmos_slvt l=40n nfin=64}
C {lab_pin.sym} 440 3100 0 1 {name=l363 lab=dummy}
C {lab_pin.sym} 400 3130 0 0 {name=l364 lab=dummy}
C {lab_pin.sym} 440 3160 0 1 {name=l365 lab=ft}
C {lab_pin.sym} 440 3130 0 1 {name=l366 lab=vss}
T {low-threshold pair, 40 uA a side, 64 fins for a small offset on dummy} 360 3175 0 0 0.18 0.18 {}
C {pfet.sym} 840 3130 0 0 {name=Nfc model=pmos_lvt l=40n nfin=64}
C {lab_pin.sym} 860 3100 0 1 {name=l367 lab=vdd}
C {lab_pin.sym} 820 3130 0 0 {name=l368 lab=fa}
C {lab_pin.sym} 860 3160 0 1 {name=l369 lab=fa}
C {lab_pin.sym} 860 3130 0 1 {name=l370 lab=vdd}
T {mirror for 40 uA, 64 fins so that dummy follows out to the window top} 780 3175 0 0 0.18 0.18 {}
C {pfet.sym} 1260 3130 0 0 {name=Nfd model=pmos_lvt l=40n nfin=64}
C {lab_pin.sym} 1280 3100 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} 1240 3130 0 0 {name=l372 lab=fa}
C {lab_pin.sym} 1280 3160 0 1 {name=l373 lab=dummy}
C {lab_pin.sym} 1280 3130 0 1 {name=l374 lab=vdd}
T {mirror for 40 uA, 64 fins so that dummy follows out to the window top} 1200 3175 0 0 0.18 0.18 {}
C {nfet.sym} 1680 3130 0 0 {name=Nft model=nmos_slvt l=2000n nfin=384}
C {lab_pin.sym} 1700 3100 0 1 {name=l375 lab=ft}
C {lab_pin.sym} 1660 3130 0 0 {name=l376 lab=vbn}
C {lab_pin.sym} 1700 3160 0 1 {name=l377 lab=vss}
C {lab_pin.sym} 1700 3130 0 1 {name=l378 lab=vss}
T {tail, 16 units, above the largest pump code, slvt and as long as the sinks} 1620 3175 0 0 0.18 0.18 {}
C {capa.sym} 2100 3130 0 0 {name=C2 value="\{0.5p*cap_scale\}" m=1}
C {lab_pin.sym} 2100 3100 0 0 {name=l379 lab=dummy}
C {lab_pin.sym} 2100 3160 0 0 {name=l380 lab=vss}
T {holds dummy during steering steps} 2040 3175 0 0 0.18 0.18 {}
C {pfet.sym} 0 3330 0 0 {name=Ndlp model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 3300 0 1 {name=l381 lab=vdd}
C {lab_pin.sym} -20 3330 0 0 {name=l382 lab=dnb}
C {lab_pin.sym} 20 3360 0 1 {name=l383 lab=dn2}
C {lab_pin.sym} 20 3330 0 1 {name=l384 lab=vdd}
T {dn2 follows dnb, so the dummy switches turn off after the output switch turns on, as on the up side} -60 3375 0 0 0.18 0.18 {}
C {nfet.sym} 420 3330 0 0 {name=Ndln model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 440 3300 0 1 {name=l385 lab=dn2}
C {lab_pin.sym} 400 3330 0 0 {name=l386 lab=dnb}
C {lab_pin.sym} 440 3360 0 1 {name=l387 lab=vss}
C {lab_pin.sym} 440 3330 0 1 {name=l388 lab=vss}
T {sized as the detector's output inverters} 360 3375 0 0 0.18 0.18 {}
C {pfet.sym} 840 3330 0 0 {name=Ndload model=pmos_lvt l=20n nfin=30}
C {lab_pin.sym} 860 3300 0 1 {name=l389 lab=vdd}
C {lab_pin.sym} 820 3330 0 0 {name=l390 lab=dn}
C {lab_pin.sym} 860 3360 0 1 {name=l391 lab=vdd}
C {lab_pin.sym} 860 3330 0 1 {name=l392 lab=vdd}
T {gate load in place of the dummy switches, so dn is loaded as up} 780 3375 0 0 0.18 0.18 {}
