.subckt lpf vctl vss
R1 vctl zero {1.0k*res_scale} m=1
C1 zero vss {160p} m=1
C2 vctl vss {4.0p*cap_scale} m=1
.ends
