.subckt top in out vdd vss
.ends
.subckt amp in out vdd vss
.ends
