v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
vco_bias.sch : replica bias for the ring tails and fixed loads
============================================================} -400 -700 0 0 0.4 0.4 {}
C {ipin.sym} -700 -500 0 0 {name=p1 lab=vctl}
C {opin.sym} -700 -470 0 0 {name=p2 lab=vbn}
C {ipin.sym} -700 -455 0 0 {name=p3 lab=en}
C {opin.sym} -700 -440 0 0 {name=p7 lab=vfix}
C {iopin.sym} -700 -410 0 0 {name=p4 lab=iref}
C {iopin.sym} -700 -380 0 0 {name=p5 lab=vdd}
C {iopin.sym} -700 -350 0 0 {name=p6 lab=vss}
T {Replica half cell} -100 -460 0 0 0.3 0.3 {}
C {pfet.sym} 0 -300 0 0 {name=N1 model=pmos_slvt l=20n nfin=136}
C {lab_pin.sym} 20 -270 0 0 {name=l1 sig_type=std_logic lab=vrep}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 20 -330 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {replica biased load: equals the stage} 70 -340 0 0 0.15 0.15 {}
C {pfet.sym} 200 -300 0 0 {name=N2 model=pmos_slvt l=20n nfin=68}
C {lab_pin.sym} 220 -270 0 0 {name=l5 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 180 -300 0 0 {name=l6 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 220 -330 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -300 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {replica diode load: equals the stage} 270 -340 0 0 0.15 0.15 {}
C {pfet.sym} 400 -300 0 0 {name=N3 model=pmos_slvt l=20n nfin=68}
C {lab_pin.sym} 420 -270 0 0 {name=l9 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 380 -300 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -330 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -300 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {replica cross device: gate at the high side, off} 470 -340 0 0 0.15 0.15 {}
C {pfet.sym} 600 -300 0 0 {name=N4 model=pmos_slvt l=20n nfin=170}
C {lab_pin.sym} 620 -270 0 0 {name=l13 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 580 -300 0 0 {name=l14 sig_type=std_logic lab=vfix}
C {lab_pin.sym} 620 -330 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -300 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {replica fixed-bias load: equals the stage} 670 -340 0 0 0.15 0.15 {}
C {nfet.sym} 0 -100 0 0 {name=N5 model=nmos_lvt l=20n nfin=1088}
C {lab_pin.sym} 20 -130 0 0 {name=l17 sig_type=std_logic lab=vrep}
C {lab_pin.sym} -20 -100 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=l19 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 20 -100 0 0 {name=l20 sig_type=std_logic lab=vss}
T {replica pair side: held on, equals the stage} 70 -140 0 0 0.15 0.15 {}
C {nfet.sym} 200 -100 0 0 {name=N6 model=nmos_lvt l=20n nfin=1088}
C {lab_pin.sym} 220 -130 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -100 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -70 0 0 {name=l23 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 220 -100 0 0 {name=l24 sig_type=std_logic lab=vss}
T {replica off side: matches the tail node load} 270 -140 0 0 0.15 0.15 {}
C {nfet.sym} 0 50 0 0 {name=N7 model=nmos_lvt l=40n nfin=544}
C {lab_pin.sym} 20 20 0 0 {name=l25 sig_type=std_logic lab=rtail}
C {lab_pin.sym} -20 50 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 80 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 50 0 0 {name=l28 sig_type=std_logic lab=vss}
T {replica tail: equals the stage} 70 10 0 0 0.15 0.15 {}
T {Reference mirror} 900 -460 0 0 0.3 0.3 {}
C {pfet.sym} 1000 -300 0 0 {name=N8 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1020 -270 0 0 {name=l29 sig_type=std_logic lab=iref}
C {lab_pin.sym} 980 -300 0 0 {name=l30 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1020 -330 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -300 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {iref diode: 10 uA from the pin} 1070 -340 0 0 0.15 0.15 {}
C {pfet.sym} 1200 -300 0 0 {name=N9 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 -270 0 0 {name=l33 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1180 -300 0 0 {name=l34 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 -330 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -300 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {disable: turns every mirror off} 1270 -340 0 0 0.15 0.15 {}
C {pfet.sym} 1400 -300 0 0 {name=N10 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1420 -270 0 0 {name=l37 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 1380 -300 0 0 {name=l38 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1420 -330 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -300 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {p pair tail: mirror of iref} 1470 -340 0 0 0.15 0.15 {}
C {pfet.sym} 1600 -300 0 0 {name=N11 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1620 -270 0 0 {name=l41 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1580 -300 0 0 {name=l42 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1620 -330 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -300 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {feeds the n mirror: 1:1} 1670 -340 0 0 0.15 0.15 {}
C {nfet.sym} 1600 -100 0 0 {name=N12 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1620 -130 0 0 {name=l45 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1580 -100 0 0 {name=l46 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1620 -70 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -100 0 0 {name=l48 sig_type=std_logic lab=vss}
T {n mirror diode} 1670 -140 0 0 0.15 0.15 {}
C {nfet.sym} 1800 -100 0 0 {name=N13 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1820 -130 0 0 {name=l49 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 1780 -100 0 0 {name=l50 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1820 -70 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -100 0 0 {name=l52 sig_type=std_logic lab=vss}
T {n pair tail: mirror of nref} 1870 -140 0 0 0.15 0.15 {}
T {Error amplifier (both input pairs)} -100 250 0 0 0.3 0.3 {}
C {nfet.sym} 0 500 0 0 {name=N14 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 470 0 0 {name=l53 sig_type=std_logic lab=na}
C {lab_pin.sym} -20 500 0 0 {name=l54 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 20 530 0 0 {name=l55 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 20 500 0 0 {name=l56 sig_type=std_logic lab=vss}
T {n pair: works at high vctl} 70 460 0 0 0.15 0.15 {}
C {nfet.sym} 200 500 0 0 {name=N15 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 470 0 0 {name=l57 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 500 0 0 {name=l58 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 220 530 0 0 {name=l59 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 220 500 0 0 {name=l60 sig_type=std_logic lab=vss}
T {n pair: works at high vctl} 270 460 0 0 0.15 0.15 {}
C {pfet.sym} 0 350 0 0 {name=N16 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 20 380 0 0 {name=l61 sig_type=std_logic lab=na}
C {lab_pin.sym} -20 350 0 0 {name=l62 sig_type=std_logic lab=na}
C {lab_pin.sym} 20 320 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 350 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {n pair mirror: long for matching} 70 310 0 0 0.15 0.15 {}
C {pfet.sym} 200 350 0 0 {name=N17 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 220 380 0 0 {name=l65 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 350 0 0 {name=l66 sig_type=std_logic lab=na}
C {lab_pin.sym} 220 320 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 350 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {n pair mirror: long for matching} 270 310 0 0 0.15 0.15 {}
C {pfet.sym} 500 350 0 0 {name=N18 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 380 0 0 {name=l69 sig_type=std_logic lab=pa}
C {lab_pin.sym} 480 350 0 0 {name=l70 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 520 320 0 0 {name=l71 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 520 350 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {p pair: works at low vctl} 570 310 0 0 0.15 0.15 {}
C {pfet.sym} 700 350 0 0 {name=N19 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 720 380 0 0 {name=l73 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 680 350 0 0 {name=l74 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 720 320 0 0 {name=l75 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 720 350 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {p pair: works at low vctl} 770 310 0 0 0.15 0.15 {}
C {nfet.sym} 500 500 0 0 {name=N20 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 520 470 0 0 {name=l77 sig_type=std_logic lab=pa}
C {lab_pin.sym} 480 500 0 0 {name=l78 sig_type=std_logic lab=pa}
C {lab_pin.sym} 520 530 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 500 0 0 {name=l80 sig_type=std_logic lab=vss}
T {p pair mirror: long for matching} 570 460 0 0 0.15 0.15 {}
C {nfet.sym} 700 500 0 0 {name=N21 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 720 470 0 0 {name=l81 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 680 500 0 0 {name=l82 sig_type=std_logic lab=pa}
C {lab_pin.sym} 720 530 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 500 0 0 {name=l84 sig_type=std_logic lab=vss}
T {p pair mirror: long for matching} 770 460 0 0 0.15 0.15 {}
C {capa.sym} 900 500 0 0 {name=C1 value="\{200f*cap_scale\}" m=1}
C {lab_pin.sym} 900 470 0 0 {name=l85 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 900 530 0 0 {name=l86 sig_type=std_logic lab=vss}
T {C1 is the dominant pole of the replica loop} 950 450 0 0 0.15 0.15 {}
T {Start-up and enable} -100 700 0 0 0.3 0.3 {}
C {pfet.sym} 0 850 0 0 {name=N22 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 20 880 0 0 {name=l87 sig_type=std_logic lab=kick}
C {lab_pin.sym} -20 850 0 0 {name=l88 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 820 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 850 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {start-up source: a fraction of iref} 70 810 0 0 0.15 0.15 {}
C {nfet.sym} 200 850 0 0 {name=N23 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 220 820 0 0 {name=l91 sig_type=std_logic lab=kick}
C {lab_pin.sym} 180 850 0 0 {name=l92 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 880 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 850 0 0 {name=l94 sig_type=std_logic lab=vss}
T {senses tail current: wins over the source once running} 270 810 0 0 0.15 0.15 {}
C {nfet.sym} 400 850 0 0 {name=N24 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 820 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 850 0 0 {name=l96 sig_type=std_logic lab=kick}
C {lab_pin.sym} 420 880 0 0 {name=l97 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 850 0 0 {name=l98 sig_type=std_logic lab=vss}
T {start-up follower: lifts vbn from zero} 470 810 0 0 0.15 0.15 {}
C {pfet.sym} 600 850 0 0 {name=N25 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 880 0 0 {name=l99 sig_type=std_logic lab=enb}
C {lab_pin.sym} 580 850 0 0 {name=l100 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 820 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 850 0 0 {name=l102 sig_type=std_logic lab=vdd}
T {enable inverter: light load} 670 810 0 0 0.15 0.15 {}
C {nfet.sym} 600 1000 0 0 {name=N26 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 970 0 0 {name=l103 sig_type=std_logic lab=enb}
C {lab_pin.sym} 580 1000 0 0 {name=l104 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 1030 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1000 0 0 {name=l106 sig_type=std_logic lab=vss}
T {enable inverter: light load} 670 960 0 0 0.15 0.15 {}
C {nfet.sym} 800 850 0 0 {name=N27 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 820 0 0 {name=l107 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 780 850 0 0 {name=l108 sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 880 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 850 0 0 {name=l110 sig_type=std_logic lab=vss}
T {disable: pulls vbn to vss} 870 810 0 0 0.15 0.15 {}
C {nfet.sym} 1000 850 0 0 {name=N28 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 820 0 0 {name=l111 sig_type=std_logic lab=kick}
C {lab_pin.sym} 980 850 0 0 {name=l112 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1020 880 0 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 850 0 0 {name=l114 sig_type=std_logic lab=vss}
T {disable: holds the start-up off} 1070 810 0 0 0.15 0.15 {}
T {Fixed load bias} 900 100 0 0 0.3 0.3 {}
C {nfet.sym} 1000 250 0 0 {name=N29 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1020 220 0 0 {name=l115 sig_type=std_logic lab=vfix}
C {lab_pin.sym} 980 250 0 0 {name=l116 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1020 280 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 250 0 0 {name=l118 sig_type=std_logic lab=vss}
T {2x the n mirror: 20 uA into the fixed-load diode} 1070 210 0 0 0.15 0.15 {}
C {pfet.sym} 1200 150 0 0 {name=N30 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1220 180 0 0 {name=l119 sig_type=std_logic lab=vfix}
C {lab_pin.sym} 1180 150 0 0 {name=l120 sig_type=std_logic lab=vfix}
C {lab_pin.sym} 1220 120 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 150 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {diode: 5 uA a fin, so each fixed-load fin carries 5 uA} 1270 110 0 0 0.15 0.15 {}
C {capa.sym} 1400 150 0 0 {name=C2 value="\{1p*cap_scale\}" m=1}
C {lab_pin.sym} 1400 120 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 180 0 0 {name=l124 sig_type=std_logic lab=vfix}
T {C2 filters the mirror noise, which the 382:1 ratio would carry into every fixed load} 1450 110 0 0 0.15 0.15 {}
C {capa.sym} 800 -150 0 0 {name=C3 value="\{154f*cap_scale\}" m=1}
C {lab_pin.sym} 800 -180 0 0 {name=l125 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 800 -120 0 0 {name=l126 sig_type=std_logic lab=vdd}
T {C3 equals the stage C7, so vrep carries the load of a ring node} 850 -190 0 0 0.15 0.15 {}
T {Swing floor} -100 1250 0 0 0.3 0.3 {}
C {pfet.sym} 0 1400 0 0 {name=N31 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1370 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l128 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1430 0 0 {name=l129 sig_type=std_logic lab=ctop}
C {lab_pin.sym} 20 1400 0 0 {name=l130 sig_type=std_logic lab=vdd}
T {divider switch: drop negligible at 7 uA} 70 1360 0 0 0.15 0.15 {}
C {res.sym} 300 1400 0 0 {name=R4 value="\{15k*res_scale\}" m=1}
C {lab_pin.sym} 300 1370 0 0 {name=l131 sig_type=std_logic lab=ctop}
C {lab_pin.sym} 300 1430 0 0 {name=l132 sig_type=std_logic lab=vclamp}
T {R4, R5 put vclamp at 0.85 vdd} 350 1360 0 0 0.15 0.15 {}
C {res.sym} 500 1400 0 0 {name=R5 value="\{85k*res_scale\}" m=1}
C {lab_pin.sym} 500 1370 0 0 {name=l133 sig_type=std_logic lab=vclamp}
C {lab_pin.sym} 500 1430 0 0 {name=l134 sig_type=std_logic lab=vss}
C {capa.sym} 700 1400 0 0 {name=C4 value="\{1p*cap_scale\}" m=1}
C {lab_pin.sym} 700 1370 0 0 {name=l135 sig_type=std_logic lab=vclamp}
C {lab_pin.sym} 700 1430 0 0 {name=l136 sig_type=std_logic lab=vss}
T {C4 filters the divider noise} 750 1360 0 0 0.15 0.15 {}
C {nfet.sym} 0 1600 0 0 {name=N32 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1570 0 0 {name=l137 sig_type=std_logic lab=vlift}
C {lab_pin.sym} -20 1600 0 0 {name=l138 sig_type=std_logic lab=vclamp}
C {lab_pin.sym} 20 1630 0 0 {name=l139 sig_type=std_logic lab=ftail}
C {lab_pin.sym} 20 1600 0 0 {name=l140 sig_type=std_logic lab=vss}
T {floor pair, reference side} 70 1560 0 0 0.15 0.15 {}
C {nfet.sym} 300 1600 0 0 {name=N33 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 320 1570 0 0 {name=l141 sig_type=std_logic lab=fm}
C {lab_pin.sym} 280 1600 0 0 {name=l142 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 320 1630 0 0 {name=l143 sig_type=std_logic lab=ftail}
C {lab_pin.sym} 320 1600 0 0 {name=l144 sig_type=std_logic lab=vss}
T {3x the reference side: the offset grows with temperature, so the floor is widest at ss} 370 1560 0 0 0.15 0.15 {}
C {nfet.sym} 150 1750 0 0 {name=N34 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 170 1720 0 0 {name=l145 sig_type=std_logic lab=ftail}
C {lab_pin.sym} 130 1750 0 0 {name=l146 sig_type=std_logic lab=nref}
C {lab_pin.sym} 170 1780 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 1750 0 0 {name=l148 sig_type=std_logic lab=vss}
T {floor pair tail: 5 uA from nref} 220 1710 0 0 0.15 0.15 {}
C {pfet.sym} 0 1500 0 0 {name=N35 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 20 1470 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l150 sig_type=std_logic lab=fm}
C {lab_pin.sym} 20 1530 0 0 {name=l151 sig_type=std_logic lab=fm}
C {lab_pin.sym} 20 1500 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {floor mirror: long for matching} 70 1460 0 0 0.15 0.15 {}
C {pfet.sym} 300 1500 0 0 {name=N36 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 320 1470 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1500 0 0 {name=l154 sig_type=std_logic lab=fm}
C {lab_pin.sym} 320 1530 0 0 {name=l155 sig_type=std_logic lab=vlift}
C {lab_pin.sym} 320 1500 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {floor mirror: long for matching} 370 1460 0 0 0.15 0.15 {}
C {capa.sym} 1100 1600 0 0 {name=C5 value="\{30f*cap_scale\}" m=1}
C {lab_pin.sym} 1100 1570 0 0 {name=l157 sig_type=std_logic lab=vlift}
C {lab_pin.sym} 1100 1630 0 0 {name=l158 sig_type=std_logic lab=vss}
T {without C5 the floor loop rings at ff} 1150 1560 0 0 0.15 0.15 {}
C {nfet.sym} 1300 1600 0 0 {name=N37 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1320 1570 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1600 0 0 {name=l160 sig_type=std_logic lab=vlift}
C {lab_pin.sym} 1320 1630 0 0 {name=l161 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1320 1600 0 0 {name=l162 sig_type=std_logic lab=vss}
T {follower: lifts vbn against the n pair sink, slvt for headroom at ss} 1370 1560 0 0 0.15 0.15 {}
C {nfet.sym} 1600 1600 0 0 {name=N38 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 1570 0 0 {name=l163 sig_type=std_logic lab=vlift}
C {lab_pin.sym} 1580 1600 0 0 {name=l164 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1620 1630 0 0 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1600 0 0 {name=l166 sig_type=std_logic lab=vss}
T {disable: holds the floor off} 1670 1560 0 0 0.15 0.15 {}
T {Fixed-load lift above the swing floor} -100 1840 0 0 0.3 0.3 {}
C {nfet.sym} 0 1950 0 0 {name=N39 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 1920 0 0 {name=l167 sig_type=std_logic lab=tm}
C {lab_pin.sym} -20 1950 0 0 {name=l168 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 20 1980 0 0 {name=l169 sig_type=std_logic lab=tsa}
C {lab_pin.sym} 20 1950 0 0 {name=l170 sig_type=std_logic lab=vss}
T {lift pair: 8 fins keep vgs near threshold, so the lift is off below mid-window at ff} 70 1910 0 0 0.15 0.15 {}
C {nfet.sym} 300 1950 0 0 {name=N40 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 320 1920 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1950 0 0 {name=l172 sig_type=std_logic lab=vclamp}
C {lab_pin.sym} 320 1980 0 0 {name=l173 sig_type=std_logic lab=tsb}
C {lab_pin.sym} 320 1950 0 0 {name=l174 sig_type=std_logic lab=vss}
T {lift pair reference side} 370 1910 0 0 0.15 0.15 {}
C {res.sym} 600 1950 0 0 {name=R6 value="\{4k*res_scale\}" m=1}
C {lab_pin.sym} 600 1920 0 0 {name=l175 sig_type=std_logic lab=tsa}
C {lab_pin.sym} 600 1980 0 0 {name=l176 sig_type=std_logic lab=tsb}
T {R6 keeps the lift rising up to the pump limit; 13.3k leaked 2 uA at the ff lock points and broke the jitter row} 650 1910 0 0 0.15 0.15 {}
C {nfet.sym} 0 2150 0 0 {name=N41 model=nmos_lvt l=40n nfin=3}
C {lab_pin.sym} 20 2120 0 0 {name=l177 sig_type=std_logic lab=tsa}
C {lab_pin.sym} -20 2150 0 0 {name=l178 sig_type=std_logic lab=nref}
C {lab_pin.sym} 20 2180 0 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2150 0 0 {name=l180 sig_type=std_logic lab=vss}
T {lift tail: 7.5 uA from nref} 70 2110 0 0 0.15 0.15 {}
C {nfet.sym} 300 2150 0 0 {name=N42 model=nmos_lvt l=40n nfin=3}
C {lab_pin.sym} 320 2120 0 0 {name=l181 sig_type=std_logic lab=tsb}
C {lab_pin.sym} 280 2150 0 0 {name=l182 sig_type=std_logic lab=nref}
C {lab_pin.sym} 320 2180 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2150 0 0 {name=l184 sig_type=std_logic lab=vss}
T {lift tail: 7.5 uA from nref} 370 2110 0 0 0.15 0.15 {}
C {pfet.sym} 900 1950 0 0 {name=N43 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 920 1920 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1950 0 0 {name=l186 sig_type=std_logic lab=tm}
C {lab_pin.sym} 920 1980 0 0 {name=l187 sig_type=std_logic lab=tm}
C {lab_pin.sym} 920 1950 0 0 {name=l188 sig_type=std_logic lab=vdd}
T {lift mirror diode} 970 1910 0 0 0.15 0.15 {}
C {pfet.sym} 1200 1950 0 0 {name=N44 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1220 1920 0 0 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1950 0 0 {name=l190 sig_type=std_logic lab=tm}
C {lab_pin.sym} 1220 1980 0 0 {name=l191 sig_type=std_logic lab=vfix}
C {lab_pin.sym} 1220 1950 0 0 {name=l192 sig_type=std_logic lab=vdd}
T {lift output: takes up to 15 of the 20 uA of N29 from the vfix diode, so the fixed loads never turn fully off and the ring keeps running} 1270 1910 0 0 0.15 0.15 {}
