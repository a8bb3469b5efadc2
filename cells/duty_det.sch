v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
duty_det.sch : phase select, averaging and chopped comparator
============================================================} -400 -700 0 0 0.4 0.4 {}
C {ipin.sym} -400 -560 0 0 {name=p1 lab=ph0}
C {ipin.sym} -400 -530 0 0 {name=p2 lab=ph1}
C {ipin.sym} -400 -500 0 0 {name=p3 lab=ph2}
C {ipin.sym} -400 -470 0 0 {name=p4 lab=ph3}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=ph4}
C {ipin.sym} -400 -410 0 0 {name=p6 lab=ph5}
C {ipin.sym} -400 -380 0 0 {name=p7 lab=ph6}
C {ipin.sym} -400 -350 0 0 {name=p8 lab=ph7}
C {ipin.sym} -400 -320 0 0 {name=p9 lab=dsel0}
C {ipin.sym} -400 -290 0 0 {name=p10 lab=dsel1}
C {ipin.sym} -400 -260 0 0 {name=p11 lab=dsel2}
C {ipin.sym} -400 -230 0 0 {name=p12 lab=chop}
C {ipin.sym} -400 -200 0 0 {name=p13 lab=clk}
C {opin.sym} -400 -170 0 0 {name=p14 lab=dout}
C {iopin.sym} -400 -140 0 0 {name=p15 lab=vdd}
C {iopin.sym} -400 -110 0 0 {name=p16 lab=vss}
T {---- Select inverters ----} 0 -660 0 0 0.25 0.25 {}
C {pfet.sym} 0 -560 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -590 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -560 0 0 {name=l2 lab=dsel0}
C {lab_pin.sym} 20 -530 0 0 {name=l3 lab=dsel0b}
C {lab_pin.sym} 20 -560 0 0 {name=l4 lab=vdd}
T {static select} 30 -538 0 0 0.15 0.15 {}
C {nfet.sym} 0 -440 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -470 0 0 {name=l5 lab=dsel0b}
C {lab_pin.sym} -20 -440 0 0 {name=l6 lab=dsel0}
C {lab_pin.sym} 20 -410 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -440 0 0 {name=l8 lab=vss}
T {static select} 30 -418 0 0 0.15 0.15 {}
C {pfet.sym} 300 -560 0 0 {name=N3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 -590 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 280 -560 0 0 {name=l10 lab=dsel1}
C {lab_pin.sym} 320 -530 0 0 {name=l11 lab=dsel1b}
C {lab_pin.sym} 320 -560 0 0 {name=l12 lab=vdd}
T {static select} 330 -538 0 0 0.15 0.15 {}
C {nfet.sym} 300 -440 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 -470 0 0 {name=l13 lab=dsel1b}
C {lab_pin.sym} 280 -440 0 0 {name=l14 lab=dsel1}
C {lab_pin.sym} 320 -410 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 -440 0 0 {name=l16 lab=vss}
T {static select} 330 -418 0 0 0.15 0.15 {}
C {pfet.sym} 600 -560 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -590 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 580 -560 0 0 {name=l18 lab=dsel2}
C {lab_pin.sym} 620 -530 0 0 {name=l19 lab=dsel2b}
C {lab_pin.sym} 620 -560 0 0 {name=l20 lab=vdd}
T {static select} 630 -538 0 0 0.15 0.15 {}
C {nfet.sym} 600 -440 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -470 0 0 {name=l21 lab=dsel2b}
C {lab_pin.sym} 580 -440 0 0 {name=l22 lab=dsel2}
C {lab_pin.sym} 620 -410 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 -440 0 0 {name=l24 lab=vss}
T {static select} 630 -418 0 0 0.15 0.15 {}
C {pfet.sym} 900 -560 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 -590 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 880 -560 0 0 {name=l26 lab=chop}
C {lab_pin.sym} 920 -530 0 0 {name=l27 lab=chopb}
C {lab_pin.sym} 920 -560 0 0 {name=l28 lab=vdd}
T {static chop} 930 -538 0 0 0.15 0.15 {}
C {nfet.sym} 900 -440 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 -470 0 0 {name=l29 lab=chopb}
C {lab_pin.sym} 880 -440 0 0 {name=l30 lab=chop}
C {lab_pin.sym} 920 -410 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 -440 0 0 {name=l32 lab=vss}
T {static chop} 930 -418 0 0 0.15 0.15 {}
T {---- Phase tree ----} 0 -260 0 0 0.25 0.25 {}
C {nfet.sym} 0 -160 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -190 0 0 {name=l33 lab=m0}
C {lab_pin.sym} -20 -160 0 0 {name=l34 lab=dsel0b}
C {lab_pin.sym} 20 -130 0 0 {name=l35 lab=a0}
C {lab_pin.sym} 20 -160 0 0 {name=l36 lab=vss}
T {one fin, passes a settled average} 30 -138 0 0 0.15 0.15 {}
C {pfet.sym} 0 -40 0 0 {name=N10 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -70 0 0 {name=l37 lab=m0}
C {lab_pin.sym} -20 -40 0 0 {name=l38 lab=dsel0}
C {lab_pin.sym} 20 -10 0 0 {name=l39 lab=a0}
C {lab_pin.sym} 20 -40 0 0 {name=l40 lab=vdd}
T {one fin, passes a settled average} 30 -18 0 0 0.15 0.15 {}
C {nfet.sym} 250 -160 0 0 {name=N11 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 270 -190 0 0 {name=l41 lab=m1}
C {lab_pin.sym} 230 -160 0 0 {name=l42 lab=dsel0}
C {lab_pin.sym} 270 -130 0 0 {name=l43 lab=a0}
C {lab_pin.sym} 270 -160 0 0 {name=l44 lab=vss}
T {one fin, passes a settled average} 280 -138 0 0 0.15 0.15 {}
C {pfet.sym} 250 -40 0 0 {name=N12 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 270 -70 0 0 {name=l45 lab=m1}
C {lab_pin.sym} 230 -40 0 0 {name=l46 lab=dsel0b}
C {lab_pin.sym} 270 -10 0 0 {name=l47 lab=a0}
C {lab_pin.sym} 270 -40 0 0 {name=l48 lab=vdd}
T {one fin, passes a settled average} 280 -18 0 0 0.15 0.15 {}
C {nfet.sym} 500 -160 0 0 {name=N13 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 -190 0 0 {name=l49 lab=m2}
C {lab_pin.sym} 480 -160 0 0 {name=l50 lab=dsel0b}
C {lab_pin.sym} 520 -130 0 0 {name=l51 lab=a1}
C {lab_pin.sym} 520 -160 0 0 {name=l52 lab=vss}
T {one fin, passes a settled average} 530 -138 0 0 0.15 0.15 {}
C {pfet.sym} 500 -40 0 0 {name=N14 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 -70 0 0 {name=l53 lab=m2}
C {lab_pin.sym} 480 -40 0 0 {name=l54 lab=dsel0}
C {lab_pin.sym} 520 -10 0 0 {name=l55 lab=a1}
C {lab_pin.sym} 520 -40 0 0 {name=l56 lab=vdd}
T {one fin, passes a settled average} 530 -18 0 0 0.15 0.15 {}
C {nfet.sym} 750 -160 0 0 {name=N15 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 770 -190 0 0 {name=l57 lab=m3}
C {lab_pin.sym} 730 -160 0 0 {name=l58 lab=dsel0}
C {lab_pin.sym} 770 -130 0 0 {name=l59 lab=a1}
C {lab_pin.sym} 770 -160 0 0 {name=l60 lab=vss}
T {one fin, passes a settled average} 780 -138 0 0 0.15 0.15 {}
C {pfet.sym} 750 -40 0 0 {name=N16 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 770 -70 0 0 {name=l61 lab=m3}
C {lab_pin.sym} 730 -40 0 0 {name=l62 lab=dsel0b}
C {lab_pin.sym} 770 -10 0 0 {name=l63 lab=a1}
C {lab_pin.sym} 770 -40 0 0 {name=l64 lab=vdd}
T {one fin, passes a settled average} 780 -18 0 0 0.15 0.15 {}
C {nfet.sym} 1000 -160 0 0 {name=N17 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 -190 0 0 {name=l65 lab=m4}
C {lab_pin.sym} 980 -160 0 0 {name=l66 lab=dsel0b}
C {lab_pin.sym} 1020 -130 0 0 {name=l67 lab=a2}
C {lab_pin.sym} 1020 -160 0 0 {name=l68 lab=vss}
T {one fin, passes a settled average} 1030 -138 0 0 0.15 0.15 {}
C {pfet.sym} 1000 -40 0 0 {name=N18 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 -70 0 0 {name=l69 lab=m4}
C {lab_pin.sym} 980 -40 0 0 {name=l70 lab=dsel0}
C {lab_pin.sym} 1020 -10 0 0 {name=l71 lab=a2}
C {lab_pin.sym} 1020 -40 0 0 {name=l72 lab=vdd}
T {one fin, passes a settled average} 1030 -18 0 0 0.15 0.15 {}
C {nfet.sym} 1250 -160 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1270 -190 0 0 {name=l73 lab=m5}
C {lab_pin.sym} 1230 -160 0 0 {name=l74 lab=dsel0}
C {lab_pin.sym} 1270 -130 0 0 {name=l75 lab=a2}
C {lab_pin.sym} 1270 -160 0 0 {name=l76 lab=vss}
T {one fin, passes a settled average} 1280 -138 0 0 0.15 0.15 {}
C {pfet.sym} 1250 -40 0 0 {name=N20 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1270 -70 0 0 {name=l77 lab=m5}
C {lab_pin.sym} 1230 -40 0 0 {name=l78 lab=dsel0b}
C {lab_pin.sym} 1270 -10 0 0 {name=l79 lab=a2}
C {lab_pin.sym} 1270 -40 0 0 {name=l80 lab=vdd}
T {one fin, passes a settled average} 1280 -18 0 0 0.15 0.15 {}
C {nfet.sym} 1500 -160 0 0 {name=N21 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 -190 0 0 {name=l81 lab=m6}
C {lab_pin.sym} 1480 -160 0 0 {name=l82 lab=dsel0b}
C {lab_pin.sym} 1520 -130 0 0 {name=l83 lab=a3}
C {lab_pin.sym} 1520 -160 0 0 {name=l84 lab=vss}
T {one fin, passes a settled average} 1530 -138 0 0 0.15 0.15 {}
C {pfet.sym} 1500 -40 0 0 {name=N22 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 -70 0 0 {name=l85 lab=m6}
C {lab_pin.sym} 1480 -40 0 0 {name=l86 lab=dsel0}
C {lab_pin.sym} 1520 -10 0 0 {name=l87 lab=a3}
C {lab_pin.sym} 1520 -40 0 0 {name=l88 lab=vdd}
T {one fin, passes a settled average} 1530 -18 0 0 0.15 0.15 {}
C {nfet.sym} 1750 -160 0 0 {name=N23 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1770 -190 0 0 {name=l89 lab=m7}
C {lab_pin.sym} 1730 -160 0 0 {name=l90 lab=dsel0}
C {lab_pin.sym} 1770 -130 0 0 {name=l91 lab=a3}
C {lab_pin.sym} 1770 -160 0 0 {name=l92 lab=vss}
T {one fin, passes a settled average} 1780 -138 0 0 0.15 0.15 {}
C {pfet.sym} 1750 -40 0 0 {name=N24 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1770 -70 0 0 {name=l93 lab=m7}
C {lab_pin.sym} 1730 -40 0 0 {name=l94 lab=dsel0b}
C {lab_pin.sym} 1770 -10 0 0 {name=l95 lab=a3}
C {lab_pin.sym} 1770 -40 0 0 {name=l96 lab=vdd}
T {one fin, passes a settled average} 1780 -18 0 0 0.15 0.15 {}
C {nfet.sym} 2000 -160 0 0 {name=N25 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 -190 0 0 {name=l97 lab=a0}
C {lab_pin.sym} 1980 -160 0 0 {name=l98 lab=dsel1b}
C {lab_pin.sym} 2020 -130 0 0 {name=l99 lab=b0}
C {lab_pin.sym} 2020 -160 0 0 {name=l100 lab=vss}
T {one fin, passes a settled average} 2030 -138 0 0 0.15 0.15 {}
C {pfet.sym} 2000 -40 0 0 {name=N26 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 -70 0 0 {name=l101 lab=a0}
C {lab_pin.sym} 1980 -40 0 0 {name=l102 lab=dsel1}
C {lab_pin.sym} 2020 -10 0 0 {name=l103 lab=b0}
C {lab_pin.sym} 2020 -40 0 0 {name=l104 lab=vdd}
T {one fin, passes a settled average} 2030 -18 0 0 0.15 0.15 {}
C {nfet.sym} 2250 -160 0 0 {name=N27 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2270 -190 0 0 {name=l105 lab=a1}
C {lab_pin.sym} 2230 -160 0 0 {name=l106 lab=dsel1}
C {lab_pin.sym} 2270 -130 0 0 {name=l107 lab=b0}
C {lab_pin.sym} 2270 -160 0 0 {name=l108 lab=vss}
T {one fin, passes a settled average} 2280 -138 0 0 0.15 0.15 {}
C {pfet.sym} 2250 -40 0 0 {name=N28 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2270 -70 0 0 {name=l109 lab=a1}
C {lab_pin.sym} 2230 -40 0 0 {name=l110 lab=dsel1b}
C {lab_pin.sym} 2270 -10 0 0 {name=l111 lab=b0}
C {lab_pin.sym} 2270 -40 0 0 {name=l112 lab=vdd}
T {one fin, passes a settled average} 2280 -18 0 0 0.15 0.15 {}
C {nfet.sym} 2500 -160 0 0 {name=N29 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2520 -190 0 0 {name=l113 lab=a2}
C {lab_pin.sym} 2480 -160 0 0 {name=l114 lab=dsel1b}
C {lab_pin.sym} 2520 -130 0 0 {name=l115 lab=b1}
C {lab_pin.sym} 2520 -160 0 0 {name=l116 lab=vss}
T {one fin, passes a settled average} 2530 -138 0 0 0.15 0.15 {}
C {pfet.sym} 2500 -40 0 0 {name=N30 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2520 -70 0 0 {name=l117 lab=a2}
C {lab_pin.sym} 2480 -40 0 0 {name=l118 lab=dsel1}
C {lab_pin.sym} 2520 -10 0 0 {name=l119 lab=b1}
C {lab_pin.sym} 2520 -40 0 0 {name=l120 lab=vdd}
T {one fin, passes a settled average} 2530 -18 0 0 0.15 0.15 {}
C {nfet.sym} 2750 -160 0 0 {name=N31 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2770 -190 0 0 {name=l121 lab=a3}
C {lab_pin.sym} 2730 -160 0 0 {name=l122 lab=dsel1}
C {lab_pin.sym} 2770 -130 0 0 {name=l123 lab=b1}
C {lab_pin.sym} 2770 -160 0 0 {name=l124 lab=vss}
T {one fin, passes a settled average} 2780 -138 0 0 0.15 0.15 {}
C {pfet.sym} 2750 -40 0 0 {name=N32 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2770 -70 0 0 {name=l125 lab=a3}
C {lab_pin.sym} 2730 -40 0 0 {name=l126 lab=dsel1b}
C {lab_pin.sym} 2770 -10 0 0 {name=l127 lab=b1}
C {lab_pin.sym} 2770 -40 0 0 {name=l128 lab=vdd}
T {one fin, passes a settled average} 2780 -18 0 0 0.15 0.15 {}
C {nfet.sym} 3000 -160 0 0 {name=N33 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 -190 0 0 {name=l129 lab=b0}
C {lab_pin.sym} 2980 -160 0 0 {name=l130 lab=dsel2b}
C {lab_pin.sym} 3020 -130 0 0 {name=l131 lab=sel}
C {lab_pin.sym} 3020 -160 0 0 {name=l132 lab=vss}
T {one fin, passes a settled average} 3030 -138 0 0 0.15 0.15 {}
C {pfet.sym} 3000 -40 0 0 {name=N34 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 -70 0 0 {name=l133 lab=b0}
C {lab_pin.sym} 2980 -40 0 0 {name=l134 lab=dsel2}
C {lab_pin.sym} 3020 -10 0 0 {name=l135 lab=sel}
C {lab_pin.sym} 3020 -40 0 0 {name=l136 lab=vdd}
T {one fin, passes a settled average} 3030 -18 0 0 0.15 0.15 {}
C {nfet.sym} 3250 -160 0 0 {name=N35 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3270 -190 0 0 {name=l137 lab=b1}
C {lab_pin.sym} 3230 -160 0 0 {name=l138 lab=dsel2}
C {lab_pin.sym} 3270 -130 0 0 {name=l139 lab=sel}
C {lab_pin.sym} 3270 -160 0 0 {name=l140 lab=vss}
T {one fin, passes a settled average} 3280 -138 0 0 0.15 0.15 {}
C {pfet.sym} 3250 -40 0 0 {name=N36 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3270 -70 0 0 {name=l141 lab=b1}
C {lab_pin.sym} 3230 -40 0 0 {name=l142 lab=dsel2b}
C {lab_pin.sym} 3270 -10 0 0 {name=l143 lab=sel}
C {lab_pin.sym} 3270 -40 0 0 {name=l144 lab=vdd}
T {one fin, passes a settled average} 3280 -18 0 0 0.15 0.15 {}
T {---- Averaging and reference ----} 0 140 0 0 0.25 0.25 {}
T {each phase is averaged ahead of the tree, so the tree passes only a settled level and adds no edge error} 0 170 0 0 0.15 0.15 {}
C {res.sym} 0 240 0 0 {name=R10 value="\{500k*res_scale\}" m=1}
C {lab_pin.sym} 0 210 0 0 {name=l501 lab=ph0}
C {lab_pin.sym} 0 270 0 0 {name=l502 lab=m0}
C {capa.sym} 100 240 0 0 {name=C10 value="\{200f*cap_scale\}" m=1}
C {lab_pin.sym} 100 210 0 0 {name=l503 lab=m0}
C {lab_pin.sym} 100 270 0 0 {name=l504 lab=vss}
C {res.sym} 200 240 0 0 {name=R11 value="\{500k*res_scale\}" m=1}
C {lab_pin.sym} 200 210 0 0 {name=l505 lab=ph1}
C {lab_pin.sym} 200 270 0 0 {name=l506 lab=m1}
C {capa.sym} 300 240 0 0 {name=C11 value="\{200f*cap_scale\}" m=1}
C {lab_pin.sym} 300 210 0 0 {name=l507 lab=m1}
C {lab_pin.sym} 300 270 0 0 {name=l508 lab=vss}
C {res.sym} 400 240 0 0 {name=R12 value="\{500k*res_scale\}" m=1}
C {lab_pin.sym} 400 210 0 0 {name=l509 lab=ph2}
C {lab_pin.sym} 400 270 0 0 {name=l510 lab=m2}
C {capa.sym} 500 240 0 0 {name=C12 value="\{200f*cap_scale\}" m=1}
C {lab_pin.sym} 500 210 0 0 {name=l511 lab=m2}
C {lab_pin.sym} 500 270 0 0 {name=l512 lab=vss}
C {res.sym} 600 240 0 0 {name=R13 value="\{500k*res_scale\}" m=1}
C {lab_pin.sym} 600 210 0 0 {name=l513 lab=ph3}
C {lab_pin.sym} 600 270 0 0 {name=l514 lab=m3}
C {capa.sym} 700 240 0 0 {name=C13 value="\{200f*cap_scale\}" m=1}
C {lab_pin.sym} 700 210 0 0 {name=l515 lab=m3}
C {lab_pin.sym} 700 270 0 0 {name=l516 lab=vss}
C {res.sym} 800 240 0 0 {name=R14 value="\{500k*res_scale\}" m=1}
C {lab_pin.sym} 800 210 0 0 {name=l517 lab=ph4}
C {lab_pin.sym} 800 270 0 0 {name=l518 lab=m4}
C {capa.sym} 900 240 0 0 {name=C14 value="\{200f*cap_scale\}" m=1}
C {lab_pin.sym} 900 210 0 0 {name=l519 lab=m4}
C {lab_pin.sym} 900 270 0 0 {name=l520 lab=vss}
C {res.sym} 1000 240 0 0 {name=R15 value="\{500k*res_scale\}" m=1}
C {lab_pin.sym} 1000 210 0 0 {name=l521 lab=ph5}
C {lab_pin.sym} 1000 270 0 0 {name=l522 lab=m5}
C {capa.sym} 1100 240 0 0 {name=C15 value="\{200f*cap_scale\}" m=1}
C {lab_pin.sym} 1100 210 0 0 {name=l523 lab=m5}
C {lab_pin.sym} 1100 270 0 0 {name=l524 lab=vss}
C {res.sym} 1200 240 0 0 {name=R16 value="\{500k*res_scale\}" m=1}
C {lab_pin.sym} 1200 210 0 0 {name=l525 lab=ph6}
C {lab_pin.sym} 1200 270 0 0 {name=l526 lab=m6}
C {capa.sym} 1300 240 0 0 {name=C16 value="\{200f*cap_scale\}" m=1}
C {lab_pin.sym} 1300 210 0 0 {name=l527 lab=m6}
C {lab_pin.sym} 1300 270 0 0 {name=l528 lab=vss}
C {res.sym} 1400 240 0 0 {name=R17 value="\{500k*res_scale\}" m=1}
C {lab_pin.sym} 1400 210 0 0 {name=l529 lab=ph7}
C {lab_pin.sym} 1400 270 0 0 {name=l530 lab=m7}
C {capa.sym} 1500 240 0 0 {name=C17 value="\{200f*cap_scale\}" m=1}
C {lab_pin.sym} 1500 210 0 0 {name=l531 lab=m7}
C {lab_pin.sym} 1500 270 0 0 {name=l532 lab=vss}
T {100 ns, equal phase loads} 0 290 0 0 0.15 0.15 {}
C {res.sym} 1600 240 0 0 {name=R2 value="\{500k*res_scale\}" m=1}
C {lab_pin.sym} 1600 210 0 0 {name=l533 lab=sel}
C {lab_pin.sym} 1600 270 0 0 {name=l534 lab=avg}
T {holds the kickback off the tree} 1620 245 0 0 0.15 0.15 {}
C {capa.sym} 1800 240 0 0 {name=C2 value="\{200f*cap_scale\}" m=1}
C {lab_pin.sym} 1800 210 0 0 {name=l535 lab=avg}
C {lab_pin.sym} 1800 270 0 0 {name=l536 lab=vss}
T {second pole 100 ns} 1820 245 0 0 0.15 0.15 {}
C {res.sym} 2200 240 0 0 {name=R3 value="\{1000k*res_scale\}" m=1}
C {lab_pin.sym} 2200 210 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 2200 270 0 0 {name=l154 lab=ref}
T {half of vdd} 2220 245 0 0 0.15 0.15 {}
C {res.sym} 2400 240 0 0 {name=R4 value="\{1000k*res_scale\}" m=1}
C {lab_pin.sym} 2400 210 0 0 {name=l155 lab=ref}
C {lab_pin.sym} 2400 270 0 0 {name=l156 lab=vss}
T {half of vdd} 2420 245 0 0 0.15 0.15 {}
C {capa.sym} 2600 240 0 0 {name=C3 value="\{4p*cap_scale\}" m=1}
C {lab_pin.sym} 2600 210 0 0 {name=l157 lab=ref}
C {lab_pin.sym} 2600 270 0 0 {name=l158 lab=vss}
T {absorbs comparator kickback} 2620 245 0 0 0.15 0.15 {}
T {---- Chopper ----} 0 380 0 0 0.25 0.25 {}
C {nfet.sym} 0 480 0 0 {name=N37 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 450 0 0 {name=l159 lab=avg}
C {lab_pin.sym} -20 480 0 0 {name=l160 lab=chopb}
C {lab_pin.sym} 20 510 0 0 {name=l161 lab=cp}
C {lab_pin.sym} 20 480 0 0 {name=l162 lab=vss}
T {swap, one fin} 30 502 0 0 0.15 0.15 {}
C {pfet.sym} 0 600 0 0 {name=N38 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l163 lab=avg}
C {lab_pin.sym} -20 600 0 0 {name=l164 lab=chop}
C {lab_pin.sym} 20 630 0 0 {name=l165 lab=cp}
C {lab_pin.sym} 20 600 0 0 {name=l166 lab=vdd}
T {swap, one fin} 30 622 0 0 0.15 0.15 {}
C {nfet.sym} 250 480 0 0 {name=N39 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 270 450 0 0 {name=l167 lab=ref}
C {lab_pin.sym} 230 480 0 0 {name=l168 lab=chopb}
C {lab_pin.sym} 270 510 0 0 {name=l169 lab=cn}
C {lab_pin.sym} 270 480 0 0 {name=l170 lab=vss}
T {swap, one fin} 280 502 0 0 0.15 0.15 {}
C {pfet.sym} 250 600 0 0 {name=N40 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 270 570 0 0 {name=l171 lab=ref}
C {lab_pin.sym} 230 600 0 0 {name=l172 lab=chop}
C {lab_pin.sym} 270 630 0 0 {name=l173 lab=cn}
C {lab_pin.sym} 270 600 0 0 {name=l174 lab=vdd}
T {swap, one fin} 280 622 0 0 0.15 0.15 {}
C {nfet.sym} 500 480 0 0 {name=N41 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 450 0 0 {name=l175 lab=avg}
C {lab_pin.sym} 480 480 0 0 {name=l176 lab=chop}
C {lab_pin.sym} 520 510 0 0 {name=l177 lab=cn}
C {lab_pin.sym} 520 480 0 0 {name=l178 lab=vss}
T {swap, one fin} 530 502 0 0 0.15 0.15 {}
C {pfet.sym} 500 600 0 0 {name=N42 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 570 0 0 {name=l179 lab=avg}
C {lab_pin.sym} 480 600 0 0 {name=l180 lab=chopb}
C {lab_pin.sym} 520 630 0 0 {name=l181 lab=cn}
C {lab_pin.sym} 520 600 0 0 {name=l182 lab=vdd}
T {swap, one fin} 530 622 0 0 0.15 0.15 {}
C {nfet.sym} 750 480 0 0 {name=N43 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 770 450 0 0 {name=l183 lab=ref}
C {lab_pin.sym} 730 480 0 0 {name=l184 lab=chop}
C {lab_pin.sym} 770 510 0 0 {name=l185 lab=cp}
C {lab_pin.sym} 770 480 0 0 {name=l186 lab=vss}
T {swap, one fin} 780 502 0 0 0.15 0.15 {}
C {pfet.sym} 750 600 0 0 {name=N44 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 770 570 0 0 {name=l187 lab=ref}
C {lab_pin.sym} 730 600 0 0 {name=l188 lab=chopb}
C {lab_pin.sym} 770 630 0 0 {name=l189 lab=cp}
C {lab_pin.sym} 770 600 0 0 {name=l190 lab=vdd}
T {swap, one fin} 780 622 0 0 0.15 0.15 {}
C {capa.sym} 1200 480 0 0 {name=C4 value="\{10f*cap_scale\}" m=1}
C {lab_pin.sym} 1200 450 0 0 {name=l450 lab=cp}
C {lab_pin.sym} 1200 510 0 0 {name=l451 lab=vss}
T {holds the input against the comparator's kickback, which otherwise recovers through the unmatched switches} 1220 485 0 0 0.15 0.15 {}
C {capa.sym} 1500 480 0 0 {name=C5 value="\{10f*cap_scale\}" m=1}
C {lab_pin.sym} 1500 450 0 0 {name=l452 lab=cn}
C {lab_pin.sym} 1500 510 0 0 {name=l453 lab=vss}
T {equal on both inputs} 1520 485 0 0 0.15 0.15 {}
T {---- Comparator ----} 0 760 0 0 0.25 0.25 {}
C {nfet.sym} 0 860 0 0 {name=N45 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 830 0 0 {name=l191 lab=d1}
C {lab_pin.sym} -20 860 0 0 {name=l192 lab=cp}
C {lab_pin.sym} 20 890 0 0 {name=l193 lab=src}
C {lab_pin.sym} 20 860 0 0 {name=l194 lab=vss}
T {input pair, wide for a small offset} 30 882 0 0 0.15 0.15 {}
C {nfet.sym} 300 860 0 0 {name=N46 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 320 830 0 0 {name=l195 lab=d2}
C {lab_pin.sym} 280 860 0 0 {name=l196 lab=cn}
C {lab_pin.sym} 320 890 0 0 {name=l197 lab=src}
C {lab_pin.sym} 320 860 0 0 {name=l198 lab=vss}
T {input pair, wide for a small offset} 330 882 0 0 0.15 0.15 {}
C {nfet.sym} 150 980 0 0 {name=N47 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 170 950 0 0 {name=l199 lab=src}
C {lab_pin.sym} 130 980 0 0 {name=l200 lab=clk}
C {lab_pin.sym} 170 1010 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 170 980 0 0 {name=l202 lab=vss}
T {clocked tail} 180 1002 0 0 0.15 0.15 {}
C {nfet.sym} 0 980 0 0 {name=N48 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 950 0 0 {name=l203 lab=on}
C {lab_pin.sym} -20 980 0 0 {name=l204 lab=op}
C {lab_pin.sym} 20 1010 0 0 {name=l205 lab=d1}
C {lab_pin.sym} 20 980 0 0 {name=l206 lab=vss}
T {latch pair} 30 1002 0 0 0.15 0.15 {}
C {nfet.sym} 300 980 0 0 {name=N49 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 950 0 0 {name=l207 lab=op}
C {lab_pin.sym} 280 980 0 0 {name=l208 lab=on}
C {lab_pin.sym} 320 1010 0 0 {name=l209 lab=d2}
C {lab_pin.sym} 320 980 0 0 {name=l210 lab=vss}
T {latch pair} 330 1002 0 0 0.15 0.15 {}
C {pfet.sym} 600 860 0 0 {name=N50 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 830 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 580 860 0 0 {name=l212 lab=op}
C {lab_pin.sym} 620 890 0 0 {name=l213 lab=on}
C {lab_pin.sym} 620 860 0 0 {name=l214 lab=vdd}
T {latch pair} 630 882 0 0 0.15 0.15 {}
C {pfet.sym} 900 860 0 0 {name=N51 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 920 830 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 880 860 0 0 {name=l216 lab=on}
C {lab_pin.sym} 920 890 0 0 {name=l217 lab=op}
C {lab_pin.sym} 920 860 0 0 {name=l218 lab=vdd}
T {latch pair} 930 882 0 0 0.15 0.15 {}
C {pfet.sym} 1200 860 0 0 {name=N52 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 830 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 1180 860 0 0 {name=l220 lab=clk}
C {lab_pin.sym} 1220 890 0 0 {name=l221 lab=on}
C {lab_pin.sym} 1220 860 0 0 {name=l222 lab=vdd}
T {reset} 1230 882 0 0 0.15 0.15 {}
C {pfet.sym} 1500 860 0 0 {name=N53 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 830 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 1480 860 0 0 {name=l224 lab=clk}
C {lab_pin.sym} 1520 890 0 0 {name=l225 lab=op}
C {lab_pin.sym} 1520 860 0 0 {name=l226 lab=vdd}
T {reset} 1530 882 0 0 0.15 0.15 {}
C {pfet.sym} 1800 860 0 0 {name=N54 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 830 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 1780 860 0 0 {name=l228 lab=clk}
C {lab_pin.sym} 1820 890 0 0 {name=l229 lab=d1}
C {lab_pin.sym} 1820 860 0 0 {name=l230 lab=vdd}
T {reset} 1830 882 0 0 0.15 0.15 {}
C {pfet.sym} 2100 860 0 0 {name=N55 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 830 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 2080 860 0 0 {name=l232 lab=clk}
C {lab_pin.sym} 2120 890 0 0 {name=l233 lab=d2}
C {lab_pin.sym} 2120 860 0 0 {name=l234 lab=vdd}
T {reset} 2130 882 0 0 0.15 0.15 {}
T {---- Output latch and output ----} 0 1160 0 0 0.25 0.25 {}
C {pfet.sym} 0 1260 0 0 {name=N56 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1230 0 0 {name=l401 lab=vdd}
C {lab_pin.sym} -20 1260 0 0 {name=l402 lab=on}
C {lab_pin.sym} 20 1290 0 0 {name=l403 lab=onb}
C {lab_pin.sym} 20 1260 0 0 {name=l404 lab=vdd}
T {isolates the latch from the evaluation} 30 1282 0 0 0.15 0.15 {}
C {nfet.sym} 0 1380 0 0 {name=N58 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1350 0 0 {name=l405 lab=onb}
C {lab_pin.sym} -20 1380 0 0 {name=l406 lab=on}
C {lab_pin.sym} 20 1410 0 0 {name=l407 lab=vss}
C {lab_pin.sym} 20 1380 0 0 {name=l408 lab=vss}
T {switches only well below the dip} 30 1402 0 0 0.15 0.15 {}
C {pfet.sym} 250 1260 0 0 {name=N60 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 270 1230 0 0 {name=l409 lab=vdd}
C {lab_pin.sym} 230 1260 0 0 {name=l410 lab=op}
C {lab_pin.sym} 270 1290 0 0 {name=l411 lab=opb}
C {lab_pin.sym} 270 1260 0 0 {name=l412 lab=vdd}
T {isolates the latch from the evaluation} 280 1282 0 0 0.15 0.15 {}
C {nfet.sym} 250 1380 0 0 {name=N62 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 270 1350 0 0 {name=l413 lab=opb}
C {lab_pin.sym} 230 1380 0 0 {name=l414 lab=op}
C {lab_pin.sym} 270 1410 0 0 {name=l415 lab=vss}
C {lab_pin.sym} 270 1380 0 0 {name=l416 lab=vss}
T {switches only well below the dip} 280 1402 0 0 0.15 0.15 {}
C {pfet.sym} 600 1260 0 0 {name=N57 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 1230 0 0 {name=l417 lab=vdd}
C {lab_pin.sym} 580 1260 0 0 {name=l418 lab=onb}
C {lab_pin.sym} 620 1290 0 0 {name=l419 lab=pq1}
C {lab_pin.sym} 620 1260 0 0 {name=l420 lab=vdd}
T {NOR latch, holds during reset} 630 1282 0 0 0.15 0.15 {}
C {pfet.sym} 600 1380 0 0 {name=N59 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 1350 0 0 {name=l421 lab=pq1}
C {lab_pin.sym} 580 1380 0 0 {name=l422 lab=q}
C {lab_pin.sym} 620 1410 0 0 {name=l423 lab=qb}
C {lab_pin.sym} 620 1380 0 0 {name=l424 lab=vdd}
T {NOR latch} 630 1402 0 0 0.15 0.15 {}
C {nfet.sym} 600 1500 0 0 {name=N63 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 1470 0 0 {name=l425 lab=qb}
C {lab_pin.sym} 580 1500 0 0 {name=l426 lab=onb}
C {lab_pin.sym} 620 1530 0 0 {name=l427 lab=vss}
C {lab_pin.sym} 620 1500 0 0 {name=l428 lab=vss}
T {NOR latch} 630 1522 0 0 0.15 0.15 {}
C {nfet.sym} 850 1500 0 0 {name=N64 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 870 1470 0 0 {name=l429 lab=qb}
C {lab_pin.sym} 830 1500 0 0 {name=l430 lab=q}
C {lab_pin.sym} 870 1530 0 0 {name=l431 lab=vss}
C {lab_pin.sym} 870 1500 0 0 {name=l432 lab=vss}
T {NOR latch} 880 1522 0 0 0.15 0.15 {}
C {pfet.sym} 1100 1260 0 0 {name=N65 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1120 1230 0 0 {name=l433 lab=vdd}
C {lab_pin.sym} 1080 1260 0 0 {name=l434 lab=opb}
C {lab_pin.sym} 1120 1290 0 0 {name=l435 lab=pq2}
C {lab_pin.sym} 1120 1260 0 0 {name=l436 lab=vdd}
T {NOR latch} 1130 1282 0 0 0.15 0.15 {}
C {pfet.sym} 1100 1380 0 0 {name=N66 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1120 1350 0 0 {name=l437 lab=pq2}
C {lab_pin.sym} 1080 1380 0 0 {name=l438 lab=qb}
C {lab_pin.sym} 1120 1410 0 0 {name=l439 lab=q}
C {lab_pin.sym} 1120 1380 0 0 {name=l440 lab=vdd}
T {NOR latch} 1130 1402 0 0 0.15 0.15 {}
C {nfet.sym} 1100 1500 0 0 {name=N67 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1120 1470 0 0 {name=l441 lab=q}
C {lab_pin.sym} 1080 1500 0 0 {name=l442 lab=opb}
C {lab_pin.sym} 1120 1530 0 0 {name=l443 lab=vss}
C {lab_pin.sym} 1120 1500 0 0 {name=l444 lab=vss}
T {NOR latch} 1130 1522 0 0 0.15 0.15 {}
C {nfet.sym} 1350 1500 0 0 {name=N70 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1370 1470 0 0 {name=l445 lab=q}
C {lab_pin.sym} 1330 1500 0 0 {name=l446 lab=qb}
C {lab_pin.sym} 1370 1530 0 0 {name=l447 lab=vss}
C {lab_pin.sym} 1370 1500 0 0 {name=l448 lab=vss}
T {NOR latch} 1380 1522 0 0 0.15 0.15 {}
C {pfet.sym} 1700 1260 0 0 {name=N68 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1720 1230 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 1680 1260 0 0 {name=l284 lab=qb}
C {lab_pin.sym} 1720 1290 0 0 {name=l285 lab=dout}
C {lab_pin.sym} 1720 1260 0 0 {name=l286 lab=vdd}
T {output drive} 1730 1282 0 0 0.15 0.15 {}
C {nfet.sym} 1700 1380 0 0 {name=N69 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1720 1350 0 0 {name=l287 lab=dout}
C {lab_pin.sym} 1680 1380 0 0 {name=l288 lab=qb}
C {lab_pin.sym} 1720 1410 0 0 {name=l289 lab=vss}
C {lab_pin.sym} 1720 1380 0 0 {name=l290 lab=vss}
T {dout is not swapped back, so its sense inverts with chop, as the trim logic counts it} 1730 1402 0 0 0.15 0.15 {}
C {capa.sym} 1900 1320 0 0 {name=C9 value="\{cwire\}" m=1}
C {lab_pin.sym} 1900 1290 0 0 {name=l291 lab=dout}
C {lab_pin.sym} 1900 1350 0 0 {name=l292 lab=vss}
T {dout leaves the core for the logic with no level to load it, and the kit cards carry no junction capacitance, so its wire load is placed here as on the pfd's win.} 2000 1305 0 0 0.15 0.15 {}
