* ============================================================================
* vco_ring.sp : four-stage differential ring with replica bias
* ============================================================================

* Stages are non-inverting (op follows inp), so the one swap at stage 0 closes
* the ring. Each output lags its input by T/8, giving ph0..ph7 in order:
* op0 op1 op2 op3 on0 on1 on2 on3.

.subckt vco_ring vctl band0 band1 band2 en iref op0 op1 op2 op3 on0 on1 on2 on3 vdd vss

* tail bias
Xbias   vctl vbn en vfix iref vdd vss vco_bias

* ring, swapped at stage 0
Xstage0 on3 op3 op0 on0 vctl vbn band0 band1 band2 vfix vdd vss vco_stage
Xstage1 op0 on0 op1 on1 vctl vbn band0 band1 band2 vfix vdd vss vco_stage
Xstage2 op1 on1 op2 on2 vctl vbn band0 band1 band2 vfix vdd vss vco_stage
Xstage3 op2 on2 op3 on3 vctl vbn band0 band1 band2 vfix vdd vss vco_stage

.ends vco_ring
