v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
clkbuf.sch : ring phase to CMOS buffer with duty trim
============================================================} -400 -700 0 0 0.4 0.4 {}
C {ipin.sym} -400 -560 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -530 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -500 0 0 {name=p3 lab=trim0}
C {ipin.sym} -400 -470 0 0 {name=p4 lab=trim1}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=trim2}
C {ipin.sym} -400 -410 0 0 {name=p6 lab=trim3}
C {ipin.sym} -400 -380 0 0 {name=p7 lab=trim4}
C {opin.sym} -400 -350 0 0 {name=p8 lab=out}
C {iopin.sym} -400 -320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -290 0 0 {name=p10 lab=vss}
T {---- Bias ----} 0 -620 0 0 0.25 0.25 {}
C {pfet.sym} 0 -500 0 0 {name=N5 model=pmos_lvt l=150n nfin=32}
C {lab_pin.sym} 20 -530 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -470 0 0 {name=l3 lab=nb}
C {lab_pin.sym} 20 -500 0 0 {name=l4 lab=vdd}
T {long channel, sets about 260 uA at tt without a bias pin} 30 -478 0 0 0.15 0.15 {}
C {nfet.sym} 0 -380 0 0 {name=N6 model=nmos_lvt l=40n nfin=64}
C {lab_pin.sym} 20 -410 0 0 {name=l5 lab=nb}
C {lab_pin.sym} -20 -380 0 0 {name=l6 lab=nb}
C {lab_pin.sym} 20 -350 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -380 0 0 {name=l8 lab=vss}
T {reference diode, wide for matching, each buffer has its own} 30 -358 0 0 0.15 0.15 {}
C {pfet.sym} 300 -500 0 0 {name=N8 model=pmos_lvt l=40n nfin=96}
C {lab_pin.sym} 320 -530 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 280 -500 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 320 -470 0 0 {name=l11 lab=pb}
C {lab_pin.sym} 320 -500 0 0 {name=l12 lab=vdd}
T {PMOS diode for the fixed push} 330 -478 0 0 0.15 0.15 {}
C {nfet.sym} 300 -380 0 0 {name=N7 model=nmos_lvt l=40n nfin=96}
C {lab_pin.sym} 320 -410 0 0 {name=l13 lab=pb}
C {lab_pin.sym} 280 -380 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 320 -350 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 -380 0 0 {name=l16 lab=vss}
T {copies 1.5 references for the push} 330 -358 0 0 0.15 0.15 {}
T {---- Input stage ----} 700 -620 0 0 0.25 0.25 {}
C {pfet.sym} 700 -500 0 0 {name=N3 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 720 -530 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 680 -500 0 0 {name=l18 lab=m}
C {lab_pin.sym} 720 -470 0 0 {name=l19 lab=m}
C {lab_pin.sym} 720 -500 0 0 {name=l20 lab=vdd}
T {mirror diode, wide for matching} 730 -478 0 0 0.15 0.15 {}
C {pfet.sym} 1000 -500 0 0 {name=N4 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 1020 -530 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 980 -500 0 0 {name=l22 lab=m}
C {lab_pin.sym} 1020 -470 0 0 {name=l23 lab=x}
C {lab_pin.sym} 1020 -500 0 0 {name=l24 lab=vdd}
T {mirror output, matched to N3} 1030 -478 0 0 0.15 0.15 {}
C {nfet.sym} 700 -380 0 0 {name=N1 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 720 -410 0 0 {name=l25 lab=m}
C {lab_pin.sym} 680 -380 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 720 -350 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 720 -380 0 0 {name=l28 lab=vss}
T {pair sets delay and offset, 48 fins for the phase spacing at ss} 730 -358 0 0 0.15 0.15 {}
C {nfet.sym} 1000 -380 0 0 {name=N2 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 1020 -410 0 0 {name=l29 lab=x}
C {lab_pin.sym} 980 -380 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 1020 -350 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 1020 -380 0 0 {name=l32 lab=vss}
T {pair, matched to N1} 1030 -358 0 0 0.15 0.15 {}
C {nfet.sym} 850 -260 0 0 {name=N0 model=nmos_lvt l=40n nfin=128}
C {lab_pin.sym} 870 -290 0 0 {name=l33 lab=tail}
C {lab_pin.sym} 830 -260 0 0 {name=l34 lab=nb}
C {lab_pin.sym} 870 -230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 870 -260 0 0 {name=l36 lab=vss}
T {tail, two references, about 490 uA at tt} 880 -238 0 0 0.15 0.15 {}
T {---- Output inverters ----} 1400 -620 0 0 0.25 0.25 {}
C {pfet.sym} 1400 -500 0 0 {name=N21 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1420 -530 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1380 -500 0 0 {name=l38 lab=x}
C {lab_pin.sym} 1420 -470 0 0 {name=l39 lab=y}
C {lab_pin.sym} 1420 -500 0 0 {name=l40 lab=vdd}
T {equal to N20, with the wide pair this centres code 16} 1430 -478 0 0 0.15 0.15 {}
C {nfet.sym} 1400 -380 0 0 {name=N20 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1420 -410 0 0 {name=l41 lab=y}
C {lab_pin.sym} 1380 -380 0 0 {name=l42 lab=x}
C {lab_pin.sym} 1420 -350 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1420 -380 0 0 {name=l44 lab=vss}
T {sets the threshold that centres code 16} 1430 -358 0 0 0.15 0.15 {}
C {pfet.sym} 1700 -500 0 0 {name=N23 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1720 -530 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1680 -500 0 0 {name=l46 lab=y}
C {lab_pin.sym} 1720 -470 0 0 {name=l47 lab=out}
C {lab_pin.sym} 1720 -500 0 0 {name=l48 lab=vdd}
T {drives INVx8 and 15 fF} 1730 -478 0 0 0.15 0.15 {}
C {nfet.sym} 1700 -380 0 0 {name=N22 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1720 -410 0 0 {name=l49 lab=out}
C {lab_pin.sym} 1680 -380 0 0 {name=l50 lab=y}
C {lab_pin.sym} 1720 -350 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1720 -380 0 0 {name=l52 lab=vss}
T {drives INVx8 and 15 fF} 1730 -358 0 0 0.15 0.15 {}
T {---- Duty trim on the mirror node ----} 0 -140 0 0 0.25 0.25 {}
C {nfet.sym} 0 -20 0 0 {name=N30 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 -50 0 0 {name=l53 lab=m}
C {lab_pin.sym} -20 -20 0 0 {name=l54 lab=trim0}
C {lab_pin.sym} 20 10 0 0 {name=l55 lab=leg0}
C {lab_pin.sym} 20 -20 0 0 {name=l56 lab=vss}
T {switch of bit 0, small to keep m light} 30 2 0 0 0.15 0.15 {}
C {nfet.sym} 0 100 0 0 {name=N40 model=nmos_lvt l=40n nfin=6}
C {lab_pin.sym} 20 70 0 0 {name=l57 lab=leg0}
C {lab_pin.sym} -20 100 0 0 {name=l58 lab=nb}
C {lab_pin.sym} 20 130 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l60 lab=vss}
T {1 unit, about 24 uA at tt} 30 122 0 0 0.15 0.15 {}
C {nfet.sym} 300 -20 0 0 {name=N31 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 320 -50 0 0 {name=l61 lab=m}
C {lab_pin.sym} 280 -20 0 0 {name=l62 lab=trim1}
C {lab_pin.sym} 320 10 0 0 {name=l63 lab=leg1}
C {lab_pin.sym} 320 -20 0 0 {name=l64 lab=vss}
T {switch of bit 1, small to keep m light} 330 2 0 0 0.15 0.15 {}
C {nfet.sym} 300 100 0 0 {name=N41 model=nmos_lvt l=40n nfin=12}
C {lab_pin.sym} 320 70 0 0 {name=l65 lab=leg1}
C {lab_pin.sym} 280 100 0 0 {name=l66 lab=nb}
C {lab_pin.sym} 320 130 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l68 lab=vss}
T {2 units} 330 122 0 0 0.15 0.15 {}
C {nfet.sym} 600 -20 0 0 {name=N32 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 620 -50 0 0 {name=l69 lab=m}
C {lab_pin.sym} 580 -20 0 0 {name=l70 lab=trim2}
C {lab_pin.sym} 620 10 0 0 {name=l71 lab=leg2}
C {lab_pin.sym} 620 -20 0 0 {name=l72 lab=vss}
T {switch of bit 2, small to keep m light} 630 2 0 0 0.15 0.15 {}
C {nfet.sym} 600 100 0 0 {name=N42 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 620 70 0 0 {name=l73 lab=leg2}
C {lab_pin.sym} 580 100 0 0 {name=l74 lab=nb}
C {lab_pin.sym} 620 130 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l76 lab=vss}
T {4 units} 630 122 0 0 0.15 0.15 {}
C {nfet.sym} 900 -20 0 0 {name=N33 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 920 -50 0 0 {name=l77 lab=m}
C {lab_pin.sym} 880 -20 0 0 {name=l78 lab=trim3}
C {lab_pin.sym} 920 10 0 0 {name=l79 lab=leg3}
C {lab_pin.sym} 920 -20 0 0 {name=l80 lab=vss}
T {switch of bit 3, small to keep m light} 930 2 0 0 0.15 0.15 {}
C {nfet.sym} 900 100 0 0 {name=N43 model=nmos_lvt l=40n nfin=48}
C {lab_pin.sym} 920 70 0 0 {name=l81 lab=leg3}
C {lab_pin.sym} 880 100 0 0 {name=l82 lab=nb}
C {lab_pin.sym} 920 130 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 920 100 0 0 {name=l84 lab=vss}
T {8 units} 930 122 0 0 0.15 0.15 {}
C {nfet.sym} 1200 -20 0 0 {name=N34 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1220 -50 0 0 {name=l85 lab=m}
C {lab_pin.sym} 1180 -20 0 0 {name=l86 lab=trim4}
C {lab_pin.sym} 1220 10 0 0 {name=l87 lab=leg4}
C {lab_pin.sym} 1220 -20 0 0 {name=l88 lab=vss}
T {switch of bit 4, small to keep m light} 1230 2 0 0 0.15 0.15 {}
C {nfet.sym} 1200 100 0 0 {name=N44 model=nmos_lvt l=40n nfin=96}
C {lab_pin.sym} 1220 70 0 0 {name=l89 lab=leg4}
C {lab_pin.sym} 1180 100 0 0 {name=l90 lab=nb}
C {lab_pin.sym} 1220 130 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l92 lab=vss}
T {16 units} 1230 122 0 0 0.15 0.15 {}
C {pfet.sym} 1500 -20 0 0 {name=N9 model=pmos_lvt l=40n nfin=96}
C {lab_pin.sym} 1520 -50 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1480 -20 0 0 {name=l94 lab=pb}
C {lab_pin.sym} 1520 10 0 0 {name=l95 lab=m}
C {lab_pin.sym} 1520 -20 0 0 {name=l96 lab=vdd}
T {fixed push of 16 units cancels code 16} 1530 2 0 0 0.15 0.15 {}
