ota of the core in its hold loop: unity-gain frequency, gain over the swing, slew
.include cells/core.spice
.include cells/bias.spice
.include cells/trim_dac.spice
.include cells/switches.spice
.include cells/bootstrap_switch.spice
.include cells/hold_load.spice
.options itl1=1000

* SUPPLIES
vsupply vdd 0 {vdd}
vground vss 0 0

* REFERENCES
vref vcm_src 0 0.85
rref vcm_src vcm 20
xdecap vcm vss sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
xbias vcm vcmi ibias vdd vss bias

* HOLD PHASE LEVELS
von on 0 {vdd}
voff off 0 0

* TRIM AT CODE 16
xtrim vcm on off off off off fold_p fold_n vdd vss trim_dac

* DEVICE UNDER TEST
xcore topp topn botp botn outp outn vcm ibias fold_p fold_n off on on off vdd vss core
xswitches topp topn flipp flipn outp outn vcmi off on off on on off vdd vss switches
rinp vcm inp 50
rinn vcm inn 50
xinp inp botp off on vdd vss bootstrap_switch
xinn inn botn off on vdd vss bootstrap_switch

* STIMULUS
* Sources between the flip switches and the bottom plates drive the closed loop.
* The held output moves by minus their step, so the second step is full scale.
vdrivep botp flipp dc 0 ac 0.5 pwl(0 0 20n 0 20.1n 0.4 100n 0.4 100.1n -0.4)
vdriven botn flipn dc 0 ac 0.5 180 pwl(0 0 20n 0 20.1n -0.4 100n -0.4 100.1n 0.4)

* LOAD
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xhold outp outn vss hold_load

* OUTPUT HOLD FOR GBW
* These capacitors are altered from 1 aF to 100 nF to hold both outputs at AC
* ground, so the current in each holding source, less the current that comes
* back through the flip switch, is the OTA's own output current.
vholdp outp holdp 0
vholdn outn holdn 0
choldp holdp vss 1e-18
choldn holdn vss 1e-18

* ESTIMATED WIRE LOADS
* The routes between cells, as at the top level.
cw_botp botp vss 50f
cw_botn botn vss 50f
cw_outp outp vss 50f
cw_outn outn vss 50f
cw_foldp fold_p vss 20f
cw_foldn fold_n vss 20f
cw_vcmi vcmi vss 20f
cw_ibias ibias vss 20f

* DC PATHS
* The top plates and the control node only see capacitors in hold. 100 Mohm to
* vcmi and 20 Gohm across each sampling capacitor give the top plates the level
* the switched circuit keeps. The differential source in the top-plate paths
* moves the outputs for the gain sweep.
vsweepp sweepp vcmi dc 0
vsweepn sweepn vcmi dc 0
rtopp topp sweepp 100meg
rtopn topn sweepn 100meg
rfbp botp topp 20g
rfbn botn topn 20g
* The refresh holds vcm - vbref on the sense capacitors, so at DC cmc sits as
* far above vbref as the outputs sit above vcm. 100 Mohm beats the leakage of
* the CMFB switches at 85 C.
bcmc cmcdc 0 v = v(xcore.vbref) + (v(outp) + v(outn)) / 2 - v(vcm)
rcmc cmcdc xcore.cmc 100meg

.control
save all
op
let offsets = vector(4)
let offsets[0] = abs(v(outp) - v(vcm))
let offsets[1] = abs(v(outn) - v(vcm))
let offsets[2] = abs(v(topp) - v(vcmi))
let offsets[3] = abs(v(topn) - v(vcmi))
let worst_mv = vecmax(offsets) * 1e3
let supply_ma = -i(vsupply) * 1e3
echo "op_worst_mv = $&worst_mv"
echo "supply_ma = $&supply_ma"
print v(outp) v(outn) v(topp) v(topn) v(vcmi) v(xcore.cmc) v(xcore.vbref) v(fold_p) v(fold_n)
print v(xcore.xota.loadp) v(xcore.xota.tail) v(xcore.xota.vbp) v(xcore.xota.vbpc) v(xcore.xota.vbnc) v(ibias)
if vecmax(offsets) > 0.01
  echo "operating point outside 10 mV of vcm and vcmi: no figure"
  quit 1
end

* GAIN WITH THE REAL LOAD
ac dec 40 10k 3g
let gain = (v(outp) - v(outn)) / (v(topn) - v(topp))
let gain_db = db(gain)
meas ac ugf_hz when gain_db=0
meas ac ac_gain_db find gain_db at=10k
let ugf_mhz = ugf_hz / 1e6
echo "ugf_mhz = $&ugf_mhz"

* GAIN INTO THE SIZER'S LOAD
* gbw_mhz is the frequency at which the OTA's output current, into 2 pF per
* side and nothing else, gives unity differential gain.
alter choldp 100n
alter choldn 100n
ac dec 40 1meg 3g
let current = (i(vholdp) - i(vdrivep)) - (i(vholdn) - i(vdriven))
let gain_2p = current / (2 * pi * frequency * 2p * (v(topn) - v(topp)))
let gain_2p_db = db(gain_2p)
meas ac gbw_hz when gain_2p_db=0
let gbw_mhz = gbw_hz / 1e6
echo "gbw_mhz = $&gbw_mhz"
alter choldp 1e-18
alter choldn 1e-18

* GAIN OVER THE SWING
* Secant steps on the sweep source put the outputs 0.4 V from vcm, and the gain
* is read there at 100 Hz, far below the dominant pole. Control variables are
* strings because vectors stay with the plot of the op that made them.
ac lin 1 100 100
let gain_mid_db = db((v(outp) - v(outn)) / (v(topn) - v(topp)))
echo "gain_mid_db = $&gain_mid_db"
set swing_db = "$&gain_mid_db"
foreach target 0.8 -0.8
  set x0 = 0
  set y0 = 0
  let guess = -($target) / 200
  set x1 = "$&guess"
  set miss = 1
  repeat 12
    alter vsweepp dc=$x1
    op
    let y1 = v(outp) - v(outn)
    let miss = y1 - ($target)
    let x2 = ($x1) - miss * (($x1) - ($x0)) / (y1 - ($y0))
    set x0 = "$x1"
    set y0 = "$&y1"
    set x1 = "$&x2"
    set miss = "$&miss"
    if abs(miss) < 0.002
      break
    end
  end
  ac lin 1 100 100
  let gain_db = db((v(outp) - v(outn)) / (v(topn) - v(topp)))
  echo "gain at $target V differential, $&gain_db dB"
  if abs($miss) > 0.002
    echo "outputs did not reach $target V: no gain figure"
    quit 1
  end
  if gain_db < $swing_db
    set swing_db = "$&gain_db"
  end
end
echo "gain_swing_db = $swing_db"
alter vsweepp dc=0

* SLEW
* Read between the quarter points of the full-scale step, per side. The run goes
* on to 260 ns, so the step's tail has settled for the model's time constant.
tran 20p 260n
wrdata step.txt v(outp) v(outn)
let vo = v(outp) - v(outn)
meas tran vstart avg vo from=90n to=100n
meas tran vfinal avg vo from=150n to=160n
let lower = vstart + 0.25 * (vfinal - vstart)
let upper = vstart + 0.75 * (vfinal - vstart)
meas tran tlower when vo=lower rise=1 from=100n
meas tran tupper when vo=upper rise=1 from=100n
let slew_vus = 0.5 * (upper - lower) / (tupper - tlower) / 1e6
echo "slew_vus = $&slew_vus"
.endc
.end
