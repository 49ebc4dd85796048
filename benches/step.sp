tuba-hold hold settling after a full-scale differential step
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
* The input alternates between plus and minus full scale, 1.6 V differential,
* changing in the middle of each hold phase, so every sample is a full step.
vinp inp_src 0 pulse(0.45 1.25 95n 1n 1n 99n 200n)
vinn inn_src 0 pulse(1.25 0.45 95n 1n 1n 99n 200n)
rinp inp_src inp 50
rinn inn_src inn 50
cpadp inp vss 1p
cpadn inn vss 1p

* Thirteen clock cycles, then the clock stays low so the last hold runs 400 ns.
vclkrun clk_run 0 pulse(0 {vdd} 20n 200p 200p 49.8n 100n)
bclk clk_src 0 v = time < 1.3e-6 ? v(clk_run) : 0
rclk clk_src clk 100
vhalf half 0 {vdd/2}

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
* The error at ss_cold reads 0.059, 0.097 and 0.090 mV with steps of at most
* 0.1, 0.3 and 1 ns, so the floor of the default tolerance is near 0.04 mV and
* the 1 ns limit costs nothing against 0.8 mV.
.options klu
.tran 100p 1.67u 0 1n

.control
save v(outp) v(outn) v(clk) v(half)
run
let vd = v(outp) - v(outn)
wrdata step.txt vd v(clk)
meas tran hold_start when v(clk) = v(half) fall = 13
let t45 = hold_start + 45n
let tfinal = hold_start + 390n
let tbefore = hold_start - 50.2n
meas tran held_45 find vd at = $&t45
meas tran held_final find vd at = $&tfinal
meas tran held_before find vd at = $&tbefore
let error = abs(held_45 - held_final) * 1e3
let step = abs(held_final - held_before)
echo "error_mv = $&error"
echo "step_v = $&step"
echo "final_v = $&held_final"
.endc
.end
