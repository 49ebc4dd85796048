.subckt top in out vdd vss
.ends
