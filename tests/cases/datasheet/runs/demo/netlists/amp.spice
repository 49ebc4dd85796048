* amp, extracted
.subckt amp in out vdd vss
r1 in out 1.02k
.ends
