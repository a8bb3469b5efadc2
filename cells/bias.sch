v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================== bias.sch : reference currents and vmid ====================} -400 -560 0 0 0.4 0.4 {}
C {ipin.sym} -400 -460 0 0 {name=p1 lab=en}
C {iopin.sym} -400 -430 0 0 {name=p2 lab=iref_cp}
C {iopin.sym} -400 -400 0 0 {name=p3 lab=iref_vco}
C {opin.sym} -400 -370 0 0 {name=p4 lab=vmid}
C {iopin.sym} -400 -340 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -310 0 0 {name=p6 lab=vss}
C {pfet.sym} 0 -80 0 0 {name=Nenp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -110 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -80 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -50 0 1 {name=l3 lab=enb}
C {lab_pin.sym} 20 -80 0 1 {name=l4 lab=vdd}
T {logic inverter, minimum length} -60 -35 0 0 0.18 0.18 {}
C {nfet.sym} 420 -80 0 0 {name=Nenn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 -110 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 400 -80 0 0 {name=l6 lab=en}
C {lab_pin.sym} 440 -50 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 440 -80 0 1 {name=l8 lab=vss}
T {logic inverter, minimum length} 360 -35 0 0 0.18 0.18 {}
C {pfet.sym} 840 -80 0 0 {name=Nds model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 -110 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 820 -80 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 860 -50 0 1 {name=l11 lab=dtop}
C {lab_pin.sym} 860 -80 0 1 {name=l12 lab=vdd}
T {divider switch, drop negligible at 5 uA} 780 -35 0 0 0.18 0.18 {}
C {res.sym} 1260 -80 0 0 {name=R1 value="\{80k*res_scale\}" m=1}
C {lab_pin.sym} 1260 -110 0 0 {name=l13 lab=dtop}
C {lab_pin.sym} 1260 -50 0 0 {name=l14 lab=vref}
C {res.sym} 1680 -80 0 0 {name=R2 value="\{60k*res_scale\}" m=1}
C {lab_pin.sym} 1680 -110 0 0 {name=l15 lab=vref}
C {lab_pin.sym} 1680 -50 0 0 {name=l16 lab=vss}
T {vref = 3/7 of vdd} 1620 -35 0 0 0.18 0.18 {}
C {pfet.sym} 2100 -80 0 0 {name=Nsrc model=pmos_lvt l=60n nfin=12}
C {lab_pin.sym} 2120 -110 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 2080 -80 0 0 {name=l18 lab=vp}
C {lab_pin.sym} 2120 -50 0 1 {name=l19 lab=rset}
C {lab_pin.sym} 2120 -80 0 1 {name=l20 lab=vdd}
T {pump unit, 5 uA at moderate inversion} 2040 -35 0 0 0.18 0.18 {}
C {res.sym} 0 120 0 0 {name=R3 value="\{60k*res_scale\}" m=1}
C {lab_pin.sym} 0 90 0 0 {name=l21 lab=rset}
C {lab_pin.sym} 0 150 0 0 {name=l22 lab=vss}
T {same kind as the filter R} -60 165 0 0 0.18 0.18 {}
C {pfet.sym} 420 120 0 0 {name=Ntail model=pmos_lvt l=60n nfin=12}
C {lab_pin.sym} 440 90 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 400 120 0 0 {name=l24 lab=vp}
C {lab_pin.sym} 440 150 0 1 {name=l25 lab=ot}
C {lab_pin.sym} 440 120 0 1 {name=l26 lab=vdd}
T {tail, one 5 uA unit} 360 165 0 0 0.18 0.18 {}
C {pfet.sym} 840 120 0 0 {name=Nina model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 860 90 0 1 {name=l27 lab=ot}
C {lab_pin.sym} 820 120 0 0 {name=l28 lab=rset}
C {lab_pin.sym} 860 150 0 1 {name=l29 lab=oa}
C {lab_pin.sym} 860 120 0 1 {name=l30 lab=vdd}
T {narrow pair keeps the tail node high} 780 165 0 0 0.18 0.18 {}
C {pfet.sym} 1260 120 0 0 {name=Ninb model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1280 90 0 1 {name=l31 lab=ot}
C {lab_pin.sym} 1240 120 0 0 {name=l32 lab=vref}
C {lab_pin.sym} 1280 150 0 1 {name=l33 lab=vp}
C {lab_pin.sym} 1280 120 0 1 {name=l34 lab=vdd}
T {narrow pair keeps the tail node high} 1200 165 0 0 0.18 0.18 {}
C {nfet.sym} 1680 120 0 0 {name=Nlda model=nmos_lvt l=60n nfin=4}
C {lab_pin.sym} 1700 90 0 1 {name=l35 lab=oa}
C {lab_pin.sym} 1660 120 0 0 {name=l36 lab=oa}
C {lab_pin.sym} 1700 150 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1700 120 0 1 {name=l38 lab=vss}
T {load mirror, long for gain} 1620 165 0 0 0.18 0.18 {}
C {nfet.sym} 2100 120 0 0 {name=Nldb model=nmos_lvt l=60n nfin=4}
C {lab_pin.sym} 2120 90 0 1 {name=l39 lab=vp}
C {lab_pin.sym} 2080 120 0 0 {name=l40 lab=oa}
C {lab_pin.sym} 2120 150 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 2120 120 0 1 {name=l42 lab=vss}
T {load mirror, long for gain} 2040 165 0 0 0.18 0.18 {}
C {capa.sym} 0 320 0 0 {name=C1 value="\{1p*cap_scale\}" m=1}
C {lab_pin.sym} 0 290 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 0 350 0 0 {name=l44 lab=vp}
T {dominant pole of the current loop} -60 365 0 0 0.18 0.18 {}
C {pfet.sym} 420 320 0 0 {name=Nvpoff model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 290 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 400 320 0 0 {name=l46 lab=en}
C {lab_pin.sym} 440 350 0 1 {name=l47 lab=vp}
C {lab_pin.sym} 440 320 0 1 {name=l48 lab=vdd}
T {holds the sources off when disabled} 360 365 0 0 0.18 0.18 {}
C {pfet.sym} 840 320 0 0 {name=Ncopy model=pmos_lvt l=60n nfin=12}
C {lab_pin.sym} 860 290 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 820 320 0 0 {name=l50 lab=vp}
C {lab_pin.sym} 860 350 0 1 {name=l51 lab=nb}
C {lab_pin.sym} 860 320 0 1 {name=l52 lab=vdd}
T {copies the resistor current} 780 365 0 0 0.18 0.18 {}
C {nfet.sym} 1260 320 0 0 {name=Ndiode model=nmos_lvt l=60n nfin=8}
C {lab_pin.sym} 1280 290 0 1 {name=l53 lab=nb}
C {lab_pin.sym} 1240 320 0 0 {name=l54 lab=nb}
C {lab_pin.sym} 1280 350 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1280 320 0 1 {name=l56 lab=vss}
T {NMOS unit diode, as in the pump} 1200 365 0 0 0.18 0.18 {}
C {nfet.sym} 1680 320 0 0 {name=Nnboff model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 290 0 1 {name=l57 lab=nb}
C {lab_pin.sym} 1660 320 0 0 {name=l58 lab=enb}
C {lab_pin.sym} 1700 350 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1700 320 0 1 {name=l60 lab=vss}
T {holds the sinks off when disabled} 1620 365 0 0 0.18 0.18 {}
C {nfet.sym} 2100 320 0 0 {name=Ncp model=nmos_lvt l=60n nfin=8}
C {lab_pin.sym} 2120 290 0 1 {name=l61 lab=iref_cp}
C {lab_pin.sym} 2080 320 0 0 {name=l62 lab=nb}
C {lab_pin.sym} 2120 350 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2120 320 0 1 {name=l64 lab=vss}
T {one unit, 5 uA} 2040 365 0 0 0.18 0.18 {}
C {nfet.sym} 0 520 0 0 {name=Nvco model=nmos_lvt l=60n nfin=16}
C {lab_pin.sym} 20 490 0 1 {name=l65 lab=iref_vco}
C {lab_pin.sym} -20 520 0 0 {name=l66 lab=nb}
C {lab_pin.sym} 20 550 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l68 lab=vss}
T {two units, 10 uA} -60 565 0 0 0.18 0.18 {}
C {pfet.sym} 420 520 0 0 {name=Nsup model=pmos_rvt l=200n nfin=1}
C {lab_pin.sym} 440 490 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 400 520 0 0 {name=l70 lab=enb}
C {lab_pin.sym} 440 550 0 1 {name=l71 lab=kick}
C {lab_pin.sym} 440 520 0 1 {name=l72 lab=vdd}
T {weak pull-up, long gate} 360 565 0 0 0.18 0.18 {}
C {nfet.sym} 840 520 0 0 {name=Nsun model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 860 490 0 1 {name=l73 lab=kick}
C {lab_pin.sym} 820 520 0 0 {name=l74 lab=nb}
C {lab_pin.sym} 860 550 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 860 520 0 1 {name=l76 lab=vss}
T {strong against the pull-up once current flows} 780 565 0 0 0.18 0.18 {}
C {nfet.sym} 1260 520 0 0 {name=Nsuoff model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 490 0 1 {name=l77 lab=kick}
C {lab_pin.sym} 1240 520 0 0 {name=l78 lab=enb}
C {lab_pin.sym} 1280 550 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1280 520 0 1 {name=l80 lab=vss}
T {keeps start-up idle when disabled} 1200 565 0 0 0.18 0.18 {}
C {nfet.sym} 1680 520 0 0 {name=Nkick model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 490 0 1 {name=l81 lab=vp}
C {lab_pin.sym} 1660 520 0 0 {name=l82 lab=kick}
C {lab_pin.sym} 1700 550 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1700 520 0 1 {name=l84 lab=vss}
T {pulls vp down from the zero state} 1620 565 0 0 0.18 0.18 {}
C {pfet.sym} 2100 520 0 0 {name=Nms model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2120 490 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2080 520 0 0 {name=l86 lab=enb}
C {lab_pin.sym} 2120 550 0 1 {name=l87 lab=mtop}
C {lab_pin.sym} 2120 520 0 1 {name=l88 lab=vdd}
T {switch, about 1% of the divider} 2040 565 0 0 0.18 0.18 {}
C {res.sym} 0 720 0 0 {name=R4 value="\{36.5k*res_scale\}" m=1}
C {lab_pin.sym} 0 690 0 0 {name=l89 lab=mtop}
C {lab_pin.sym} 0 750 0 0 {name=l90 lab=vmid}
T {7 uA, vmid feeds only a gate in vhold} -60 765 0 0 0.18 0.18 {}
C {res.sym} 420 720 0 0 {name=R5 value="\{62k*res_scale\}" m=1}
C {lab_pin.sym} 420 690 0 0 {name=l91 lab=vmid}
C {lab_pin.sym} 420 750 0 0 {name=l92 lab=vss}
T {vmid near 0.61 of vdd} 360 765 0 0 0.18 0.18 {}
