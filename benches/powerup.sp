tuba-hold power-up of the whole macro from a 1 us supply ramp
.include cells/core.spice
.include cells/tuba_hold.spice

* SUPPLIES
vsupply vdd 0 pwl(0 0 1u {vdd})
vground vss 0 0

* REFERENCES
* vcm comes up with the supply from the ADC's buffer, with 10 pF of decoupling
* on the host side.
vref vcm_src 0 pwl(0 0 1u 0.85)
rref vcm_src vcm 20
xdecap vcm vss sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7

* STIMULUS
* Both inputs at vcm, 50 ohm and 1 pF of pad each.
rinp vcm_src inp 50
rinn vcm_src inn 50
cpadp inp vss 1p
cpadn inn vss 1p

* Clock from a CMOS pin driver with 500 ps edges, the slowest that the macro
* allows, starting 50 ns after the ramp.
vclk clk_src 0 pulse(0 {vdd} 1.05u 500p 500p 49.5n 100n)
rclk clk_src clk 100

* Trim pins at the middle code 16; the fuse register comes up with the supply.
vtrim4 trim4_src 0 pwl(0 0 1u {vdd})
vtrim3 trim3_src 0 0
vtrim2 trim2_src 0 0
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 0
rtrim4 trim4_src trim4 1k
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k

* DEVICE UNDER TEST
xdut vdd vss inp inn outp outn vcm clk trim4 trim3 trim2 trim1 trim0 tuba_hold

* LOAD
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ANALYSIS
* Every node starts at 0 V. The run holds 80 clock cycles after the first edge.
.options klu
.tran 100p 9.06u 0 1n uic

.control
save v(outp) v(outn) v(clk) v(vcm) v(xdut.xtrim.ref) v(vdd)
run
wrdata powerup.txt v(outp) v(outn) v(clk) v(vcm) v(xdut.xtrim.ref) v(vdd)
.endc
.end
