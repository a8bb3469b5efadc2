deck without an option line
Vdd vdd 0 0.7
Rload vdd 0 1k
.tran 2e-12 1e-9
.end
