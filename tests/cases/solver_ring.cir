ring deck for the solver tests
Vdd vdd 0 0.7
Rload vdd 0 1k
.option method=trap rshunt=1e9 noopiter
.tran 2e-12 1e-9
.control
run
.endc
.end
