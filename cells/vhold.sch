v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================== vhold.sch : vctl hold at three levels ====================} -400 -760 0 0 0.4 0.4 {}
C {ipin.sym} -400 -680 0 0 {name=p1 lab=hold}
C {ipin.sym} -400 -650 0 0 {name=p2 lab=sel0}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=sel1}
C {iopin.sym} -400 -590 0 0 {name=p4 lab=vmid}
C {iopin.sym} -400 -560 0 0 {name=p5 lab=vctl}
C {iopin.sym} -400 -530 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -500 0 0 {name=p7 lab=vss}
T {control logic} -400 -570 0 0 0.3 0.3 {}
C {pfet.sym} 0 -500 0 0 {name=Nhp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -530 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=hold}
C {lab_pin.sym} 20 -470 0 0 {name=l3 lab=holdb}
C {lab_pin.sym} 20 -500 0 0 {name=l4 lab=vdd}
T {logic inverter, minimum} -60 -455 0 0 0.18 0.18 {}
C {nfet.sym} 420 -500 0 0 {name=Nhn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 -530 0 0 {name=l5 lab=holdb}
C {lab_pin.sym} 400 -500 0 0 {name=l6 lab=hold}
C {lab_pin.sym} 440 -470 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 -500 0 0 {name=l8 lab=vss}
T {logic inverter, minimum} 360 -455 0 0 0.18 0.18 {}
C {pfet.sym} 840 -500 0 0 {name=N0p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 -530 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 820 -500 0 0 {name=l10 lab=sel0}
C {lab_pin.sym} 860 -470 0 0 {name=l11 lab=sel0b}
C {lab_pin.sym} 860 -500 0 0 {name=l12 lab=vdd}
T {logic inverter, minimum} 780 -455 0 0 0.18 0.18 {}
C {nfet.sym} 1260 -500 0 0 {name=N0n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 -530 0 0 {name=l13 lab=sel0b}
C {lab_pin.sym} 1240 -500 0 0 {name=l14 lab=sel0}
C {lab_pin.sym} 1280 -470 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1280 -500 0 0 {name=l16 lab=vss}
T {logic inverter, minimum} 1200 -455 0 0 0.18 0.18 {}
C {pfet.sym} 1680 -500 0 0 {name=N1p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 -530 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1660 -500 0 0 {name=l18 lab=sel1}
C {lab_pin.sym} 1700 -470 0 0 {name=l19 lab=sel1b}
C {lab_pin.sym} 1700 -500 0 0 {name=l20 lab=vdd}
T {logic inverter, minimum} 1620 -455 0 0 0.18 0.18 {}
C {nfet.sym} 2100 -500 0 0 {name=N1n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 -530 0 0 {name=l21 lab=sel1b}
C {lab_pin.sym} 2080 -500 0 0 {name=l22 lab=sel1}
C {lab_pin.sym} 2120 -470 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2120 -500 0 0 {name=l24 lab=vss}
T {logic inverter, minimum} 2040 -455 0 0 0.18 0.18 {}
C {pfet.sym} 0 -300 0 0 {name=Nmp1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -330 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l26 lab=sel0}
C {lab_pin.sym} 20 -270 0 0 {name=l27 lab=mid_stack}
C {lab_pin.sym} 20 -300 0 0 {name=l28 lab=vdd}
T {NOR gate, minimum} -60 -255 0 0 0.18 0.18 {}
C {pfet.sym} 420 -300 0 0 {name=Nmp2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 -330 0 0 {name=l29 lab=mid_stack}
C {lab_pin.sym} 400 -300 0 0 {name=l30 lab=sel1}
C {lab_pin.sym} 440 -270 0 0 {name=l31 lab=mid_on}
C {lab_pin.sym} 440 -300 0 0 {name=l32 lab=vdd}
T {NOR gate, minimum} 360 -255 0 0 0.18 0.18 {}
C {nfet.sym} 840 -300 0 0 {name=Nmn1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 -330 0 0 {name=l33 lab=mid_on}
C {lab_pin.sym} 820 -300 0 0 {name=l34 lab=sel0}
C {lab_pin.sym} 860 -270 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 860 -300 0 0 {name=l36 lab=vss}
T {NOR gate, minimum} 780 -255 0 0 0.18 0.18 {}
C {nfet.sym} 1260 -300 0 0 {name=Nmn2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 -330 0 0 {name=l37 lab=mid_on}
C {lab_pin.sym} 1240 -300 0 0 {name=l38 lab=sel1}
C {lab_pin.sym} 1280 -270 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1280 -300 0 0 {name=l40 lab=vss}
T {NOR gate, minimum} 1200 -255 0 0 0.18 0.18 {}
C {pfet.sym} 1680 -300 0 0 {name=Nfp1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 -330 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1660 -300 0 0 {name=l42 lab=sel0b}
C {lab_pin.sym} 1700 -270 0 0 {name=l43 lab=fast_stack}
C {lab_pin.sym} 1700 -300 0 0 {name=l44 lab=vdd}
T {NOR gate, minimum} 1620 -255 0 0 0.18 0.18 {}
C {pfet.sym} 2100 -300 0 0 {name=Nfp2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 -330 0 0 {name=l45 lab=fast_stack}
C {lab_pin.sym} 2080 -300 0 0 {name=l46 lab=sel1}
C {lab_pin.sym} 2120 -270 0 0 {name=l47 lab=fast_on}
C {lab_pin.sym} 2120 -300 0 0 {name=l48 lab=vdd}
T {NOR gate, minimum} 2040 -255 0 0 0.18 0.18 {}
C {nfet.sym} 0 -100 0 0 {name=Nfn1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -130 0 0 {name=l49 lab=fast_on}
C {lab_pin.sym} -20 -100 0 0 {name=l50 lab=sel0b}
C {lab_pin.sym} 20 -70 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=l52 lab=vss}
T {NOR gate, minimum} -60 -55 0 0 0.18 0.18 {}
C {nfet.sym} 420 -100 0 0 {name=Nfn2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 -130 0 0 {name=l53 lab=fast_on}
C {lab_pin.sym} 400 -100 0 0 {name=l54 lab=sel1}
C {lab_pin.sym} 440 -70 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 440 -100 0 0 {name=l56 lab=vss}
T {NOR gate, minimum} 360 -55 0 0 0.18 0.18 {}
C {pfet.sym} 840 -100 0 0 {name=Nmip model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 -130 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 820 -100 0 0 {name=l58 lab=mid_on}
C {lab_pin.sym} 860 -70 0 0 {name=l59 lab=mid_onb}
C {lab_pin.sym} 860 -100 0 0 {name=l60 lab=vdd}
T {logic inverter, minimum} 780 -55 0 0 0.18 0.18 {}
C {nfet.sym} 1260 -100 0 0 {name=Nmin model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 -130 0 0 {name=l61 lab=mid_onb}
C {lab_pin.sym} 1240 -100 0 0 {name=l62 lab=mid_on}
C {lab_pin.sym} 1280 -70 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1280 -100 0 0 {name=l64 lab=vss}
T {logic inverter, minimum} 1200 -55 0 0 0.18 0.18 {}
C {pfet.sym} 1680 -100 0 0 {name=Nfip model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 -130 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1660 -100 0 0 {name=l66 lab=fast_on}
C {lab_pin.sym} 1700 -70 0 0 {name=l67 lab=fast_onb}
C {lab_pin.sym} 1700 -100 0 0 {name=l68 lab=vdd}
T {logic inverter, minimum} 1620 -55 0 0 0.18 0.18 {}
C {nfet.sym} 2100 -100 0 0 {name=Nfin model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 -130 0 0 {name=l69 lab=fast_onb}
C {lab_pin.sym} 2080 -100 0 0 {name=l70 lab=fast_on}
C {lab_pin.sym} 2120 -70 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2120 -100 0 0 {name=l72 lab=vss}
T {logic inverter, minimum} 2040 -55 0 0 0.18 0.18 {}
T {level string and select} -400 330 0 0 0.3 0.3 {}
C {pfet.sym} 0 400 0 0 {name=Ntop model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 370 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l74 lab=holdb}
C {lab_pin.sym} 20 430 0 0 {name=l75 lab=top}
C {lab_pin.sym} 20 400 0 0 {name=l76 lab=vdd}
T {string on only during hold, about 8 mV drop at 10 uA} -60 445 0 0 0.18 0.18 {}
C {res.sym} 420 400 0 0 {name=R1 value="\{15k*res_scale\}" m=1}
C {lab_pin.sym} 420 370 0 0 {name=l77 lab=top}
C {lab_pin.sym} 420 430 0 0 {name=l78 lab=slow}
T {slow end at 0.786 of vdd (0.55 V at 0.70 V)} 360 445 0 0 0.18 0.18 {}
C {res.sym} 840 400 0 0 {name=R2 value="\{25k*res_scale\}" m=1}
C {lab_pin.sym} 840 370 0 0 {name=l79 lab=slow}
C {lab_pin.sym} 840 430 0 0 {name=l80 lab=fast}
T {70k in all keeps the string near 10 uA} 780 445 0 0 0.18 0.18 {}
C {res.sym} 1260 400 0 0 {name=R3 value="\{30k*res_scale\}" m=1}
C {lab_pin.sym} 1260 370 0 0 {name=l81 lab=fast}
C {lab_pin.sym} 1260 430 0 0 {name=l82 lab=vss}
T {fast end at 0.43 of vdd (0.30 V at 0.70 V)} 1200 445 0 0 0.18 0.18 {}
C {nfet.sym} 1680 400 0 0 {name=Nmn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 370 0 0 {name=l83 lab=vmid}
C {lab_pin.sym} 1660 400 0 0 {name=l84 lab=mid_on}
C {lab_pin.sym} 1700 430 0 0 {name=l85 lab=level}
C {lab_pin.sym} 1700 400 0 0 {name=l86 lab=vss}
T {minimum, drives only the amplifier gate} 1620 445 0 0 0.18 0.18 {}
C {pfet.sym} 2100 400 0 0 {name=Nmp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 370 0 0 {name=l87 lab=vmid}
C {lab_pin.sym} 2080 400 0 0 {name=l88 lab=mid_onb}
C {lab_pin.sym} 2120 430 0 0 {name=l89 lab=level}
C {lab_pin.sym} 2120 400 0 0 {name=l90 lab=vdd}
T {minimum, as Nmn} 2040 445 0 0 0.18 0.18 {}
C {nfet.sym} 0 600 0 0 {name=Nfn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l91 lab=fast}
C {lab_pin.sym} -20 600 0 0 {name=l92 lab=fast_on}
C {lab_pin.sym} 20 630 0 0 {name=l93 lab=level}
C {lab_pin.sym} 20 600 0 0 {name=l94 lab=vss}
T {minimum, as Nmn} -60 645 0 0 0.18 0.18 {}
C {pfet.sym} 420 600 0 0 {name=Nfp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 570 0 0 {name=l95 lab=fast}
C {lab_pin.sym} 400 600 0 0 {name=l96 lab=fast_onb}
C {lab_pin.sym} 440 630 0 0 {name=l97 lab=level}
C {lab_pin.sym} 440 600 0 0 {name=l98 lab=vdd}
T {minimum, as Nmn} 360 645 0 0 0.18 0.18 {}
C {nfet.sym} 840 600 0 0 {name=Nsn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 570 0 0 {name=l99 lab=slow}
C {lab_pin.sym} 820 600 0 0 {name=l100 lab=sel1}
C {lab_pin.sym} 860 630 0 0 {name=l101 lab=level}
C {lab_pin.sym} 860 600 0 0 {name=l102 lab=vss}
T {minimum, as Nmn} 780 645 0 0 0.18 0.18 {}
C {pfet.sym} 1260 600 0 0 {name=Nsp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 570 0 0 {name=l103 lab=slow}
C {lab_pin.sym} 1240 600 0 0 {name=l104 lab=sel1b}
C {lab_pin.sym} 1280 630 0 0 {name=l105 lab=level}
C {lab_pin.sym} 1280 600 0 0 {name=l106 lab=vdd}
T {minimum, as Nmn} 1200 645 0 0 0.18 0.18 {}
T {bias} -400 830 0 0 0.3 0.3 {}
C {pfet.sym} 0 900 0 0 {name=Nbs model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 870 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l108 lab=holdb}
C {lab_pin.sym} 20 930 0 0 {name=l109 lab=bias_top}
C {lab_pin.sym} 20 900 0 0 {name=l110 lab=vdd}
T {bias switch, drop negligible at 15 uA} -60 945 0 0 0.18 0.18 {}
C {res.sym} 420 900 0 0 {name=Rb value="\{30k*res_scale\}" m=1}
C {lab_pin.sym} 420 870 0 0 {name=l111 lab=bias_top}
C {lab_pin.sym} 420 930 0 0 {name=l112 lab=nbias}
T {about 15 uA into the diode} 360 945 0 0 0.18 0.18 {}
C {nfet.sym} 840 900 0 0 {name=Nd model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 860 870 0 0 {name=l113 lab=nbias}
C {lab_pin.sym} 820 900 0 0 {name=l114 lab=nbias}
C {lab_pin.sym} 860 930 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 860 900 0 0 {name=l116 lab=vss}
T {unit diode for the tail and the sink} 780 945 0 0 0.18 0.18 {}
C {nfet.sym} 1260 900 0 0 {name=Nbo model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 870 0 0 {name=l117 lab=nbias}
C {lab_pin.sym} 1240 900 0 0 {name=l118 lab=holdb}
C {lab_pin.sym} 1280 930 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1280 900 0 0 {name=l120 lab=vss}
T {holds the tail and sink off when released} 1200 945 0 0 0.18 0.18 {}
T {error amplifier} -400 1130 0 0 0.3 0.3 {}
C {nfet.sym} 0 1200 0 0 {name=Ntail model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 20 1170 0 0 {name=l121 lab=tail}
C {lab_pin.sym} -20 1200 0 0 {name=l122 lab=nbias}
C {lab_pin.sym} 20 1230 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l124 lab=vss}
T {one unit, 15 uA} -60 1245 0 0 0.18 0.18 {}
C {nfet.sym} 420 1200 0 0 {name=Nina model=nmos_slvt l=80n nfin=4}
C {lab_pin.sym} 440 1170 0 0 {name=l125 lab=mirror}
C {lab_pin.sym} 400 1200 0 0 {name=l126 lab=vctl}
C {lab_pin.sym} 440 1230 0 0 {name=l127 lab=tail}
C {lab_pin.sym} 440 1200 0 0 {name=l128 lab=vss}
T {slvt keeps the tail above ground at the fast end, 80n for gain} 360 1245 0 0 0.18 0.18 {}
C {nfet.sym} 840 1200 0 0 {name=Ninb model=nmos_slvt l=80n nfin=4}
C {lab_pin.sym} 860 1170 0 0 {name=l129 lab=gate}
C {lab_pin.sym} 820 1200 0 0 {name=l130 lab=level}
C {lab_pin.sym} 860 1230 0 0 {name=l131 lab=tail}
C {lab_pin.sym} 860 1200 0 0 {name=l132 lab=vss}
T {matches Nina} 780 1245 0 0 0.18 0.18 {}
C {pfet.sym} 1260 1200 0 0 {name=Nlda model=pmos_slvt l=80n nfin=4}
C {lab_pin.sym} 1280 1170 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1240 1200 0 0 {name=l134 lab=mirror}
C {lab_pin.sym} 1280 1230 0 0 {name=l135 lab=mirror}
C {lab_pin.sym} 1280 1200 0 0 {name=l136 lab=vdd}
T {slvt sets the mirror near the output gate, so the pair has little offset} 1200 1245 0 0 0.18 0.18 {}
C {pfet.sym} 1680 1200 0 0 {name=Nldb model=pmos_slvt l=80n nfin=4}
C {lab_pin.sym} 1700 1170 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1660 1200 0 0 {name=l138 lab=mirror}
C {lab_pin.sym} 1700 1230 0 0 {name=l139 lab=gate}
C {lab_pin.sym} 1700 1200 0 0 {name=l140 lab=vdd}
T {matches Nlda} 1620 1245 0 0 0.18 0.18 {}
C {pfet.sym} 2100 1200 0 0 {name=Npark model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 1170 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 2080 1200 0 0 {name=l142 lab=hold}
C {lab_pin.sym} 2120 1230 0 0 {name=l143 lab=gate}
C {lab_pin.sym} 2120 1200 0 0 {name=l144 lab=vdd}
T {parks the output gate at vdd when released} 2040 1245 0 0 0.18 0.18 {}
C {capa.sym} 0 1400 0 0 {name=Cc value="\{200f*cap_scale\}" m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l145 lab=gate}
C {lab_pin.sym} 0 1430 0 0 {name=l146 lab=pout}
T {Miller capacitor, on pout so the released vctl sees no supply coupling} -60 1445 0 0 0.18 0.18 {}
T {output stage} -400 1630 0 0 0.3 0.3 {}
C {pfet.sym} 0 1700 0 0 {name=Nps model=pmos_lvt l=20n nfin=256}
C {lab_pin.sym} 20 1670 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} -20 1700 0 0 {name=l148 lab=holdb}
C {lab_pin.sym} 20 1730 0 0 {name=l149 lab=psrc}
C {lab_pin.sym} 20 1700 0 0 {name=l150 lab=vdd}
T {full gate drive and wide, so Nsrc keeps its headroom at the slow end} -60 1745 0 0 0.18 0.18 {}
C {pfet.sym} 420 1700 0 0 {name=Nsrc model=pmos_slvt l=20n nfin=256}
C {lab_pin.sym} 440 1670 0 0 {name=l151 lab=psrc}
C {lab_pin.sym} 400 1700 0 0 {name=l152 lab=gate}
C {lab_pin.sym} 440 1730 0 0 {name=l153 lab=pout}
C {lab_pin.sym} 440 1700 0 0 {name=l154 lab=vdd}
T {slvt and wide, because the slow end leaves it only about 0.25 V of gate drive} 360 1745 0 0 0.18 0.18 {}
C {pfet.sym} 840 1700 0 0 {name=Nblk model=pmos_rvt l=20n nfin=512}
C {lab_pin.sym} 860 1670 0 0 {name=l155 lab=pout}
C {lab_pin.sym} 820 1700 0 0 {name=l156 lab=holdb}
C {lab_pin.sym} 860 1730 0 0 {name=l157 lab=vctl}
C {lab_pin.sym} 860 1700 0 0 {name=l158 lab=vdd}
T {rvt blocks the slvt leakage into vctl, wide for a small drop} 780 1745 0 0 0.18 0.18 {}
C {nfet.sym} 1260 1700 0 0 {name=Nsink model=nmos_lvt l=40n nfin=72}
C {lab_pin.sym} 1280 1670 0 0 {name=l159 lab=vctl}
C {lab_pin.sym} 1240 1700 0 0 {name=l160 lab=nbias}
C {lab_pin.sym} 1280 1730 0 0 {name=l161 lab=nsrc}
C {lab_pin.sym} 1280 1700 0 0 {name=l162 lab=vss}
T {class-A sink of 36 units (0.54 mA at tt) covers a step down with C1 behind R} 1200 1745 0 0 0.18 0.18 {}
C {nfet.sym} 1680 1700 0 0 {name=Nns model=nmos_lvt l=20n nfin=256}
C {lab_pin.sym} 1700 1670 0 0 {name=l163 lab=nsrc}
C {lab_pin.sym} 1660 1700 0 0 {name=l164 lab=hold}
C {lab_pin.sym} 1700 1730 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 1700 1700 0 0 {name=l166 lab=vss}
T {sink switch, matches Nps} 1620 1745 0 0 0.18 0.18 {}
C {nfet.sym} 2100 1700 0 0 {name=Npd model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 1670 0 0 {name=l167 lab=psrc}
C {lab_pin.sym} 2080 1700 0 0 {name=l168 lab=holdb}
C {lab_pin.sym} 2120 1730 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 2120 1700 0 0 {name=l170 lab=vss}
T {grounds psrc when released, so Nsrc is reverse biased} 2040 1745 0 0 0.18 0.18 {}
C {pfet.sym} 0 1900 0 0 {name=Nlift model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1870 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} -20 1900 0 0 {name=l172 lab=hold}
C {lab_pin.sym} 20 1930 0 0 {name=l173 lab=nsrc}
C {lab_pin.sym} 20 1900 0 0 {name=l174 lab=vdd}
T {lifts nsrc when released, so Nsink is reverse biased} -60 1945 0 0 0.18 0.18 {}
