v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
div2.sch : TSPC divide by two
============================================================} -400 -520 0 0 0.4 0.4 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=clk}
C {opin.sym} -400 -370 0 0 {name=p2 lab=q}
C {opin.sym} -400 -340 0 0 {name=p3 lab=qb}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vss}
T {Input stage, follows the state while clk is low} 0 -90 0 0 0.35 0.35 {}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=state}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=hold1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 fins, light load on the state node} 110 -30 0 0 0.2 0.2 {}
C {pfet.sym} 420 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=hold1}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=first}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=vdd}
T {stacked with N1, same size} 530 -30 0 0 0.2 0.2 {}
C {nfet.sym} 840 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=first}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=state}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vss}
T {2 fins, light load on the state node} 950 -30 0 0 0.2 0.2 {}
T {Precharge stage, evaluates on the rising clk edge} 0 110 0 0 0.35 0.35 {}
C {pfet.sym} 0 200 0 0 {name=N4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 20 230 0 0 {name=l15 lab=second}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=vdd}
T {precharge within the low half cycle} 110 170 0 0 0.2 0.2 {}
C {nfet.sym} 420 200 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 170 0 0 {name=l17 lab=second}
C {lab_pin.sym} 400 200 0 0 {name=l18 lab=first}
C {lab_pin.sym} 440 230 0 0 {name=l19 lab=hold2}
C {lab_pin.sym} 440 200 0 0 {name=l20 lab=vss}
T {evaluate stack, sets the reach} 530 170 0 0 0.2 0.2 {}
C {nfet.sym} 840 200 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 170 0 0 {name=l21 lab=hold2}
C {lab_pin.sym} 820 200 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 860 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 860 200 0 0 {name=l24 lab=vss}
T {evaluate stack, sets the reach} 950 170 0 0 0.2 0.2 {}
T {Output stage, drives the state while clk is high} 0 310 0 0 0.35 0.35 {}
C {pfet.sym} 0 400 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=second}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=state}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=vdd}
T {pulls the state up within the high half cycle} 110 370 0 0 0.2 0.2 {}
C {nfet.sym} 420 400 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 370 0 0 {name=l29 lab=state}
C {lab_pin.sym} 400 400 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 440 430 0 0 {name=l31 lab=hold3}
C {lab_pin.sym} 440 400 0 0 {name=l32 lab=vss}
T {stacked pair for the falling state edge} 530 370 0 0 0.2 0.2 {}
C {nfet.sym} 840 400 0 0 {name=N9 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 370 0 0 {name=l33 lab=hold3}
C {lab_pin.sym} 820 400 0 0 {name=l34 lab=second}
C {lab_pin.sym} 860 430 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 860 400 0 0 {name=l36 lab=vss}
T {stacked pair for the falling state edge} 950 370 0 0 0.2 0.2 {}
T {Output buffers} 0 510 0 0 0.35 0.35 {}
C {pfet.sym} 0 600 0 0 {name=N10 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 570 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=state}
C {lab_pin.sym} 20 630 0 0 {name=l39 lab=q}
C {lab_pin.sym} 20 600 0 0 {name=l40 lab=vdd}
T {drives the div_m clock net, six gates} 110 570 0 0 0.2 0.2 {}
C {nfet.sym} 420 600 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 570 0 0 {name=l41 lab=q}
C {lab_pin.sym} 400 600 0 0 {name=l42 lab=state}
C {lab_pin.sym} 440 630 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 440 600 0 0 {name=l44 lab=vss}
T {drives the div_m clock net, six gates} 530 570 0 0 0.2 0.2 {}
C {pfet.sym} 840 600 0 0 {name=N12 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 570 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l46 lab=q}
C {lab_pin.sym} 860 630 0 0 {name=l47 lab=qb}
C {lab_pin.sym} 860 600 0 0 {name=l48 lab=vdd}
T {complement, light load only} 950 570 0 0 0.2 0.2 {}
C {nfet.sym} 1260 600 0 0 {name=N13 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 570 0 0 {name=l49 lab=qb}
C {lab_pin.sym} 1240 600 0 0 {name=l50 lab=q}
C {lab_pin.sym} 1280 630 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1280 600 0 0 {name=l52 lab=vss}
T {complement, light load only} 1370 570 0 0 0.2 0.2 {}
C {capa.sym} 1680 600 0 0 {name=C1 value="\{cwire\}" m=1}
C {lab_pin.sym} 1680 570 0 0 {name=l53 lab=qb}
C {lab_pin.sym} 1680 630 0 0 {name=l54 lab=vss}
T {No level loads qb and the kit cards carry no junction capacitance, so its wire load is placed here. A bare qb node of about 0.04 fF aborts the transient at ff.} 1790 570 0 0 0.2 0.2 {}
T {Start state} 0 710 0 0 0.35 0.35 {}
C {code_shown.sym} 0 760 0 0 {name=s1 only_toplevel=false value=".ic v(first)=0 v(second)=0"}
T {first and second float at the operating point whatever the clk level, and the operating point of a deck holding this cell can fail on them. Both start low, which every clk level accepts.} 420 770 0 0 0.2 0.2 {}
