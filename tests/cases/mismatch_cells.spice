* ============================================================================
* mismatch_cells.spice : two small cells for the offset tests
* ============================================================================

.subckt inv in out vdd vss
N1 out in vss vss nmos_lvt l=20n nfin=4
N2 out in vdd vdd pmos_lvt l=20n nfin=16
R1 out vss 1k
.ends inv

* two inverters in a row
.subckt buffer in out vdd vss
Xfirst in mid vdd vss inv
Xsecond mid out vdd vss inv
Cwire1 mid 0 {cwire}
.ends buffer
