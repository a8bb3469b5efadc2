* ============================================================================
* pll_osc.sp : ring, phase buffers and feedback divider
* ============================================================================

* trim bits are t<phase>_<bit>
.subckt pll_osc vctl band0 band1 band2 en iref msel0 msel1
+ t0_0 t0_1 t0_2 t0_3 t0_4 t1_0 t1_1 t1_2 t1_3 t1_4
+ t2_0 t2_1 t2_2 t2_3 t2_4 t3_0 t3_1 t3_2 t3_3 t3_4
+ t4_0 t4_1 t4_2 t4_3 t4_4 t5_0 t5_1 t5_2 t5_3 t5_4
+ t6_0 t6_1 t6_2 t6_3 t6_4 t7_0 t7_1 t7_2 t7_3 t7_4
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div vdd vss

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------
Xring   vctl band0 band1 band2 en iref op0 op1 op2 op3 on0 on1 on2 on3 vdd vss vco_ring

* ----------------------------------------------------------------------------
* Phase buffers
* ----------------------------------------------------------------------------
* ph4 to ph7 take the same nodes swapped, so every node drives two buffer inputs
Xbuf0   op0 on0 t0_0 t0_1 t0_2 t0_3 t0_4 ph0 vdd vss          clkbuf
Xbuf1   op1 on1 t1_0 t1_1 t1_2 t1_3 t1_4 ph1 vdd vss          clkbuf
Xbuf2   op2 on2 t2_0 t2_1 t2_2 t2_3 t2_4 ph2 vdd vss          clkbuf
Xbuf3   op3 on3 t3_0 t3_1 t3_2 t3_3 t3_4 ph3 vdd vss          clkbuf
Xbuf4   on0 op0 t4_0 t4_1 t4_2 t4_3 t4_4 ph4 vdd vss          clkbuf
Xbuf5   on1 op1 t5_0 t5_1 t5_2 t5_3 t5_4 ph5 vdd vss          clkbuf
Xbuf6   on2 op2 t6_0 t6_1 t6_2 t6_3 t6_4 ph6 vdd vss          clkbuf
Xbuf7   on3 op3 t7_0 t7_1 t7_2 t7_3 t7_4 ph7 vdd vss          clkbuf

* ----------------------------------------------------------------------------
* Feedback divider
* ----------------------------------------------------------------------------
* stages 1 to 3 carry dummy converters, each into a divide-by-2 as the real
* one is, so every ring node sees the same load
Xd2s0   op0 on0 fbclk en vdd vss                              d2s
Xd2s1   op1 on1 dummy1 en vdd vss                             d2s
Xd2s2   op2 on2 dummy2 en vdd vss                             d2s
Xd2s3   op3 on3 dummy3 en vdd vss                             d2s
Xdiv2   fbclk half halfb vdd vss                              div2
Xdummy1 dummy1 dhalf1 dhalfb1 vdd vss                         div2
Xdummy2 dummy2 dhalf2 dhalfb2 vdd vss                         div2
Xdummy3 dummy3 dhalf3 dhalfb3 vdd vss                         div2
Xdivm   half msel0 msel1 div vdd vss                          div_m
.ends pll_osc
