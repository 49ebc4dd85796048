residue stage at beta 0.45: hold loop margin and settling of the core with an input capacitor per side
.include cells/core.spice

* SUPPLIES AND REFERENCES
vsupply vdd 0 {vdd}
vref vcm_src 0 0.85
rref vcm_src vcm 20
xdecap vcm 0 sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7

* BIAS
xbias vcm vcmi ibias vdd 0 bias

* HOLD PHASE LEVELS
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1a p1a 0 0
vp1ab p1ab 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

* TRIM AT CODE 16
xtrim vcm vdd 0 0 0 0 fold_p fold_n vdd 0 trim_dac

* HOLD LOOP, PROBE AT THE BOTTOM PLATES
xcore topp topn yp yn outp outn vcm ibias fold_p fold_n p1 p1b p2 p2b vdd 0 core
xswitches topp topn xp xn outp outn vcmi p1 p1b p1a p1ab p2 p2b vdd 0 switches
vtp yp xp dc 0 ac 0
vtn yn xn dc 0 ac 0
itp 0 xp dc 0 ac 0
itn 0 xn dc 0 ac 0
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* INPUT CAPACITORS
* A second copy of the sampling-capacitor pair puts 2.5 pF per side from each top
* plate to a driven node, as the MDAC's input capacitor in hold. With the flipped
* capacitor equal to it the stage has a gain of 2.
xinput topp drivep topn driven 0 sampling_caps

* STIMULUS
* The driven nodes stand for the DAC levels, vcm for zero and vcm -/+ 0.4 V for
* plus and minus Vref (0.8 V differential), and reach the output with a gain of
* Cs/Cf, about 1. The first step, from the reset output at 20 ns, is the 1.5-bit
* stage's worst residue step: the output moves 0.8 V differential to the end of
* its range, and the top plates take the same kick as at the start of a hold. The
* second, at 420 ns, swings the output across the whole 1.6 V range, which the
* stage never sees within one hold.
vdrivep drivep_src 0 pwl(0 0.85 20n 0.85 20.2n 0.45 420n 0.45 420.2n 1.25)
vdriven driven_src 0 pwl(0 0.85 20n 0.85 20.2n 1.25 420n 1.25 420.2n 0.45)
rdrivep drivep_src drivep 50
rdriven driven_src driven 50

* DC PATHS
* As in the loop bench. The top plates and the control node only see capacitors
* in hold, so these paths give them the operating point that the switched
* capacitors would leave.
rtopp topp vcmi 100meg
rtopn topn vcmi 100meg
rfbp outp topp 20g
rfbn outn topn 20g
bcmc cmc_dc 0 v = v(xcore.vbref) + (v(outp) + v(outn)) / 2 - v(vcm)
rcmc cmc_dc xcore.cmc 100meg

* ESTIMATED WIRE LOADS
* The input capacitors sit outside the drawn core, so each top plate takes the
* first cut's estimate of the core's top-plate wiring for their route.
cwyp yp 0 50f
cwyn yn 0 50f
cwoutp outp 0 50f
cwoutn outn 0 50f
cwfoldp fold_p 0 20f
cwfoldn fold_n 0 20f
cwvcmi vcmi 0 20f
cwibias ibias 0 20f
cwtopp topp 0 15f
cwtopn topn 0 15f
cwdrivep drivep 0 50f
cwdriven driven 0 50f

.control
save all
op
let offsets = vector(4)
let offsets[0] = abs(v(outp) - v(vcm))
let offsets[1] = abs(v(outn) - v(vcm))
let offsets[2] = abs(v(topp) - v(vcmi))
let offsets[3] = abs(v(topn) - v(vcmi))
let op_ok = vecmax(offsets) lt 10m
let worst_mv = vecmax(offsets) * 1e3
echo "op_worst_mv = $&worst_mv"
set opgood = 0
if op_ok
  set opgood = 1
end

* VOLTAGE INJECTION
alter vtp acmag=1
alter vtn acmag=1
alter vtn acphase=180
ac dec 40 1k 5g
let vxd = v(xp) - v(xn)
let vyd = v(yp) - v(yn)
let divider = mag((v(topp) - v(topn)) / vyd)
meas ac beta find divider at=1meg
set beta = "$&beta"

* CURRENT INJECTION
alter vtp acmag=0
alter vtn acmag=0
alter itp acmag=1
alter itn acmag=1
alter itn acphase=180
ac dec 40 1k 5g
alter itp acmag=0
alter itn acmag=0

* RETURN RATIO
let tvd = -ac1.vxd/ac1.vyd
let iyd = (i(vtn) - i(vtp))/2
let tid = (1 - iyd)/iyd
let thold = (tvd*tid - 1)/(tvd + tid + 2)
let hold_db = db(thold)
let hold_ph = 180 + cph(thold)*180/pi
meas ac hold_ugf when hold_db=0
meas ac hold_pm find hold_ph when hold_db=0
* The loop's sign is read where its gain peaks, between the top-plate path's
* corner and the OTA's dominant pole, where their phases cancel.
let hold_peak = vecmax(hold_db)
let index = 0
let peak_index = 0
while index < length(hold_db)
  if hold_db[index] >= hold_peak
    let peak_index = index
  end
  let index = index + 1
end
let hold_dc_phase = hold_ph[peak_index]
let hold_peak_khz = frequency[peak_index] / 1e3
let hold_ugf_mhz = hold_ugf / 1e6
echo "hold_peak_khz = $&hold_peak_khz"
echo "residue_dc_phase_deg = $&hold_dc_phase"
echo "residue_ugf_mhz = $&hold_ugf_mhz"
set isnegative = 0
if abs(hold_dc_phase - 180) lt 10
  set isnegative = 1
end
set pm = "$&hold_pm"

* STEPS
* Each step is read 45 ns after it against its value 400 ns after it. At tt the
* reads move by under 0.001 mV with steps of at most 0.05 ns or with reltol=1e-4.
tran 0.1n 820n 0 0.2n
let vd = v(outp) - v(outn)
meas tran residue_start find vd at=20n
meas tran residue_45 find vd at=65n
meas tran residue_final find vd at=420n
meas tran swing_45 find vd at=465n
meas tran swing_final find vd at=820n
let residue_error = abs(residue_45 - residue_final) * 1e3
let residue_step = abs(residue_final - residue_start)
let swing_error = abs(swing_45 - swing_final) * 1e3
let swing_step = abs(swing_final - residue_final)

if $opgood
  echo "residue_beta = $beta"
  if $isnegative
    echo "residue_pm_deg = $pm"
  end
  echo "residue_error_mv = $&residue_error"
  echo "residue_step_v = $&residue_step"
  echo "residue_swing_error_mv = $&swing_error"
  echo "residue_swing_step_v = $&swing_step"
end
.endc
.end
