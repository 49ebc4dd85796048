hold and cmfb loop gain, Tian probe
.include cells/core.spice

* SUPPLIES AND REFERENCES
vsup vdd 0 {vdd}
vvcm vcmsrc 0 0.85
rvcm vcmsrc vcm 20
xcvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7

* BIAS
* Each loop has a bias cell of its own, as the macro has one for its one OTA.
xbiasa vcm vcmia ibiasa vdd 0 bias
xbiasb vcm vcmib ibiasb vdd 0 bias

* HOLD PHASE LEVELS
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1a p1a 0 0
vp1ab p1ab 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

* TRIM AT CODE 16
* The DAC's currents in the folding nodes set the output common mode with the
* CMFB, so both loops carry it as the macro does.
xtrima vcm vdd 0 0 0 0 folda foldb vdd 0 trim_dac
xtrimb vcm vdd 0 0 0 0 foldc foldd vdd 0 trim_dac

* HOLD LOOP, PROBE AT THE BOTTOM PLATES
xcore topa topb yp yn outa outb vcm ibiasa folda foldb p1 p1b p2 p2b vdd 0 core
xswa topa topb xp xn outa outb vcmia p1 p1b p1a p1ab p2 p2b vdd 0 switches
vtp yp xp dc 0 ac 0
vtn yn xn dc 0 ac 0
itp 0 xp dc 0 ac 0
itn 0 xn dc 0 ac 0
xloadap outa 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xloadan outb 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xholda outa outb 0 hold_load

* The top plates and the control node only see capacitors in hold. These
* paths give them the operating point that the switched capacitors would leave.
* 100 Mohm beats the leakage of the switches on these nodes at 85 C, about 50 pA.
rtopap topa vcmia 100meg
rtopan topb vcmia 100meg
* 20 Gohm from each output to its top plate closes the hold loop at DC, so the
* OTA's own offset times its open-loop gain does not pull the outputs apart.
rfbap outa topa 20g
rfban outb topb 20g
* The refresh holds vcm - vbref on the sense capacitors, so at DC cmc sits as
* far above vbref as the outputs sit above vcm.
bcmca cmca 0 v = v(xcore.vbref) + (v(outa) + v(outb)) / 2 - v(vcm)
rcmca cmca xcore.cmc 100meg

* CMFB LOOP, PROBE AT THE CONTROL NODE
xota topd topc outc outd cmcy foldc foldd ibiasb vbrefb vdd 0 ota
xcmfb outc outd cmcx vcm vbrefb p1 p1b p2 p2b vdd 0 cmfb
xcaps topc botc topd botd 0 sampling_caps
xswb topc topd botc botd outc outd vcmib p1 p1b p1a p1ab p2 p2b vdd 0 switches
vtc cmcy cmcx dc 0 ac 0
itc 0 cmcx dc 0 ac 0
xloadbp outc 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xloadbn outd 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xholdb outc outd 0 hold_load
rtopbp topc vcmib 100meg
rtopbn topd vcmib 100meg
rfbbp outc topc 20g
rfbbn outd topd 20g
bcmcb cmcb 0 v = v(vbrefb) + (v(outc) + v(outd)) / 2 - v(vcm)
rcmcb cmcb cmcx 100meg

* ESTIMATED WIRE LOADS
* The top level's estimates on the nets of each loop. The hold loop's core is
* extracted, so it takes only the routes between cells; the CMFB loop places the
* core's cells from the schematic and takes the first cut's estimates of the core's
* own wiring too.
cwyp yp 0 50f
cwyn yn 0 50f
cwouta outa 0 50f
cwoutb outb 0 50f
cwfolda folda 0 20f
cwfoldb foldb 0 20f
cwvcmia vcmia 0 20f
cwibiasa ibiasa 0 20f
cwbotc botc 0 90f
cwbotd botd 0 90f
cwtopc topc 0 15f
cwtopd topd 0 15f
cwoutc outc 0 50f
cwoutd outd 0 50f
cwfoldc foldc 0 20f
cwfoldd foldd 0 20f
cwvcmib vcmib 0 20f
cwibiasb ibiasb 0 20f

.control
op
let err_out = max(abs(v(outa) - v(vcm)), abs(v(outb) - v(vcm)))
let err_out = max(err_out, max(abs(v(outc) - v(vcm)), abs(v(outd) - v(vcm))))
let err_top = max(abs(v(topa) - v(vcmia)), abs(v(topb) - v(vcmia)))
let err_top = max(err_top, max(abs(v(topc) - v(vcmib)), abs(v(topd) - v(vcmib))))
let op_ok = (err_out lt 10m) & (err_top lt 10m)
let out_error_mv = err_out*1e3
let top_error_mv = err_top*1e3
let supply_ma = -i(vsup)*1e3/2
echo "op_ok = $&op_ok"
echo "out_error_mv = $&out_error_mv"
echo "top_error_mv = $&top_error_mv"
echo "supply_ma = $&supply_ma"
set opgood = 0
if op_ok
  set opgood = 1
end

* voltage injection
alter vtp acmag=1
alter vtn acmag=1
alter vtn acphase=180
alter vtc acmag=1
ac dec 40 1k 5g
let vxd = v(xp) - v(xn)
let vyd = v(yp) - v(yn)
let vxc = v(cmcx)
let vyc = v(cmcy)

* current injection
alter vtp acmag=0
alter vtn acmag=0
alter vtc acmag=0
alter itp acmag=1
alter itn acmag=1
alter itn acphase=180
alter itc acmag=1
ac dec 40 1k 5g

* Middlebrook's combination of the two injections gives the return ratio
let tvd = -ac1.vxd/ac1.vyd
let iyd = (i(vtn) - i(vtp))/2
let tid = (1 - iyd)/iyd
let thold = (tvd*tid - 1)/(tvd + tid + 2)
let tvc = -ac1.vxc/ac1.vyc
let iyc = -i(vtc)
let tic = (1 - iyc)/iyc
let tcm = (tvc*tic - 1)/(tvc + tic + 2)

let hold_db = db(thold)
let hold_ph = 180 + cph(thold)*180/pi
let cm_db = db(tcm)
let cm_ph = 180 + cph(tcm)*180/pi
meas ac hold_ugf when hold_db=0
meas ac hold_pm find hold_ph when hold_db=0
* The loop's sign is read where its gain peaks, between the top-plate path's
* corner near 1 kHz and the OTA's dominant pole, where their phases cancel.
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
echo "hold_peak_khz = $&hold_peak_khz"
meas ac hold_dc_db find hold_db at=1k
meas ac cmfb_ugf when cm_db=0
meas ac cmfb_pm find cm_ph when cm_db=0
meas ac cmfb_dc_db find cm_db at=1k
let hold_ugf_mhz = hold_ugf/1e6
let cmfb_ugf_mhz = cmfb_ugf/1e6
echo "hold_dc_phase_deg = $&hold_dc_phase"
echo "hold_dc_loop_db = $&hold_dc_db"
echo "hold_ugf_mhz = $&hold_ugf_mhz"
echo "cmfb_ugf_mhz = $&cmfb_ugf_mhz"
echo "cmfb_dc_loop_db = $&cmfb_dc_db"
let negative = abs(hold_dc_phase - 180) lt 10
if $opgood
  if negative
    echo "hold_pm_deg = $&hold_pm"
  end
  echo "cmfb_pm_deg = $&cmfb_pm"
end
.endc
.end
