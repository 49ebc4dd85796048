.subckt top in out vdd vss
.ends
.subckt amp_schematic in out vdd vss
.ends
