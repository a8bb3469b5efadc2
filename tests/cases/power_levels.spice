* two levels for the supply split
.subckt top a b out vdd vss
Xleft a mid vdd vss
+ inv
Xright mid out vdd vss inv
Xcap out vss lpf
Rbleed out vdd 1meg
Cwire1 mid 0 {cwire}
.ends top

.subckt inv in out vdd vss
N1 out in vss vss nmos_lvt l=20n nfin=2
N2 out in vdd vdd pmos_lvt l=20n nfin=2
.ends inv
