v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf.sch : second-order passive loop filter} -300 -300 0 0 0.4 0.4 {}
T {1.1k with 50 to 60 uA gives 4.7 to 6.5 MHz at the measured 5.9 to 13.8 GHz/V} 40 -110 0 0 0.2 0.2 {}
T {160p puts the zero near 0.9 MHz} 40 -10 0 0 0.2 0.2 {}
T {2.5p puts the ripple pole near 58 MHz, keeping 68 degrees at ff} 190 -110 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vctl}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=vss}
C {res.sym} 0 -100 0 0 {name=R1 value="\{1.1k*res_scale\}" m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=vctl}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=zero}
C {capa.sym} 0 0 0 0 {name=C1 value="\{160p*cap_scale\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=zero}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=vss}
C {capa.sym} 150 -100 0 0 {name=C2 value="\{2.5p*cap_scale\}" m=1}
C {lab_pin.sym} 150 -130 0 0 {name=l5 lab=vctl}
C {lab_pin.sym} 150 -70 0 0 {name=l6 lab=vss}
