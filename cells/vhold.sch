v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vhold.sch : transmission gate holding vctl at vmid} -300 -400 0 0 0.4 0.4 {}
T {Both switch halves are wide because vctl sits mid-rail, where each alone conducts poorly.} -300 -360 0 0 0.25 0.25 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=hold}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=vmid}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=vctl}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 -150 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
T {minimum, drives only the pass gates} 60 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -180 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=hold}
C {lab_pin.sym} 20 -120 0 0 {name=l3 lab=holdb}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=vdd}
C {nfet.sym} 0 -50 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
T {minimum, as N1} 60 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -80 0 0 {name=l5 lab=holdb}
C {lab_pin.sym} -20 -50 0 0 {name=l6 lab=hold}
C {lab_pin.sym} 20 -20 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -50 0 0 {name=l8 lab=vss}
C {nfet.sym} 300 -150 0 0 {name=N3 model=nmos_rvt l=20n nfin=4}
T {4 fins settle the filter to vmid within a count window; rvt keeps its off leakage out of the static phase error} 360 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -180 0 0 {name=l9 lab=vmid}
C {lab_pin.sym} 280 -150 0 0 {name=l10 lab=hold}
C {lab_pin.sym} 320 -120 0 0 {name=l11 lab=vctl}
C {lab_pin.sym} 320 -150 0 0 {name=l12 lab=vss}
C {pfet.sym} 300 -50 0 0 {name=N4 model=pmos_rvt l=20n nfin=4}
T {matches N3 so the charge that the gates inject cancels} 360 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -80 0 0 {name=l13 lab=vmid}
C {lab_pin.sym} 280 -50 0 0 {name=l14 lab=holdb}
C {lab_pin.sym} 320 -20 0 0 {name=l15 lab=vctl}
C {lab_pin.sym} 320 -50 0 0 {name=l16 lab=vdd}
