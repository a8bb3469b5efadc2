.subckt lpf vctl vss
C2 vss vctl {3p*cap_scale} m=1
R1 zero vctl {1.5k*res_scale} m=1
C1 vss zero {120p*cap_scale} m=1
.ends
