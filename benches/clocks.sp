tuba-hold clock phases at the switch gates of the whole macro
.include cells/core.spice
.include cells/tuba_hold.spice

* SUPPLIES
* vdd steps by 20 mV at 300 ns, towards the middle of its range, so the sampling
* edge of the fourth period can be compared with that of the third.
.param supply_step = {ternary_fcn(vdd > 1.8, -0.02, 0.02)}
vsupply vdd 0 pwl(0 {vdd} 300n {vdd} 300.2n {vdd + supply_step})
vground vss 0 0

* REFERENCES
* vcm comes from the ADC's buffer with 10 pF of decoupling on the host side.
vref vcm_src 0 0.85
rref vcm_src vcm 20
xdecap vcm vss sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7

* STIMULUS
* Inputs at vcm; the clock phases see every switch and CMFB gate that they drive.
rinp vcm inp 50
rinn vcm inn 50
cpadp inp vss 1p
cpadn inn vss 1p
vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 49.8n 100n)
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
* Steps of at most 10 ps read every edge within 1 ps of a 5 ps run at tt, in
* 0.6 of its time.
.options klu
.tran 5p 380n 0 10p
.save v(vdd) v(clk) v(xdut.p1) v(xdut.p1b) v(xdut.p1a) v(xdut.p1ab) v(xdut.p2) v(xdut.p2b) i(vsupply)
.save v(inp) v(inn) v(xdut.xinp.gate) v(xdut.xinn.gate)

.control
run
let supply_v = v(vdd)[0]
let half = supply_v/2
let lo = 0.1*supply_v
let hi = 0.9*supply_v

* EDGES IN THE SECOND PERIOD
meas tran t_p1f when v(xdut.p1)=$&half fall=1 td=150n
meas tran t_p1bf when v(xdut.p1b)=$&half rise=1 td=150n
meas tran t_p1af when v(xdut.p1a)=$&half fall=1 td=150n
meas tran t_p1abf when v(xdut.p1ab)=$&half rise=1 td=150n
meas tran t_p2r when v(xdut.p2)=$&half rise=1 td=150n
meas tran t_p2br when v(xdut.p2b)=$&half fall=1 td=150n
meas tran t_clkr when v(clk)=$&half rise=1 td=200n
meas tran t_p2f when v(xdut.p2)=$&half fall=1 td=200n
meas tran t_p2bf when v(xdut.p2b)=$&half rise=1 td=200n
meas tran t_p1r when v(xdut.p1)=$&half rise=1 td=200n
meas tran t_p1br when v(xdut.p1b)=$&half fall=1 td=200n
meas tran t_p1ar when v(xdut.p1a)=$&half rise=1 td=200n
meas tran t_p1abr when v(xdut.p1ab)=$&half fall=1 td=200n

* SAMPLING EDGE AGAINST THE SUPPLY
* clk falls at 260.1 ns and 360.1 ns from a source that does not follow vdd.
meas tran t_p1af_before when v(xdut.p1a)=$&half fall=1 td=250n
meas tran t_p1af_after when v(xdut.p1a)=$&half fall=1 td=350n
meas tran t_p1f_before when v(xdut.p1)=$&half fall=1 td=250n
meas tran t_p1f_after when v(xdut.p1)=$&half fall=1 td=350n
meas tran supply_before find v(vdd) at=250n
meas tran supply_after find v(vdd) at=350n

* INPUT SWITCHES AT THEIR BOOSTED GATES
* The main device counts as off once its gate is within 0.4 V of the input, below
* its threshold with the source at vcm at every corner.
let vgs_p = v(xdut.xinp.gate) - v(inp)
let vgs_n = v(xdut.xinn.gate) - v(inn)
meas tran t_offp when vgs_p=0.4 fall=1 td=150n
meas tran t_offn when vgs_n=0.4 fall=1 td=150n
meas tran t_onp when vgs_p=0.4 rise=1 td=200n
meas tran t_onn when vgs_n=0.4 rise=1 td=200n

* SLOPES AT THE LOADS
let slope_max = 0
foreach node xdut.p1 xdut.p1b xdut.p1a xdut.p1ab xdut.p2 xdut.p2b
  meas tran t_up trig v($node) val=$&lo rise=1 td=150n targ v($node) val=$&hi rise=1 td=150n
  meas tran t_down trig v($node) val=$&hi fall=1 td=150n targ v($node) val=$&lo fall=1 td=150n
  if t_up > slope_max
    let slope_max = t_up
  end
  if t_down > slope_max
    let slope_max = t_down
  end
end

* SUPPLY CURRENT OVER ONE PERIOD
meas tran i_avg avg i(vsupply) from=110n to=210n

* FIGURES
let gap_p1_p2 = (t_p2r - t_p1f)*1e12
let gap_p1a_p2 = (t_p2r - t_p1af)*1e12
let gap_p2_p1 = (t_p1r - t_p2f)*1e12
let gap_p2_p1a = (t_p1ar - t_p2f)*1e12
let gap_input_p2 = (t_p2r - t_offp)*1e12
if (t_p2r - t_offn)*1e12 < gap_input_p2
  let gap_input_p2 = (t_p2r - t_offn)*1e12
end
let gap_p2_input = (t_onp - t_p2f)*1e12
if (t_onn - t_p2f)*1e12 < gap_p2_input
  let gap_p2_input = (t_onn - t_p2f)*1e12
end
let gap = gap_p1_p2
if gap_input_p2 < gap
  let gap = gap_input_p2
end
if gap_p2_input < gap
  let gap = gap_p2_input
end
if gap_p1a_p2 < gap
  let gap = gap_p1a_p2
end
if gap_p2_p1 < gap
  let gap = gap_p2_p1
end
if gap_p2_p1a < gap
  let gap = gap_p2_p1a
end
let advance = (t_p1f - t_p1af)*1e12
let skew_p1_fall = (t_p1bf - t_p1f)*1e12
let skew_p1_rise = (t_p1br - t_p1r)*1e12
let skew_p1a_fall = (t_p1abf - t_p1af)*1e12
let skew_p1a_rise = (t_p1abr - t_p1ar)*1e12
let skew_p2_rise = (t_p2br - t_p2r)*1e12
let skew_p2_fall = (t_p2bf - t_p2f)*1e12
let p2_width = (t_p2f - t_p2r)*1e9
let p2_delay = (t_p2f - t_clkr)*1e9
let slope = slope_max*1e12
let supply_mv = (supply_after - supply_before)*1e3
let edge_signed = (t_p1af_after - t_p1af_before - 100n)*1e12/supply_mv
let edge = abs(edge_signed)
let p1_edge_signed = (t_p1f_after - t_p1f_before - 100n)*1e12/supply_mv
let sampling_delay = (t_p1af_before - 260.1n)*1e12
let supply = -i_avg*1e6

echo "gap_ps = $&gap"
echo "advance_ps = $&advance"
echo "edge_ps_per_mv = $&edge"
echo "edge_signed_ps_per_mv = $&edge_signed"
echo "p1_edge_signed_ps_per_mv = $&p1_edge_signed"
echo "sampling_delay_ps = $&sampling_delay"
echo "gap_p1_p2_ps = $&gap_p1_p2"
echo "gap_p1a_p2_ps = $&gap_p1a_p2"
echo "gap_p2_p1_ps = $&gap_p2_p1"
echo "gap_p2_p1a_ps = $&gap_p2_p1a"
echo "gap_input_p2_ps = $&gap_input_p2"
echo "gap_p2_input_ps = $&gap_p2_input"
echo "skew_p1_fall_ps = $&skew_p1_fall"
echo "skew_p1_rise_ps = $&skew_p1_rise"
echo "skew_p1a_fall_ps = $&skew_p1a_fall"
echo "skew_p1a_rise_ps = $&skew_p1a_rise"
echo "skew_p2_rise_ps = $&skew_p2_rise"
echo "skew_p2_fall_ps = $&skew_p2_fall"
echo "p2_width_ns = $&p2_width"
echo "p2_delay_ns = $&p2_delay"
echo "slope_max_ps = $&slope"
echo "macro_supply_ua = $&supply"
.endc
.end
