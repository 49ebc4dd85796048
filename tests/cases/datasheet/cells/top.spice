.subckt top in out vdd vss
xamp in out vdd vss amp
.ends
