v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
div_m.sch : divide by 6 to 9 counter
============================================================} -400 -520 0 0 0.4 0.4 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=msel0}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=msel1}
C {opin.sym} -400 -310 0 0 {name=p4 lab=out}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=vss}
T {Input clock inverter} 0 -90 0 0 0.35 0.35 {}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=clkb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {local inverse clock for two flops} 110 -30 0 0 0.2 0.2 {}
C {nfet.sym} 420 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=vss}
T {local inverse clock for two flops} 530 -30 0 0 0.2 0.2 {}
T {Flop pa, static, rising edge of clk} 0 110 0 0 0.35 0.35 {}
C {pfet.sym} 0 200 0 0 {name=N3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=pa_next}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=pa_t1_pu}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vdd}
T {master input, minimum for low clock load} 110 170 0 0 0.2 0.2 {}
C {pfet.sym} 420 200 0 0 {name=N4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 170 0 0 {name=l13 lab=pa_t1_pu}
C {lab_pin.sym} 400 200 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 440 230 0 0 {name=l15 lab=pa_mb}
C {lab_pin.sym} 440 200 0 0 {name=l16 lab=vdd}
T {master input, minimum for low clock load} 530 170 0 0 0.2 0.2 {}
C {nfet.sym} 840 200 0 0 {name=N5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 170 0 0 {name=l17 lab=pa_mb}
C {lab_pin.sym} 820 200 0 0 {name=l18 lab=clkb}
C {lab_pin.sym} 860 230 0 0 {name=l19 lab=pa_t1_pd}
C {lab_pin.sym} 860 200 0 0 {name=l20 lab=vss}
T {master input, minimum for low clock load} 950 170 0 0 0.2 0.2 {}
C {nfet.sym} 1260 200 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 170 0 0 {name=l21 lab=pa_t1_pd}
C {lab_pin.sym} 1240 200 0 0 {name=l22 lab=pa_next}
C {lab_pin.sym} 1280 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1280 200 0 0 {name=l24 lab=vss}
T {master input, minimum for low clock load} 1370 170 0 0 0.2 0.2 {}
C {pfet.sym} 0 400 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=pa_mb}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=pa_m}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=vdd}
T {master keeper inverter} 110 370 0 0 0.2 0.2 {}
C {nfet.sym} 420 400 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 370 0 0 {name=l29 lab=pa_m}
C {lab_pin.sym} 400 400 0 0 {name=l30 lab=pa_mb}
C {lab_pin.sym} 440 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 440 400 0 0 {name=l32 lab=vss}
T {master keeper inverter} 530 370 0 0 0.2 0.2 {}
C {pfet.sym} 840 400 0 0 {name=N9 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 370 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 820 400 0 0 {name=l34 lab=pa_m}
C {lab_pin.sym} 860 430 0 0 {name=l35 lab=pa_t2_pu}
C {lab_pin.sym} 860 400 0 0 {name=l36 lab=vdd}
T {master keeper, minimum} 950 370 0 0 0.2 0.2 {}
C {pfet.sym} 1260 400 0 0 {name=N10 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 370 0 0 {name=l37 lab=pa_t2_pu}
C {lab_pin.sym} 1240 400 0 0 {name=l38 lab=clkb}
C {lab_pin.sym} 1280 430 0 0 {name=l39 lab=pa_mb}
C {lab_pin.sym} 1280 400 0 0 {name=l40 lab=vdd}
T {master keeper, minimum} 1370 370 0 0 0.2 0.2 {}
C {nfet.sym} 0 600 0 0 {name=N11 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l41 lab=pa_mb}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 20 630 0 0 {name=l43 lab=pa_t2_pd}
C {lab_pin.sym} 20 600 0 0 {name=l44 lab=vss}
T {master keeper, minimum} 110 570 0 0 0.2 0.2 {}
C {nfet.sym} 420 600 0 0 {name=N12 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 570 0 0 {name=l45 lab=pa_t2_pd}
C {lab_pin.sym} 400 600 0 0 {name=l46 lab=pa_m}
C {lab_pin.sym} 440 630 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 440 600 0 0 {name=l48 lab=vss}
T {master keeper, minimum} 530 570 0 0 0.2 0.2 {}
C {pfet.sym} 840 600 0 0 {name=N13 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 570 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l50 lab=pa_mb}
C {lab_pin.sym} 860 630 0 0 {name=l51 lab=pa_t3_pu}
C {lab_pin.sym} 860 600 0 0 {name=l52 lab=vdd}
T {slave input, minimum} 950 570 0 0 0.2 0.2 {}
C {pfet.sym} 1260 600 0 0 {name=N14 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 570 0 0 {name=l53 lab=pa_t3_pu}
C {lab_pin.sym} 1240 600 0 0 {name=l54 lab=clkb}
C {lab_pin.sym} 1280 630 0 0 {name=l55 lab=pa}
C {lab_pin.sym} 1280 600 0 0 {name=l56 lab=vdd}
T {slave input, minimum} 1370 570 0 0 0.2 0.2 {}
C {nfet.sym} 0 800 0 0 {name=N15 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 770 0 0 {name=l57 lab=pa}
C {lab_pin.sym} -20 800 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 20 830 0 0 {name=l59 lab=pa_t3_pd}
C {lab_pin.sym} 20 800 0 0 {name=l60 lab=vss}
T {slave input, minimum} 110 770 0 0 0.2 0.2 {}
C {nfet.sym} 420 800 0 0 {name=N16 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 770 0 0 {name=l61 lab=pa_t3_pd}
C {lab_pin.sym} 400 800 0 0 {name=l62 lab=pa_mb}
C {lab_pin.sym} 440 830 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 440 800 0 0 {name=l64 lab=vss}
T {slave input, minimum} 530 770 0 0 0.2 0.2 {}
C {pfet.sym} 840 800 0 0 {name=N17 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 770 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 820 800 0 0 {name=l66 lab=pa}
C {lab_pin.sym} 860 830 0 0 {name=l67 lab=pab}
C {lab_pin.sym} 860 800 0 0 {name=l68 lab=vdd}
T {slave keeper inverter} 950 770 0 0 0.2 0.2 {}
C {nfet.sym} 1260 800 0 0 {name=N18 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 770 0 0 {name=l69 lab=pab}
C {lab_pin.sym} 1240 800 0 0 {name=l70 lab=pa}
C {lab_pin.sym} 1280 830 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1280 800 0 0 {name=l72 lab=vss}
T {slave keeper inverter} 1370 770 0 0 0.2 0.2 {}
C {pfet.sym} 0 1000 0 0 {name=N19 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 970 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l74 lab=pab}
C {lab_pin.sym} 20 1030 0 0 {name=l75 lab=pa_t4_pu}
C {lab_pin.sym} 20 1000 0 0 {name=l76 lab=vdd}
T {slave keeper, minimum} 110 970 0 0 0.2 0.2 {}
C {pfet.sym} 420 1000 0 0 {name=N20 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 970 0 0 {name=l77 lab=pa_t4_pu}
C {lab_pin.sym} 400 1000 0 0 {name=l78 lab=clk}
C {lab_pin.sym} 440 1030 0 0 {name=l79 lab=pa}
C {lab_pin.sym} 440 1000 0 0 {name=l80 lab=vdd}
T {slave keeper, minimum} 530 970 0 0 0.2 0.2 {}
C {nfet.sym} 840 1000 0 0 {name=N21 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 970 0 0 {name=l81 lab=pa}
C {lab_pin.sym} 820 1000 0 0 {name=l82 lab=clkb}
C {lab_pin.sym} 860 1030 0 0 {name=l83 lab=pa_t4_pd}
C {lab_pin.sym} 860 1000 0 0 {name=l84 lab=vss}
T {slave keeper, minimum} 950 970 0 0 0.2 0.2 {}
C {nfet.sym} 1260 1000 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 970 0 0 {name=l85 lab=pa_t4_pd}
C {lab_pin.sym} 1240 1000 0 0 {name=l86 lab=pab}
C {lab_pin.sym} 1280 1030 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1280 1000 0 0 {name=l88 lab=vss}
T {slave keeper, minimum} 1370 970 0 0 0.2 0.2 {}
T {Flop pb, static, rising edge of clk} 0 1110 0 0 0.35 0.35 {}
C {pfet.sym} 0 1200 0 0 {name=N23 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1170 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l90 lab=pa}
C {lab_pin.sym} 20 1230 0 0 {name=l91 lab=pb_t1_pu}
C {lab_pin.sym} 20 1200 0 0 {name=l92 lab=vdd}
T {master input, minimum for low clock load} 110 1170 0 0 0.2 0.2 {}
C {pfet.sym} 420 1200 0 0 {name=N24 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 1170 0 0 {name=l93 lab=pb_t1_pu}
C {lab_pin.sym} 400 1200 0 0 {name=l94 lab=clk}
C {lab_pin.sym} 440 1230 0 0 {name=l95 lab=pb_mb}
C {lab_pin.sym} 440 1200 0 0 {name=l96 lab=vdd}
T {master input, minimum for low clock load} 530 1170 0 0 0.2 0.2 {}
C {nfet.sym} 840 1200 0 0 {name=N25 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 1170 0 0 {name=l97 lab=pb_mb}
C {lab_pin.sym} 820 1200 0 0 {name=l98 lab=clkb}
C {lab_pin.sym} 860 1230 0 0 {name=l99 lab=pb_t1_pd}
C {lab_pin.sym} 860 1200 0 0 {name=l100 lab=vss}
T {master input, minimum for low clock load} 950 1170 0 0 0.2 0.2 {}
C {nfet.sym} 1260 1200 0 0 {name=N26 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 1170 0 0 {name=l101 lab=pb_t1_pd}
C {lab_pin.sym} 1240 1200 0 0 {name=l102 lab=pa}
C {lab_pin.sym} 1280 1230 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1280 1200 0 0 {name=l104 lab=vss}
T {master input, minimum for low clock load} 1370 1170 0 0 0.2 0.2 {}
C {pfet.sym} 0 1400 0 0 {name=N27 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1370 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l106 lab=pb_mb}
C {lab_pin.sym} 20 1430 0 0 {name=l107 lab=pb_m}
C {lab_pin.sym} 20 1400 0 0 {name=l108 lab=vdd}
T {master keeper inverter} 110 1370 0 0 0.2 0.2 {}
C {nfet.sym} 420 1400 0 0 {name=N28 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 1370 0 0 {name=l109 lab=pb_m}
C {lab_pin.sym} 400 1400 0 0 {name=l110 lab=pb_mb}
C {lab_pin.sym} 440 1430 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 440 1400 0 0 {name=l112 lab=vss}
T {master keeper inverter} 530 1370 0 0 0.2 0.2 {}
C {pfet.sym} 840 1400 0 0 {name=N29 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 1370 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 820 1400 0 0 {name=l114 lab=pb_m}
C {lab_pin.sym} 860 1430 0 0 {name=l115 lab=pb_t2_pu}
C {lab_pin.sym} 860 1400 0 0 {name=l116 lab=vdd}
T {master keeper, minimum} 950 1370 0 0 0.2 0.2 {}
C {pfet.sym} 1260 1400 0 0 {name=N30 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 1370 0 0 {name=l117 lab=pb_t2_pu}
C {lab_pin.sym} 1240 1400 0 0 {name=l118 lab=clkb}
C {lab_pin.sym} 1280 1430 0 0 {name=l119 lab=pb_mb}
C {lab_pin.sym} 1280 1400 0 0 {name=l120 lab=vdd}
T {master keeper, minimum} 1370 1370 0 0 0.2 0.2 {}
C {nfet.sym} 0 1600 0 0 {name=N31 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1570 0 0 {name=l121 lab=pb_mb}
C {lab_pin.sym} -20 1600 0 0 {name=l122 lab=clk}
C {lab_pin.sym} 20 1630 0 0 {name=l123 lab=pb_t2_pd}
C {lab_pin.sym} 20 1600 0 0 {name=l124 lab=vss}
T {master keeper, minimum} 110 1570 0 0 0.2 0.2 {}
C {nfet.sym} 420 1600 0 0 {name=N32 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 1570 0 0 {name=l125 lab=pb_t2_pd}
C {lab_pin.sym} 400 1600 0 0 {name=l126 lab=pb_m}
C {lab_pin.sym} 440 1630 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 440 1600 0 0 {name=l128 lab=vss}
T {master keeper, minimum} 530 1570 0 0 0.2 0.2 {}
C {pfet.sym} 840 1600 0 0 {name=N33 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 1570 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 820 1600 0 0 {name=l130 lab=pb_mb}
C {lab_pin.sym} 860 1630 0 0 {name=l131 lab=pb_t3_pu}
C {lab_pin.sym} 860 1600 0 0 {name=l132 lab=vdd}
T {slave input, minimum} 950 1570 0 0 0.2 0.2 {}
C {pfet.sym} 1260 1600 0 0 {name=N34 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 1570 0 0 {name=l133 lab=pb_t3_pu}
C {lab_pin.sym} 1240 1600 0 0 {name=l134 lab=clkb}
C {lab_pin.sym} 1280 1630 0 0 {name=l135 lab=pb}
C {lab_pin.sym} 1280 1600 0 0 {name=l136 lab=vdd}
T {slave input, minimum} 1370 1570 0 0 0.2 0.2 {}
C {nfet.sym} 0 1800 0 0 {name=N35 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1770 0 0 {name=l137 lab=pb}
C {lab_pin.sym} -20 1800 0 0 {name=l138 lab=clk}
C {lab_pin.sym} 20 1830 0 0 {name=l139 lab=pb_t3_pd}
C {lab_pin.sym} 20 1800 0 0 {name=l140 lab=vss}
T {slave input, minimum} 110 1770 0 0 0.2 0.2 {}
C {nfet.sym} 420 1800 0 0 {name=N36 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 1770 0 0 {name=l141 lab=pb_t3_pd}
C {lab_pin.sym} 400 1800 0 0 {name=l142 lab=pb_mb}
C {lab_pin.sym} 440 1830 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 440 1800 0 0 {name=l144 lab=vss}
T {slave input, minimum} 530 1770 0 0 0.2 0.2 {}
C {pfet.sym} 840 1800 0 0 {name=N37 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 1770 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 820 1800 0 0 {name=l146 lab=pb}
C {lab_pin.sym} 860 1830 0 0 {name=l147 lab=pbb}
C {lab_pin.sym} 860 1800 0 0 {name=l148 lab=vdd}
T {slave keeper inverter} 950 1770 0 0 0.2 0.2 {}
C {nfet.sym} 1260 1800 0 0 {name=N38 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 1770 0 0 {name=l149 lab=pbb}
C {lab_pin.sym} 1240 1800 0 0 {name=l150 lab=pb}
C {lab_pin.sym} 1280 1830 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1280 1800 0 0 {name=l152 lab=vss}
T {slave keeper inverter} 1370 1770 0 0 0.2 0.2 {}
C {pfet.sym} 0 2000 0 0 {name=N39 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1970 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} -20 2000 0 0 {name=l154 lab=pbb}
C {lab_pin.sym} 20 2030 0 0 {name=l155 lab=pb_t4_pu}
C {lab_pin.sym} 20 2000 0 0 {name=l156 lab=vdd}
T {slave keeper, minimum} 110 1970 0 0 0.2 0.2 {}
C {pfet.sym} 420 2000 0 0 {name=N40 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 1970 0 0 {name=l157 lab=pb_t4_pu}
C {lab_pin.sym} 400 2000 0 0 {name=l158 lab=clk}
C {lab_pin.sym} 440 2030 0 0 {name=l159 lab=pb}
C {lab_pin.sym} 440 2000 0 0 {name=l160 lab=vdd}
T {slave keeper, minimum} 530 1970 0 0 0.2 0.2 {}
C {nfet.sym} 840 2000 0 0 {name=N41 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 1970 0 0 {name=l161 lab=pb}
C {lab_pin.sym} 820 2000 0 0 {name=l162 lab=clkb}
C {lab_pin.sym} 860 2030 0 0 {name=l163 lab=pb_t4_pd}
C {lab_pin.sym} 860 2000 0 0 {name=l164 lab=vss}
T {slave keeper, minimum} 950 1970 0 0 0.2 0.2 {}
C {nfet.sym} 1260 2000 0 0 {name=N42 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 1970 0 0 {name=l165 lab=pb_t4_pd}
C {lab_pin.sym} 1240 2000 0 0 {name=l166 lab=pbb}
C {lab_pin.sym} 1280 2030 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1280 2000 0 0 {name=l168 lab=vss}
T {slave keeper, minimum} 1370 1970 0 0 0.2 0.2 {}
T {Prescaler feedback, pa_next = !(pa + pb mode)} 0 2110 0 0 0.35 0.35 {}
C {pfet.sym} 0 2200 0 0 {name=N43 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2170 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} -20 2200 0 0 {name=l170 lab=pa}
C {lab_pin.sym} 20 2230 0 0 {name=l171 lab=aoi_mid}
C {lab_pin.sym} 20 2200 0 0 {name=l172 lab=vdd}
T {two in series with either of the next pair} 110 2170 0 0 0.2 0.2 {}
C {pfet.sym} 420 2200 0 0 {name=N44 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 2170 0 0 {name=l173 lab=aoi_mid}
C {lab_pin.sym} 400 2200 0 0 {name=l174 lab=pb}
C {lab_pin.sym} 440 2230 0 0 {name=l175 lab=pa_next}
C {lab_pin.sym} 440 2200 0 0 {name=l176 lab=vdd}
T {two in series with the previous} 530 2170 0 0 0.2 0.2 {}
C {pfet.sym} 840 2200 0 0 {name=N45 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 2170 0 0 {name=l177 lab=aoi_mid}
C {lab_pin.sym} 820 2200 0 0 {name=l178 lab=mode}
C {lab_pin.sym} 860 2230 0 0 {name=l179 lab=pa_next}
C {lab_pin.sym} 860 2200 0 0 {name=l180 lab=vdd}
T {two in series with the previous} 950 2170 0 0 0.2 0.2 {}
C {nfet.sym} 1260 2200 0 0 {name=N46 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 2170 0 0 {name=l181 lab=pa_next}
C {lab_pin.sym} 1240 2200 0 0 {name=l182 lab=pa}
C {lab_pin.sym} 1280 2230 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1280 2200 0 0 {name=l184 lab=vss}
T {single path to vss} 1370 2170 0 0 0.2 0.2 {}
C {nfet.sym} 0 2400 0 0 {name=N47 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2370 0 0 {name=l185 lab=pa_next}
C {lab_pin.sym} -20 2400 0 0 {name=l186 lab=pb}
C {lab_pin.sym} 20 2430 0 0 {name=l187 lab=aoi_stack}
C {lab_pin.sym} 20 2400 0 0 {name=l188 lab=vss}
T {stack of two} 110 2370 0 0 0.2 0.2 {}
C {nfet.sym} 420 2400 0 0 {name=N48 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 2370 0 0 {name=l189 lab=aoi_stack}
C {lab_pin.sym} 400 2400 0 0 {name=l190 lab=mode}
C {lab_pin.sym} 440 2430 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 440 2400 0 0 {name=l192 lab=vss}
T {stack of two} 530 2370 0 0 0.2 0.2 {}
T {Counter clock from the prescaler} 0 2510 0 0 0.35 0.35 {}
C {pfet.sym} 0 2600 0 0 {name=N49 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2570 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} -20 2600 0 0 {name=l194 lab=pab}
C {lab_pin.sym} 20 2630 0 0 {name=l195 lab=pclk}
C {lab_pin.sym} 20 2600 0 0 {name=l196 lab=vdd}
T {buffers pa into the counter flops} 110 2570 0 0 0.2 0.2 {}
C {nfet.sym} 420 2600 0 0 {name=N50 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 2570 0 0 {name=l197 lab=pclk}
C {lab_pin.sym} 400 2600 0 0 {name=l198 lab=pab}
C {lab_pin.sym} 440 2630 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 440 2600 0 0 {name=l200 lab=vss}
T {buffers pa into the counter flops} 530 2570 0 0 0.2 0.2 {}
C {pfet.sym} 840 2600 0 0 {name=N51 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 2570 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 820 2600 0 0 {name=l202 lab=pclk}
C {lab_pin.sym} 860 2630 0 0 {name=l203 lab=pclkb}
C {lab_pin.sym} 860 2600 0 0 {name=l204 lab=vdd}
T {local inverse clock for two flops} 950 2570 0 0 0.2 0.2 {}
C {nfet.sym} 1260 2600 0 0 {name=N52 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 2570 0 0 {name=l205 lab=pclkb}
C {lab_pin.sym} 1240 2600 0 0 {name=l206 lab=pclk}
C {lab_pin.sym} 1280 2630 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 1280 2600 0 0 {name=l208 lab=vss}
T {local inverse clock for two flops} 1370 2570 0 0 0.2 0.2 {}
T {Flop ca, static, rising edge of pclk} 0 2710 0 0 0.35 0.35 {}
C {pfet.sym} 0 2800 0 0 {name=N53 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2770 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} -20 2800 0 0 {name=l210 lab=ca_next}
C {lab_pin.sym} 20 2830 0 0 {name=l211 lab=ca_t1_pu}
C {lab_pin.sym} 20 2800 0 0 {name=l212 lab=vdd}
T {master input, minimum for low clock load} 110 2770 0 0 0.2 0.2 {}
C {pfet.sym} 420 2800 0 0 {name=N54 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 2770 0 0 {name=l213 lab=ca_t1_pu}
C {lab_pin.sym} 400 2800 0 0 {name=l214 lab=pclk}
C {lab_pin.sym} 440 2830 0 0 {name=l215 lab=ca_mb}
C {lab_pin.sym} 440 2800 0 0 {name=l216 lab=vdd}
T {master input, minimum for low clock load} 530 2770 0 0 0.2 0.2 {}
C {nfet.sym} 840 2800 0 0 {name=N55 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 2770 0 0 {name=l217 lab=ca_mb}
C {lab_pin.sym} 820 2800 0 0 {name=l218 lab=pclkb}
C {lab_pin.sym} 860 2830 0 0 {name=l219 lab=ca_t1_pd}
C {lab_pin.sym} 860 2800 0 0 {name=l220 lab=vss}
T {master input, minimum for low clock load} 950 2770 0 0 0.2 0.2 {}
C {nfet.sym} 1260 2800 0 0 {name=N56 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 2770 0 0 {name=l221 lab=ca_t1_pd}
C {lab_pin.sym} 1240 2800 0 0 {name=l222 lab=ca_next}
C {lab_pin.sym} 1280 2830 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 1280 2800 0 0 {name=l224 lab=vss}
T {master input, minimum for low clock load} 1370 2770 0 0 0.2 0.2 {}
C {pfet.sym} 0 3000 0 0 {name=N57 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2970 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} -20 3000 0 0 {name=l226 lab=ca_mb}
C {lab_pin.sym} 20 3030 0 0 {name=l227 lab=ca_m}
C {lab_pin.sym} 20 3000 0 0 {name=l228 lab=vdd}
T {master keeper inverter} 110 2970 0 0 0.2 0.2 {}
C {nfet.sym} 420 3000 0 0 {name=N58 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 2970 0 0 {name=l229 lab=ca_m}
C {lab_pin.sym} 400 3000 0 0 {name=l230 lab=ca_mb}
C {lab_pin.sym} 440 3030 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 440 3000 0 0 {name=l232 lab=vss}
T {master keeper inverter} 530 2970 0 0 0.2 0.2 {}
C {pfet.sym} 840 3000 0 0 {name=N59 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 2970 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 820 3000 0 0 {name=l234 lab=ca_m}
C {lab_pin.sym} 860 3030 0 0 {name=l235 lab=ca_t2_pu}
C {lab_pin.sym} 860 3000 0 0 {name=l236 lab=vdd}
T {master keeper, minimum} 950 2970 0 0 0.2 0.2 {}
C {pfet.sym} 1260 3000 0 0 {name=N60 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 2970 0 0 {name=l237 lab=ca_t2_pu}
C {lab_pin.sym} 1240 3000 0 0 {name=l238 lab=pclkb}
C {lab_pin.sym} 1280 3030 0 0 {name=l239 lab=ca_mb}
C {lab_pin.sym} 1280 3000 0 0 {name=l240 lab=vdd}
T {master keeper, minimum} 1370 2970 0 0 0.2 0.2 {}
C {nfet.sym} 0 3200 0 0 {name=N61 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 3170 0 0 {name=l241 lab=ca_mb}
C {lab_pin.sym} -20 3200 0 0 {name=l242 lab=pclk}
C {lab_pin.sym} 20 3230 0 0 {name=l243 lab=ca_t2_pd}
C {lab_pin.sym} 20 3200 0 0 {name=l244 lab=vss}
T {master keeper, minimum} 110 3170 0 0 0.2 0.2 {}
C {nfet.sym} 420 3200 0 0 {name=N62 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 3170 0 0 {name=l245 lab=ca_t2_pd}
C {lab_pin.sym} 400 3200 0 0 {name=l246 lab=ca_m}
C {lab_pin.sym} 440 3230 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 440 3200 0 0 {name=l248 lab=vss}
T {master keeper, minimum} 530 3170 0 0 0.2 0.2 {}
C {pfet.sym} 840 3200 0 0 {name=N63 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 3170 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 820 3200 0 0 {name=l250 lab=ca_mb}
C {lab_pin.sym} 860 3230 0 0 {name=l251 lab=ca_t3_pu}
C {lab_pin.sym} 860 3200 0 0 {name=l252 lab=vdd}
T {slave input, minimum} 950 3170 0 0 0.2 0.2 {}
C {pfet.sym} 1260 3200 0 0 {name=N64 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 3170 0 0 {name=l253 lab=ca_t3_pu}
C {lab_pin.sym} 1240 3200 0 0 {name=l254 lab=pclkb}
C {lab_pin.sym} 1280 3230 0 0 {name=l255 lab=ca}
C {lab_pin.sym} 1280 3200 0 0 {name=l256 lab=vdd}
T {slave input, minimum} 1370 3170 0 0 0.2 0.2 {}
C {nfet.sym} 0 3400 0 0 {name=N65 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 3370 0 0 {name=l257 lab=ca}
C {lab_pin.sym} -20 3400 0 0 {name=l258 lab=pclk}
C {lab_pin.sym} 20 3430 0 0 {name=l259 lab=ca_t3_pd}
C {lab_pin.sym} 20 3400 0 0 {name=l260 lab=vss}
T {slave input, minimum} 110 3370 0 0 0.2 0.2 {}
C {nfet.sym} 420 3400 0 0 {name=N66 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 3370 0 0 {name=l261 lab=ca_t3_pd}
C {lab_pin.sym} 400 3400 0 0 {name=l262 lab=ca_mb}
C {lab_pin.sym} 440 3430 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 440 3400 0 0 {name=l264 lab=vss}
T {slave input, minimum} 530 3370 0 0 0.2 0.2 {}
C {pfet.sym} 840 3400 0 0 {name=N67 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 3370 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 820 3400 0 0 {name=l266 lab=ca}
C {lab_pin.sym} 860 3430 0 0 {name=l267 lab=cab}
C {lab_pin.sym} 860 3400 0 0 {name=l268 lab=vdd}
T {slave keeper inverter} 950 3370 0 0 0.2 0.2 {}
C {nfet.sym} 1260 3400 0 0 {name=N68 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 3370 0 0 {name=l269 lab=cab}
C {lab_pin.sym} 1240 3400 0 0 {name=l270 lab=ca}
C {lab_pin.sym} 1280 3430 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 1280 3400 0 0 {name=l272 lab=vss}
T {slave keeper inverter} 1370 3370 0 0 0.2 0.2 {}
C {pfet.sym} 0 3600 0 0 {name=N69 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 3570 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} -20 3600 0 0 {name=l274 lab=cab}
C {lab_pin.sym} 20 3630 0 0 {name=l275 lab=ca_t4_pu}
C {lab_pin.sym} 20 3600 0 0 {name=l276 lab=vdd}
T {slave keeper, minimum} 110 3570 0 0 0.2 0.2 {}
C {pfet.sym} 420 3600 0 0 {name=N70 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 3570 0 0 {name=l277 lab=ca_t4_pu}
C {lab_pin.sym} 400 3600 0 0 {name=l278 lab=pclk}
C {lab_pin.sym} 440 3630 0 0 {name=l279 lab=ca}
C {lab_pin.sym} 440 3600 0 0 {name=l280 lab=vdd}
T {slave keeper, minimum} 530 3570 0 0 0.2 0.2 {}
C {nfet.sym} 840 3600 0 0 {name=N71 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 3570 0 0 {name=l281 lab=ca}
C {lab_pin.sym} 820 3600 0 0 {name=l282 lab=pclkb}
C {lab_pin.sym} 860 3630 0 0 {name=l283 lab=ca_t4_pd}
C {lab_pin.sym} 860 3600 0 0 {name=l284 lab=vss}
T {slave keeper, minimum} 950 3570 0 0 0.2 0.2 {}
C {nfet.sym} 1260 3600 0 0 {name=N72 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 3570 0 0 {name=l285 lab=ca_t4_pd}
C {lab_pin.sym} 1240 3600 0 0 {name=l286 lab=cab}
C {lab_pin.sym} 1280 3630 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 1280 3600 0 0 {name=l288 lab=vss}
T {slave keeper, minimum} 1370 3570 0 0 0.2 0.2 {}
T {Flop cb, static, rising edge of pclk} 0 3710 0 0 0.35 0.35 {}
C {pfet.sym} 0 3800 0 0 {name=N73 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 3770 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} -20 3800 0 0 {name=l290 lab=ca}
C {lab_pin.sym} 20 3830 0 0 {name=l291 lab=cb_t1_pu}
C {lab_pin.sym} 20 3800 0 0 {name=l292 lab=vdd}
T {master input, minimum for low clock load} 110 3770 0 0 0.2 0.2 {}
C {pfet.sym} 420 3800 0 0 {name=N74 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 3770 0 0 {name=l293 lab=cb_t1_pu}
C {lab_pin.sym} 400 3800 0 0 {name=l294 lab=pclk}
C {lab_pin.sym} 440 3830 0 0 {name=l295 lab=cb_mb}
C {lab_pin.sym} 440 3800 0 0 {name=l296 lab=vdd}
T {master input, minimum for low clock load} 530 3770 0 0 0.2 0.2 {}
C {nfet.sym} 840 3800 0 0 {name=N75 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 3770 0 0 {name=l297 lab=cb_mb}
C {lab_pin.sym} 820 3800 0 0 {name=l298 lab=pclkb}
C {lab_pin.sym} 860 3830 0 0 {name=l299 lab=cb_t1_pd}
C {lab_pin.sym} 860 3800 0 0 {name=l300 lab=vss}
T {master input, minimum for low clock load} 950 3770 0 0 0.2 0.2 {}
C {nfet.sym} 1260 3800 0 0 {name=N76 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 3770 0 0 {name=l301 lab=cb_t1_pd}
C {lab_pin.sym} 1240 3800 0 0 {name=l302 lab=ca}
C {lab_pin.sym} 1280 3830 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 1280 3800 0 0 {name=l304 lab=vss}
T {master input, minimum for low clock load} 1370 3770 0 0 0.2 0.2 {}
C {pfet.sym} 0 4000 0 0 {name=N77 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 3970 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} -20 4000 0 0 {name=l306 lab=cb_mb}
C {lab_pin.sym} 20 4030 0 0 {name=l307 lab=cb_m}
C {lab_pin.sym} 20 4000 0 0 {name=l308 lab=vdd}
T {master keeper inverter} 110 3970 0 0 0.2 0.2 {}
C {nfet.sym} 420 4000 0 0 {name=N78 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 3970 0 0 {name=l309 lab=cb_m}
C {lab_pin.sym} 400 4000 0 0 {name=l310 lab=cb_mb}
C {lab_pin.sym} 440 4030 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 440 4000 0 0 {name=l312 lab=vss}
T {master keeper inverter} 530 3970 0 0 0.2 0.2 {}
C {pfet.sym} 840 4000 0 0 {name=N79 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 3970 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 820 4000 0 0 {name=l314 lab=cb_m}
C {lab_pin.sym} 860 4030 0 0 {name=l315 lab=cb_t2_pu}
C {lab_pin.sym} 860 4000 0 0 {name=l316 lab=vdd}
T {master keeper, minimum} 950 3970 0 0 0.2 0.2 {}
C {pfet.sym} 1260 4000 0 0 {name=N80 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 3970 0 0 {name=l317 lab=cb_t2_pu}
C {lab_pin.sym} 1240 4000 0 0 {name=l318 lab=pclkb}
C {lab_pin.sym} 1280 4030 0 0 {name=l319 lab=cb_mb}
C {lab_pin.sym} 1280 4000 0 0 {name=l320 lab=vdd}
T {master keeper, minimum} 1370 3970 0 0 0.2 0.2 {}
C {nfet.sym} 0 4200 0 0 {name=N81 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 4170 0 0 {name=l321 lab=cb_mb}
C {lab_pin.sym} -20 4200 0 0 {name=l322 lab=pclk}
C {lab_pin.sym} 20 4230 0 0 {name=l323 lab=cb_t2_pd}
C {lab_pin.sym} 20 4200 0 0 {name=l324 lab=vss}
T {master keeper, minimum} 110 4170 0 0 0.2 0.2 {}
C {nfet.sym} 420 4200 0 0 {name=N82 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 4170 0 0 {name=l325 lab=cb_t2_pd}
C {lab_pin.sym} 400 4200 0 0 {name=l326 lab=cb_m}
C {lab_pin.sym} 440 4230 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 440 4200 0 0 {name=l328 lab=vss}
T {master keeper, minimum} 530 4170 0 0 0.2 0.2 {}
C {pfet.sym} 840 4200 0 0 {name=N83 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 4170 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 820 4200 0 0 {name=l330 lab=cb_mb}
C {lab_pin.sym} 860 4230 0 0 {name=l331 lab=cb_t3_pu}
C {lab_pin.sym} 860 4200 0 0 {name=l332 lab=vdd}
T {slave input, minimum} 950 4170 0 0 0.2 0.2 {}
C {pfet.sym} 1260 4200 0 0 {name=N84 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 4170 0 0 {name=l333 lab=cb_t3_pu}
C {lab_pin.sym} 1240 4200 0 0 {name=l334 lab=pclkb}
C {lab_pin.sym} 1280 4230 0 0 {name=l335 lab=cb}
C {lab_pin.sym} 1280 4200 0 0 {name=l336 lab=vdd}
T {slave input, minimum} 1370 4170 0 0 0.2 0.2 {}
C {nfet.sym} 0 4400 0 0 {name=N85 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 4370 0 0 {name=l337 lab=cb}
C {lab_pin.sym} -20 4400 0 0 {name=l338 lab=pclk}
C {lab_pin.sym} 20 4430 0 0 {name=l339 lab=cb_t3_pd}
C {lab_pin.sym} 20 4400 0 0 {name=l340 lab=vss}
T {slave input, minimum} 110 4370 0 0 0.2 0.2 {}
C {nfet.sym} 420 4400 0 0 {name=N86 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 4370 0 0 {name=l341 lab=cb_t3_pd}
C {lab_pin.sym} 400 4400 0 0 {name=l342 lab=cb_mb}
C {lab_pin.sym} 440 4430 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 440 4400 0 0 {name=l344 lab=vss}
T {slave input, minimum} 530 4370 0 0 0.2 0.2 {}
C {pfet.sym} 840 4400 0 0 {name=N87 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 4370 0 0 {name=l345 lab=vdd}
C {lab_pin.sym} 820 4400 0 0 {name=l346 lab=cb}
C {lab_pin.sym} 860 4430 0 0 {name=l347 lab=cbb}
C {lab_pin.sym} 860 4400 0 0 {name=l348 lab=vdd}
T {slave keeper inverter} 950 4370 0 0 0.2 0.2 {}
C {nfet.sym} 1260 4400 0 0 {name=N88 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 4370 0 0 {name=l349 lab=cbb}
C {lab_pin.sym} 1240 4400 0 0 {name=l350 lab=cb}
C {lab_pin.sym} 1280 4430 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 1280 4400 0 0 {name=l352 lab=vss}
T {slave keeper inverter} 1370 4370 0 0 0.2 0.2 {}
C {pfet.sym} 0 4600 0 0 {name=N89 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 4570 0 0 {name=l353 lab=vdd}
C {lab_pin.sym} -20 4600 0 0 {name=l354 lab=cbb}
C {lab_pin.sym} 20 4630 0 0 {name=l355 lab=cb_t4_pu}
C {lab_pin.sym} 20 4600 0 0 {name=l356 lab=vdd}
T {slave keeper, minimum} 110 4570 0 0 0.2 0.2 {}
C {pfet.sym} 420 4600 0 0 {name=N90 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 4570 0 0 {name=l357 lab=cb_t4_pu}
C {lab_pin.sym} 400 4600 0 0 {name=l358 lab=pclk}
C {lab_pin.sym} 440 4630 0 0 {name=l359 lab=cb}
C {lab_pin.sym} 440 4600 0 0 {name=l360 lab=vdd}
T {slave keeper, minimum} 530 4570 0 0 0.2 0.2 {}
C {nfet.sym} 840 4600 0 0 {name=N91 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 4570 0 0 {name=l361 lab=cb}
C {lab_pin.sym} 820 4600 0 0 {name=l362 lab=pclkb}
C {lab_pin.sym} 860 4630 0 0 {name=l363 lab=cb_t4_pd}
C {lab_pin.sym} 860 4600 0 0 {name=l364 lab=vss}
T {slave keeper, minimum} 950 4570 0 0 0.2 0.2 {}
C {nfet.sym} 1260 4600 0 0 {name=N92 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 4570 0 0 {name=l365 lab=cb_t4_pd}
C {lab_pin.sym} 1240 4600 0 0 {name=l366 lab=cbb}
C {lab_pin.sym} 1280 4630 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 1280 4600 0 0 {name=l368 lab=vss}
T {slave keeper, minimum} 1370 4570 0 0 0.2 0.2 {}
T {Counter feedback, ca_next = !(ca + cb)} 0 4710 0 0 0.35 0.35 {}
C {pfet.sym} 0 4800 0 0 {name=N93 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 4770 0 0 {name=l369 lab=vdd}
C {lab_pin.sym} -20 4800 0 0 {name=l370 lab=ca}
C {lab_pin.sym} 20 4830 0 0 {name=l371 lab=nor_mid}
C {lab_pin.sym} 20 4800 0 0 {name=l372 lab=vdd}
T {stack of two} 110 4770 0 0 0.2 0.2 {}
C {pfet.sym} 420 4800 0 0 {name=N94 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 4770 0 0 {name=l373 lab=nor_mid}
C {lab_pin.sym} 400 4800 0 0 {name=l374 lab=cb}
C {lab_pin.sym} 440 4830 0 0 {name=l375 lab=ca_next}
C {lab_pin.sym} 440 4800 0 0 {name=l376 lab=vdd}
T {stack of two} 530 4770 0 0 0.2 0.2 {}
C {nfet.sym} 840 4800 0 0 {name=N95 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 4770 0 0 {name=l377 lab=ca_next}
C {lab_pin.sym} 820 4800 0 0 {name=l378 lab=ca}
C {lab_pin.sym} 860 4830 0 0 {name=l379 lab=vss}
C {lab_pin.sym} 860 4800 0 0 {name=l380 lab=vss}
T {single path to vss} 950 4770 0 0 0.2 0.2 {}
C {nfet.sym} 1260 4800 0 0 {name=N96 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 4770 0 0 {name=l381 lab=ca_next}
C {lab_pin.sym} 1240 4800 0 0 {name=l382 lab=cb}
C {lab_pin.sym} 1280 4830 0 0 {name=l383 lab=vss}
C {lab_pin.sym} 1280 4800 0 0 {name=l384 lab=vss}
T {single path to vss} 1370 4770 0 0 0.2 0.2 {}
T {Swallow control, mode from msel and the counter state} 0 4910 0 0 0.35 0.35 {}
C {nfet.sym} 0 5000 0 0 {name=N97 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 4970 0 0 {name=l385 lab=modeb}
C {lab_pin.sym} -20 5000 0 0 {name=l386 lab=msel1}
C {lab_pin.sym} 20 5030 0 0 {name=l387 lab=sel_a}
C {lab_pin.sym} 20 5000 0 0 {name=l388 lab=vss}
T {static select, not timing critical} 110 4970 0 0 0.2 0.2 {}
C {nfet.sym} 420 5000 0 0 {name=N98 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 4970 0 0 {name=l389 lab=sel_a}
C {lab_pin.sym} 400 5000 0 0 {name=l390 lab=msel0}
C {lab_pin.sym} 440 5030 0 0 {name=l391 lab=vss}
C {lab_pin.sym} 440 5000 0 0 {name=l392 lab=vss}
T {static select, not timing critical} 530 4970 0 0 0.2 0.2 {}
C {nfet.sym} 840 5000 0 0 {name=N99 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 4970 0 0 {name=l393 lab=sel_a}
C {lab_pin.sym} 820 5000 0 0 {name=l394 lab=cbb}
C {lab_pin.sym} 860 5030 0 0 {name=l395 lab=vss}
C {lab_pin.sym} 860 5000 0 0 {name=l396 lab=vss}
T {static select, not timing critical} 950 4970 0 0 0.2 0.2 {}
C {nfet.sym} 1260 5000 0 0 {name=N100 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 4970 0 0 {name=l397 lab=modeb}
C {lab_pin.sym} 1240 5000 0 0 {name=l398 lab=msel0}
C {lab_pin.sym} 1280 5030 0 0 {name=l399 lab=sel_b}
C {lab_pin.sym} 1280 5000 0 0 {name=l400 lab=vss}
T {static select, not timing critical} 1370 4970 0 0 0.2 0.2 {}
C {nfet.sym} 0 5200 0 0 {name=N101 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 5170 0 0 {name=l401 lab=sel_b}
C {lab_pin.sym} -20 5200 0 0 {name=l402 lab=cab}
C {lab_pin.sym} 20 5230 0 0 {name=l403 lab=sel_c}
C {lab_pin.sym} 20 5200 0 0 {name=l404 lab=vss}
T {static select, not timing critical} 110 5170 0 0 0.2 0.2 {}
C {nfet.sym} 420 5200 0 0 {name=N102 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 5170 0 0 {name=l405 lab=sel_c}
C {lab_pin.sym} 400 5200 0 0 {name=l406 lab=cbb}
C {lab_pin.sym} 440 5230 0 0 {name=l407 lab=vss}
C {lab_pin.sym} 440 5200 0 0 {name=l408 lab=vss}
T {static select, not timing critical} 530 5170 0 0 0.2 0.2 {}
C {pfet.sym} 840 5200 0 0 {name=N103 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 5170 0 0 {name=l409 lab=vdd}
C {lab_pin.sym} 820 5200 0 0 {name=l410 lab=msel1}
C {lab_pin.sym} 860 5230 0 0 {name=l411 lab=sel_d}
C {lab_pin.sym} 860 5200 0 0 {name=l412 lab=vdd}
T {static select, not timing critical} 950 5170 0 0 0.2 0.2 {}
C {pfet.sym} 1260 5200 0 0 {name=N104 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 5170 0 0 {name=l413 lab=vdd}
C {lab_pin.sym} 1240 5200 0 0 {name=l414 lab=msel0}
C {lab_pin.sym} 1280 5230 0 0 {name=l415 lab=sel_e}
C {lab_pin.sym} 1280 5200 0 0 {name=l416 lab=vdd}
T {static select, not timing critical} 1370 5170 0 0 0.2 0.2 {}
C {pfet.sym} 0 5400 0 0 {name=N105 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 5370 0 0 {name=l417 lab=sel_e}
C {lab_pin.sym} -20 5400 0 0 {name=l418 lab=cbb}
C {lab_pin.sym} 20 5430 0 0 {name=l419 lab=sel_d}
C {lab_pin.sym} 20 5400 0 0 {name=l420 lab=vdd}
T {static select, not timing critical} 110 5370 0 0 0.2 0.2 {}
C {pfet.sym} 420 5400 0 0 {name=N106 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 5370 0 0 {name=l421 lab=sel_d}
C {lab_pin.sym} 400 5400 0 0 {name=l422 lab=msel0}
C {lab_pin.sym} 440 5430 0 0 {name=l423 lab=modeb}
C {lab_pin.sym} 440 5400 0 0 {name=l424 lab=vdd}
T {static select, not timing critical} 530 5370 0 0 0.2 0.2 {}
C {pfet.sym} 840 5400 0 0 {name=N107 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 5370 0 0 {name=l425 lab=sel_d}
C {lab_pin.sym} 820 5400 0 0 {name=l426 lab=cab}
C {lab_pin.sym} 860 5430 0 0 {name=l427 lab=modeb}
C {lab_pin.sym} 860 5400 0 0 {name=l428 lab=vdd}
T {static select, not timing critical} 950 5370 0 0 0.2 0.2 {}
C {pfet.sym} 1260 5400 0 0 {name=N108 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 5370 0 0 {name=l429 lab=sel_d}
C {lab_pin.sym} 1240 5400 0 0 {name=l430 lab=cbb}
C {lab_pin.sym} 1280 5430 0 0 {name=l431 lab=modeb}
C {lab_pin.sym} 1280 5400 0 0 {name=l432 lab=vdd}
T {static select, not timing critical} 1370 5370 0 0 0.2 0.2 {}
C {pfet.sym} 0 5600 0 0 {name=N109 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 5570 0 0 {name=l433 lab=vdd}
C {lab_pin.sym} -20 5600 0 0 {name=l434 lab=modeb}
C {lab_pin.sym} 20 5630 0 0 {name=l435 lab=mode}
C {lab_pin.sym} 20 5600 0 0 {name=l436 lab=vdd}
T {drives the prescaler gate} 110 5570 0 0 0.2 0.2 {}
C {nfet.sym} 420 5600 0 0 {name=N110 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 5570 0 0 {name=l437 lab=mode}
C {lab_pin.sym} 400 5600 0 0 {name=l438 lab=modeb}
C {lab_pin.sym} 440 5630 0 0 {name=l439 lab=vss}
C {lab_pin.sym} 440 5600 0 0 {name=l440 lab=vss}
T {drives the prescaler gate} 530 5570 0 0 0.2 0.2 {}
T {Output driver} 0 5710 0 0 0.35 0.35 {}
C {pfet.sym} 0 5800 0 0 {name=N111 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 5770 0 0 {name=l441 lab=vdd}
C {lab_pin.sym} -20 5800 0 0 {name=l442 lab=cab}
C {lab_pin.sym} 20 5830 0 0 {name=l443 lab=out}
C {lab_pin.sym} 20 5800 0 0 {name=l444 lab=vdd}
T {drives the pfd div input and its wire} 110 5770 0 0 0.2 0.2 {}
C {nfet.sym} 420 5800 0 0 {name=N112 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 5770 0 0 {name=l445 lab=out}
C {lab_pin.sym} 400 5800 0 0 {name=l446 lab=cab}
C {lab_pin.sym} 440 5830 0 0 {name=l447 lab=vss}
C {lab_pin.sym} 440 5800 0 0 {name=l448 lab=vss}
T {drives the pfd div input and its wire} 530 5770 0 0 0.2 0.2 {}
