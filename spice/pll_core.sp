* ============================================================================
* pll_core.sp : analog core of the Quavel clock PLL
* ============================================================================

* trim bits are t<phase>_<bit>
.subckt pll_core ref div band0 band1 band2 icp0 icp1 icp2 icp3 msel0 msel1
+ t0_0 t0_1 t0_2 t0_3 t0_4 t1_0 t1_1 t1_2 t1_3 t1_4
+ t2_0 t2_1 t2_2 t2_3 t2_4 t3_0 t3_1 t3_2 t3_3 t3_4
+ t4_0 t4_1 t4_2 t4_3 t4_4 t5_0 t5_1 t5_2 t5_3 t5_4
+ t6_0 t6_1 t6_2 t6_3 t6_4 t7_0 t7_1 t7_2 t7_3 t7_4
+ dsel0 dsel1 dsel2 chop en vctl_hold hold_sel0 hold_sel1
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 dout win vdd vss

* ----------------------------------------------------------------------------
* Bias and control voltage
* ----------------------------------------------------------------------------
Xbias   en iref_cp iref_vco vmid vdd vss                      bias
Xhold   vctl_hold hold_sel0 hold_sel1 vmid vctl vdd vss       vhold
Xlpf    vctl vss                                              lpf

* ----------------------------------------------------------------------------
* Detector and pump
* ----------------------------------------------------------------------------
Xpfd    ref div up upb dn dnb win vdd vss                     pfd
Xcp     up upb dn dnb icp0 icp1 icp2 icp3 iref_cp en vctl vdd vss cp

* ----------------------------------------------------------------------------
* Oscillator and divider
* ----------------------------------------------------------------------------
Xosc    vctl band0 band1 band2 en iref_vco msel0 msel1
+ t0_0 t0_1 t0_2 t0_3 t0_4 t1_0 t1_1 t1_2 t1_3 t1_4
+ t2_0 t2_1 t2_2 t2_3 t2_4 t3_0 t3_1 t3_2 t3_3 t3_4
+ t4_0 t4_1 t4_2 t4_3 t4_4 t5_0 t5_1 t5_2 t5_3 t5_4
+ t6_0 t6_1 t6_2 t6_3 t6_4 t7_0 t7_1 t7_2 t7_3 t7_4
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div vdd vss               pll_osc

* ----------------------------------------------------------------------------
* Duty detector
* ----------------------------------------------------------------------------
Xduty   ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 dsel0 dsel1 dsel2 chop ref dout vdd vss duty_det
.ends pll_core
