pfdcp static offset, seed 1
.tran 3p 1.650000e-08
.control
set nostepsizelimit
stop when time > 9.990000e-10
run
delete all
unset nostepsizelimit
stop when time > 1.300000e-09
resume
delete all
set nostepsizelimit
resume
meas tran q1_from find v(probe) at=4.000000e-09
meas tran q1_to find v(probe) at=8.000000e-09
let q1 = (q1_to - q1_from) * 1e-15
print q1
.endc
.end
