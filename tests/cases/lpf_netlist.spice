* lpf as netlisted, with another subcircuit around it
.subckt other a b
R1 a b {5k*res_scale} m=1
.ends
.subckt lpf vctl vss
*.PININFO vctl:B vss:B
R1 vctl zero {2.0k*res_scale} m=1
C1 zero vss {100p*cap_scale} m=1
C2 vctl vss {2.5p*cap_scale} m=1
Cwire1 zero 0 {cwire}
.ends
