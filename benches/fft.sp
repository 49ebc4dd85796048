tuba-hold spectrum at 10 MS/s, bin 31 of 64
.include cells/core.spice
.include cells/tuba_hold.spice

* SUPPLIES
vsupply vdd 0 {vdd}
vground vss 0 0

.include benches/held_run.inc
.end
