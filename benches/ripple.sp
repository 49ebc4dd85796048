tuba-hold spectrum at 10 MS/s, bin 31 of 64, with a supply tone on bin 5
.include cells/core.spice
.include cells/tuba_hold.spice

* SUPPLIES
* 40 mVpp at 781.25 kHz, as a SerDes beside the macro puts on vdd. The centre
* moves 20 mV in from the corner's supply where it would leave 1.71 to 1.89 V.
.param centre = {min(max(vdd, 1.73), 1.87)}
vsupply vdd 0 sin({centre} 0.02 781.25k 0 0 0)
vground vss 0 0

.include benches/held_run.inc
.end
