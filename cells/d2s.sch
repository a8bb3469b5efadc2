v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
d2s.sch : ring differential pair to CMOS clock
============================================================} -400 -520 0 0 0.4 0.4 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -340 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=en}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=vss}
T {Input pair, mirror and self-biased tail} 0 -90 0 0 0.35 0.35 {}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=mirror}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {2 fins keep each input near 0.3 fF, rvt keeps the pair saturated at high common mode} 110 -30 0 0 0.2 0.2 {}
C {nfet.sym} 420 0 0 0 {name=N2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=amp}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=vss}
T {matches N1} 530 -30 0 0 0.2 0.2 {}
C {pfet.sym} 840 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=mirror}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=mirror}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vdd}
T {wide diode keeps the mirror node near 0.4 V, above the pair triode edge} 950 -30 0 0 0.2 0.2 {}
C {pfet.sym} 1260 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=mirror}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=amp}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=vdd}
T {matches N3} 1370 -30 0 0 0.2 0.2 {}
C {nfet.sym} 0 200 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=mirror}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=switch}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
T {gate on the mirror node, so the current falls as the common mode rises} 110 170 0 0 0.2 0.2 {}
C {nfet.sym} 420 200 0 0 {name=N6 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 440 170 0 0 {name=l21 lab=switch}
C {lab_pin.sym} 400 200 0 0 {name=l22 lab=en}
C {lab_pin.sym} 440 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 440 200 0 0 {name=l24 lab=vss}
T {enable switch, wide to keep its drop small} 530 170 0 0 0.2 0.2 {}
T {Enable} 0 310 0 0 0.35 0.35 {}
C {pfet.sym} 0 400 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=en}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=enb}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=vdd}
T {minimum, static} 110 370 0 0 0.2 0.2 {}
C {nfet.sym} 420 400 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 370 0 0 {name=l29 lab=enb}
C {lab_pin.sym} 400 400 0 0 {name=l30 lab=en}
C {lab_pin.sym} 440 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 440 400 0 0 {name=l32 lab=vss}
T {minimum, static} 530 370 0 0 0.2 0.2 {}
C {nfet.sym} 840 400 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 370 0 0 {name=l33 lab=amp}
C {lab_pin.sym} 820 400 0 0 {name=l34 lab=enb}
C {lab_pin.sym} 860 430 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 860 400 0 0 {name=l36 lab=vss}
T {holds out low when disabled} 950 370 0 0 0.2 0.2 {}
T {Output inverters} 0 510 0 0 0.35 0.35 {}
C {pfet.sym} 0 600 0 0 {name=N10 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 570 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=amp}
C {lab_pin.sym} 20 630 0 0 {name=l39 lab=mid}
C {lab_pin.sym} 20 600 0 0 {name=l40 lab=vdd}
T {slvt over rvt puts the trip point near the 0.4 V balance level} 110 570 0 0 0.2 0.2 {}
C {nfet.sym} 420 600 0 0 {name=N11 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 440 570 0 0 {name=l41 lab=mid}
C {lab_pin.sym} 400 600 0 0 {name=l42 lab=amp}
C {lab_pin.sym} 440 630 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 440 600 0 0 {name=l44 lab=vss}
T {slvt over rvt puts the trip point near the 0.4 V balance level} 530 570 0 0 0.2 0.2 {}
C {pfet.sym} 840 600 0 0 {name=N12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 570 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l46 lab=mid}
C {lab_pin.sym} 860 630 0 0 {name=l47 lab=out}
C {lab_pin.sym} 860 600 0 0 {name=l48 lab=vdd}
T {drives the div2 clock input} 950 570 0 0 0.2 0.2 {}
C {nfet.sym} 1260 600 0 0 {name=N13 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 570 0 0 {name=l49 lab=out}
C {lab_pin.sym} 1240 600 0 0 {name=l50 lab=mid}
C {lab_pin.sym} 1280 630 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1280 600 0 0 {name=l52 lab=vss}
T {drives the div2 clock input} 1370 570 0 0 0.2 0.2 {}
