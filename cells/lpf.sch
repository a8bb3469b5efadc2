v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {R sets the zero; C1 holds the integral; C2 is the ripple pole} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vctl}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=vss}
C {res.sym} 0 -100 0 0 {name=R1 value="\{2.0k*res_scale\}" m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=vctl}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=zero}
C {capa.sym} 0 0 0 0 {name=C1 value="\{100p*cap_scale\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=zero}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=vss}
C {capa.sym} 150 -100 0 0 {name=C2 value="\{2.5p*cap_scale\}" m=1}
C {lab_pin.sym} 150 -130 0 0 {name=l5 lab=vctl}
C {lab_pin.sym} 150 -70 0 0 {name=l6 lab=vss}
