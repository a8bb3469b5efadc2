v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
vco_stage.sch : differential delay cell, symmetric load
============================================================} -400 -700 0 0 0.4 0.4 {}
C {ipin.sym} -600 -500 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -470 0 0 {name=p2 lab=inn}
C {opin.sym} -500 -500 0 0 {name=p3 lab=outp}
C {opin.sym} -500 -470 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 -420 0 0 {name=p5 lab=vctl}
C {ipin.sym} -600 -390 0 0 {name=p6 lab=vbn}
C {ipin.sym} -600 -360 0 0 {name=p7 lab=band0}
C {ipin.sym} -600 -330 0 0 {name=p8 lab=band1}
C {ipin.sym} -600 -300 0 0 {name=p9 lab=band2}
C {ipin.sym} -600 -270 0 0 {name=p12 lab=vfix}
C {iopin.sym} -500 -420 0 0 {name=p10 lab=vdd}
C {iopin.sym} -500 -390 0 0 {name=p11 lab=vss}
T {Input pair and tail} -100 -160 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=1088}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {pair: 16 fins per k, keeps the ring running at the smallest swing at ss} 70 -40 0 0 0.15 0.15 {}
C {nfet.sym} 400 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=1088}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {pair: 16 fins per k, keeps the ring running at the smallest swing at ss} 470 -40 0 0 0.15 0.15 {}
C {nfet.sym} 200 150 0 0 {name=N3 model=nmos_lvt l=40n nfin=544}
C {lab_pin.sym} 220 120 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 150 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 180 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 150 0 0 {name=l12 sig_type=std_logic lab=vss}
T {tail: 2x minimum length for flicker} 270 110 0 0 0.15 0.15 {}
T {Symmetric loads} -100 -460 0 0 0.3 0.3 {}
C {pfet.sym} 0 -300 0 0 {name=N4 model=pmos_slvt l=20n nfin=136}
C {lab_pin.sym} 20 -270 0 0 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 -300 0 0 {name=l14 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 20 -330 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -300 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {biased load: 2k fins, k = 68 sets about 5 mW} 70 -340 0 0 0.15 0.15 {}
C {pfet.sym} 200 -300 0 0 {name=N5 model=pmos_slvt l=20n nfin=68}
C {lab_pin.sym} 220 -270 0 0 {name=l17 sig_type=std_logic lab=outn}
C {lab_pin.sym} 180 -300 0 0 {name=l18 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 -330 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -300 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {diode load: k fins} 270 -340 0 0 0.15 0.15 {}
C {pfet.sym} 400 -300 0 0 {name=N6 model=pmos_slvt l=20n nfin=68}
C {lab_pin.sym} 420 -270 0 0 {name=l21 sig_type=std_logic lab=outn}
C {lab_pin.sym} 380 -300 0 0 {name=l22 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420 -330 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -300 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {cross-coupled load: k fins, equals the diode} 470 -340 0 0 0.15 0.15 {}
C {pfet.sym} 0 -150 0 0 {name=N7 model=pmos_slvt l=20n nfin=170}
C {lab_pin.sym} 20 -120 0 0 {name=l25 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 -150 0 0 {name=l26 sig_type=std_logic lab=vfix}
C {lab_pin.sym} 20 -180 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -150 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {fixed-bias load: 2.5k fins, about half the tail current at mid-window, so Kvco falls} 70 -190 0 0 0.15 0.15 {}
C {pfet.sym} 700 -300 0 0 {name=N8 model=pmos_slvt l=20n nfin=136}
C {lab_pin.sym} 720 -270 0 0 {name=l29 sig_type=std_logic lab=outp}
C {lab_pin.sym} 680 -300 0 0 {name=l30 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 720 -330 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -300 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {biased load: 2k fins, k = 68 sets about 5 mW} 770 -340 0 0 0.15 0.15 {}
C {pfet.sym} 900 -300 0 0 {name=N9 model=pmos_slvt l=20n nfin=68}
C {lab_pin.sym} 920 -270 0 0 {name=l33 sig_type=std_logic lab=outp}
C {lab_pin.sym} 880 -300 0 0 {name=l34 sig_type=std_logic lab=outp}
C {lab_pin.sym} 920 -330 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -300 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {diode load: k fins} 970 -340 0 0 0.15 0.15 {}
C {pfet.sym} 1100 -300 0 0 {name=N10 model=pmos_slvt l=20n nfin=68}
C {lab_pin.sym} 1120 -270 0 0 {name=l37 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1080 -300 0 0 {name=l38 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1120 -330 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -300 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {cross-coupled load: k fins, equals the diode} 1170 -340 0 0 0.15 0.15 {}
C {pfet.sym} 700 -150 0 0 {name=N11 model=pmos_slvt l=20n nfin=170}
C {lab_pin.sym} 720 -120 0 0 {name=l41 sig_type=std_logic lab=outp}
C {lab_pin.sym} 680 -150 0 0 {name=l42 sig_type=std_logic lab=vfix}
C {lab_pin.sym} 720 -180 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -150 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {fixed-bias load: 2.5k fins, about half the tail current at mid-window, so Kvco falls} 770 -190 0 0 0.15 0.15 {}
T {Band switches and capacitors} -100 300 0 0 0.3 0.3 {}
T {band caps 53f, 108f, 222f: the total keeps band 7 below 3.0 GHz at mid-window at ff; 24f moved here from C7, C8 widens the steps, which the spans of the fixed-load lift cover} -100 340 0 0 0.15 0.15 {}
C {capa.sym} 900 100 0 0 {name=C7 value="\{114f*cap_scale\}" m=1}
C {lab_pin.sym} 900 70 0 0 {name=l45 sig_type=std_logic lab=outp}
C {lab_pin.sym} 900 130 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {capa.sym} 1050 100 0 0 {name=C8 value="\{114f*cap_scale\}" m=1}
C {lab_pin.sym} 1050 70 0 0 {name=l47 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1050 130 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {C7, C8 put band 0 near 5.27 GHz at the fast end at ss and -40 C, 6% over the 4.95 GHz range target, with band 7 unchanged} 900 30 0 0 0.15 0.15 {}
C {pfet.sym} -400 450 0 0 {name=N12 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -380 480 0 0 {name=l49 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} -420 450 0 0 {name=l50 sig_type=std_logic lab=band0}
C {lab_pin.sym} -380 420 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 450 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {inverter: drives only two switch gates} -330 410 0 0 0.15 0.15 {}
C {nfet.sym} -400 550 0 0 {name=N13 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -380 520 0 0 {name=l53 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} -420 550 0 0 {name=l54 sig_type=std_logic lab=band0}
C {lab_pin.sym} -380 580 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 550 0 0 {name=l56 sig_type=std_logic lab=vss}
T {inverter: drives only two switch gates} -330 510 0 0 0.15 0.15 {}
C {pfet.sym} 100 450 0 0 {name=N14 model=pmos_lvt l=20n nfin=87}
C {lab_pin.sym} 120 480 0 0 {name=l57 sig_type=std_logic lab=cb0p}
C {lab_pin.sym} 80 450 0 0 {name=l58 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} 120 420 0 0 {name=l59 sig_type=std_logic lab=outp}
C {lab_pin.sym} 120 450 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {switch: 1.5 fins per fF, on resistance well below the cap reactance} 170 410 0 0 0.15 0.15 {}
C {capa.sym} 250 510 0 0 {name=C1 value="\{53f*cap_scale\}" m=1}
C {lab_pin.sym} 250 480 0 0 {name=l61 sig_type=std_logic lab=cb0p}
C {lab_pin.sym} 250 540 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {pfet.sym} 600 450 0 0 {name=N15 model=pmos_lvt l=20n nfin=87}
C {lab_pin.sym} 620 480 0 0 {name=l63 sig_type=std_logic lab=cb0n}
C {lab_pin.sym} 580 450 0 0 {name=l64 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} 620 420 0 0 {name=l65 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 450 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {switch: 1.5 fins per fF, on resistance well below the cap reactance} 670 410 0 0 0.15 0.15 {}
C {capa.sym} 750 510 0 0 {name=C2 value="\{53f*cap_scale\}" m=1}
C {lab_pin.sym} 750 480 0 0 {name=l67 sig_type=std_logic lab=cb0n}
C {lab_pin.sym} 750 540 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {pfet.sym} -400 750 0 0 {name=N16 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -380 780 0 0 {name=l69 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} -420 750 0 0 {name=l70 sig_type=std_logic lab=band1}
C {lab_pin.sym} -380 720 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 750 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {inverter: drives only two switch gates} -330 710 0 0 0.15 0.15 {}
C {nfet.sym} -400 850 0 0 {name=N17 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -380 820 0 0 {name=l73 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} -420 850 0 0 {name=l74 sig_type=std_logic lab=band1}
C {lab_pin.sym} -380 880 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 850 0 0 {name=l76 sig_type=std_logic lab=vss}
T {inverter: drives only two switch gates} -330 810 0 0 0.15 0.15 {}
C {pfet.sym} 100 750 0 0 {name=N18 model=pmos_lvt l=20n nfin=178}
C {lab_pin.sym} 120 780 0 0 {name=l77 sig_type=std_logic lab=cb1p}
C {lab_pin.sym} 80 750 0 0 {name=l78 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} 120 720 0 0 {name=l79 sig_type=std_logic lab=outp}
C {lab_pin.sym} 120 750 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {switch: 1.5 fins per fF, on resistance well below the cap reactance} 170 710 0 0 0.15 0.15 {}
C {capa.sym} 250 810 0 0 {name=C3 value="\{108f*cap_scale\}" m=1}
C {lab_pin.sym} 250 780 0 0 {name=l81 sig_type=std_logic lab=cb1p}
C {lab_pin.sym} 250 840 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {pfet.sym} 600 750 0 0 {name=N19 model=pmos_lvt l=20n nfin=178}
C {lab_pin.sym} 620 780 0 0 {name=l83 sig_type=std_logic lab=cb1n}
C {lab_pin.sym} 580 750 0 0 {name=l84 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} 620 720 0 0 {name=l85 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 750 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {switch: 1.5 fins per fF, on resistance well below the cap reactance} 670 710 0 0 0.15 0.15 {}
C {capa.sym} 750 810 0 0 {name=C4 value="\{108f*cap_scale\}" m=1}
C {lab_pin.sym} 750 780 0 0 {name=l87 sig_type=std_logic lab=cb1n}
C {lab_pin.sym} 750 840 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {pfet.sym} -400 1050 0 0 {name=N20 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -380 1080 0 0 {name=l89 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} -420 1050 0 0 {name=l90 sig_type=std_logic lab=band2}
C {lab_pin.sym} -380 1020 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 1050 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {inverter: drives only two switch gates} -330 1010 0 0 0.15 0.15 {}
C {nfet.sym} -400 1150 0 0 {name=N21 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -380 1120 0 0 {name=l93 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} -420 1150 0 0 {name=l94 sig_type=std_logic lab=band2}
C {lab_pin.sym} -380 1180 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 1150 0 0 {name=l96 sig_type=std_logic lab=vss}
T {inverter: drives only two switch gates} -330 1110 0 0 0.15 0.15 {}
C {pfet.sym} 100 1050 0 0 {name=N22 model=pmos_lvt l=20n nfin=361}
C {lab_pin.sym} 120 1080 0 0 {name=l97 sig_type=std_logic lab=cb2p}
C {lab_pin.sym} 80 1050 0 0 {name=l98 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 120 1020 0 0 {name=l99 sig_type=std_logic lab=outp}
C {lab_pin.sym} 120 1050 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {switch: 1.5 fins per fF, on resistance well below the cap reactance} 170 1010 0 0 0.15 0.15 {}
C {capa.sym} 250 1110 0 0 {name=C5 value="\{222f*cap_scale\}" m=1}
C {lab_pin.sym} 250 1080 0 0 {name=l101 sig_type=std_logic lab=cb2p}
C {lab_pin.sym} 250 1140 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {pfet.sym} 600 1050 0 0 {name=N23 model=pmos_lvt l=20n nfin=361}
C {lab_pin.sym} 620 1080 0 0 {name=l103 sig_type=std_logic lab=cb2n}
C {lab_pin.sym} 580 1050 0 0 {name=l104 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 620 1020 0 0 {name=l105 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 1050 0 0 {name=l106 sig_type=std_logic lab=vdd}
T {switch: 1.5 fins per fF, on resistance well below the cap reactance} 670 1010 0 0 0.15 0.15 {}
C {capa.sym} 750 1110 0 0 {name=C6 value="\{222f*cap_scale\}" m=1}
C {lab_pin.sym} 750 1080 0 0 {name=l107 sig_type=std_logic lab=cb2n}
C {lab_pin.sym} 750 1140 0 0 {name=l108 sig_type=std_logic lab=vdd}
