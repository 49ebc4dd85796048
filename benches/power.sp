tuba-hold supply power at 10 MS/s with the bin-31 input
.include cells/core.spice
.include cells/tuba_hold.spice

* SUPPLIES
vsupply vdd 0 {vdd}
vground vss 0 0

* REFERENCES
* vcm comes from the ADC's buffer with 10 pF of decoupling on the host side.
vref vcm_src 0 0.85
rref vcm_src vcm 20
xdecap vcm vss sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7

* STIMULUS
* 1.6 Vppd on bin 31 (4.84375 MHz), 50 ohm per side.
vinp inp_src 0 sin(0.85 0.4 4.84375e6 0 0 0)
vinn inn_src 0 sin(0.85 -0.4 4.84375e6 0 0 0)
rinp inp_src inp 50
rinn inn_src inn 50
cpadp inp vss 1p
cpadn inn vss 1p

* Clock from a CMOS pin driver: high samples, low holds; first edge at 20 ns.
vclk clk_src 0 pulse(0 {vdd} 20n 200p 200p 49.8n 100n)
rclk clk_src clk 100

* Trim pins at the middle code 16 from the fuse register.
vtrim4 trim4_src 0 {vdd}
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
.options klu
.tran 100p 2.02u 0 1n

.control
save i(vsupply) i(vref) v(vdd)
run
meas tran supply_a avg i(vsupply) from = 1.02u to = 2.02u
meas tran vcm_a avg i(vref) from = 1.02u to = 2.02u
meas tran vdd_v avg v(vdd) from = 1.02u to = 2.02u
* The host's vcm buffer pays for current either way, so the pin is charged by magnitude.
let supply_mw = -supply_a * vdd_v * 1e3
let vcm_pin_ua = -vcm_a * 1e6
let vcm_mw = abs(vcm_a) * 0.85 * 1e3
let total_mw = supply_mw + vcm_mw
echo "supply_mw = $&supply_mw"
echo "vcm_pin_ua = $&vcm_pin_ua"
echo "vcm_mw = $&vcm_mw"
echo "power_mw = $&total_mw"
.endc
.end
