.subckt amp in out vdd vss
r1 in out 1k
.ends
