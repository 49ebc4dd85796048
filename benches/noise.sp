tuba-hold input-referred noise, sampled kT/C plus hold-phase OTA noise (estimate from .noise)
.options sparse itl1=1000

* SUPPLIES
vsupply vdd 0 {vdd}
vground vss 0 0

* REFERENCES
vref vcm_src 0 dc 0.85 ac 1
rref vcm_src vcm 20
xdecap vcm vss sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7

* STATIC PHASES
* Each configuration holds its switch gates at the levels of that phase.
von on 0 {vdd}
voff off 0 0

* HOLD CONFIGURATION
* Flip switches closed, output short and top-plate switches open, inputs at vcm.
xbias vcm vcmi ibias vdd vss bias
xtrim vcm on off off off off fold_p fold_n vdd vss trim_dac
rinp vcm inp 50
rinn vcm inn 50
xinp inp botp off on vdd vss bootstrap_switch
xinn inn botn off on vdd vss bootstrap_switch
xswitches topp topn botp botn outp outn vcmi off on off on on off vdd vss switches
xcaps topp botp topn botn vss sampling_caps
xota topn topp outp outn cmc fold_p fold_n ibias vbref vdd vss ota
xcmfb outp outn cmc vcm vbref off on on off vdd vss cmfb
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xhold outp outn vss hold_load

* The top plates and the CMFB control node hold charge only. These paths give
* them the operating point that the switched circuit keeps. 100 Mohm beats the
* junction leakage of the top-plate switches at 85 C.
* Each path is open in the noise analysis (ac=1e15), because in hold the top
* plates and cmc see only capacitors down to the lowest frequency integrated.
rtopp topp vcmi 100meg ac=1e15 noisy=0
rtopn topn vcmi 100meg ac=1e15 noisy=0
* 20 Gohm across each capacitor closes the hold loop at DC too, so the OTA's own
* offset times its open-loop gain does not pull the outputs apart.
rfbp botp topp 20g ac=1e15 noisy=0
rfbn botn topn 20g ac=1e15 noisy=0
bcmc cmc_dc 0 v = v(vbref) + (v(outp) + v(outn)) / 2 - v(vcm)
rcmc cmc_dc cmc 100meg ac=1e15 noisy=0

* SAMPLING CONFIGURATION
* Input switches and top-plate switches closed, outputs shorted. Each side's
* switches are a cell of their own, so the current of each top-plate switch
* can be read at its vcmi pin. Each cell's idle top-plate switch sits on its own
* vcmi pin, so it carries no current, and the two output shorts in series join the outputs.
xsbias vcm svcmi sibias vdd vss bias
xstrim vcm on off off off off sfold_p sfold_n vdd vss trim_dac
rsinp vcm sinp 50
rsinn vcm sinn 50
xsinp sinp sbotp on off vdd vss bootstrap_switch
xsinn sinn sbotn on off vdd vss bootstrap_switch
* Boost capacitors at their level from the BOOST LEVEL run. 1 Mohm beats the
* junction leakage on the top plate at ff_hot, which pulled 100 Mohm 0.35 V low.
vsboostp sboostp xsinp.bottom dc 1.4
vsboostn sboostn xsinn.bottom dc 1.4
rsboostp sboostp xsinp.top 1meg ac=1e15 noisy=0
rsboostn sboostn xsinn.top 1meg ac=1e15 noisy=0
xsswitchp stopp svcmip sbotp sopenbot soutp sshort svcmip on off on off off on vdd vss switches
xsswitchn svcmin stopn sopenbotn sbotn sshort soutn svcmin on off on off off on vdd vss switches
vsensep svcmip svcmi 0
vsensen svcmin svcmi 0
rsopenbot sopenbot vcm 1g noisy=0
rsopenbotn sopenbotn vcm 1g noisy=0
xscaps stopp sbotp stopn sbotn vss sampling_caps
xsota stopn stopp soutp soutn scmc sfold_p sfold_n sibias svbref vdd vss ota
xscmfb soutp soutn scmc vcm svbref on off off on vdd vss cmfb
xsloadp soutp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xsloadn soutn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xshold soutp soutn vss hold_load
bscmc scmc_dc 0 v = v(svbref) + (v(soutp) + v(soutn)) / 2 - v(vcm)
rscmc scmc_dc scmc 100meg ac=1e15 noisy=0

* FROZEN CHARGE
* p1a freezes the charge that has flowed through each top-plate switch. Its
* current is integrated on a copy of the sampling capacitors, so v(frozen) is
* that charge referred through Cs, the held output's error.
fchargep 0 chargep vsensep 1
fchargen 0 chargen vsensen 1
xintegrate chargep 0 chargen 0 vss sampling_caps
rchargep chargep 0 1t noisy=0
rchargen chargen 0 1t noisy=0
bfrozen frozen 0 v = v(chargep) - v(chargen)

* FEEDBACK FACTOR
* Just after p1a: top plates open, bottom plates driven, as in hold but with the
* OTA still shorted. A differential drive on the bottom plates gives beta.
xbbias vcm bvcmi bibias vdd vss bias
xbtrim vcm on off off off off bfold_p bfold_n vdd vss trim_dac
vbetap bsrcp 0 dc 0.85 ac 0.5
vbetan bsrcn 0 dc 0.85 ac 0.5 180
rbinp bsrcp binp 50
rbinn bsrcn binn 50
xbinp binp bbotp on off vdd vss bootstrap_switch
xbinn binn bbotn on off vdd vss bootstrap_switch
* boost capacitors at their level from the BOOST LEVEL run
vbboostp bboostp xbinp.bottom dc 1.4
vbboostn bboostn xbinn.bottom dc 1.4
rbboostp bboostp xbinp.top 1meg noisy=0
rbboostn bboostn xbinn.top 1meg noisy=0
xbswitches btopp btopn bbotp bbotn boutp boutn bvcmi on off off on off on vdd vss switches
xbcaps btopp bbotp btopn bbotn vss sampling_caps
xbota btopn btopp boutp boutn bcmc bfold_p bfold_n bibias bvbref vdd vss ota
xbcmfb boutp boutn bcmc vcm bvbref on off off on vdd vss cmfb
xbloadp boutp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xbloadn boutn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xbhold boutp boutn vss hold_load
rbtopp btopp bvcmi 100meg noisy=0
rbtopn btopn bvcmi 100meg noisy=0
bbcmc bcmc_dc 0 v = v(bvbref) + (v(boutp) + v(boutn)) / 2 - v(vcm)
rbcmc bcmc_dc bcmc 100meg noisy=0

* SAMPLING CAPACITANCE
vcs csdrive 0 dc 0 ac 1
xcsmeter csdrive 0 csidle 0 vss sampling_caps
rcsidle csidle 0 1g noisy=0

* BOOST LEVEL
* The boost capacitors of the closed input switches hold no charge in an
* operating point, so their gates would sit well below the boosted level. A copy
* of the switch is clocked through one off and one on phase, and the voltage that
* its boost capacitor keeps 45 ns into the on phase is then placed across each
* closed switch's boost capacitor (the vsboost and vbboost paths above).
vtclk tclk_src 0 pulse(0 {vdd} 50n 0.1n 0.1n 50n 200n)
vtclkb tclkb_src 0 pulse({vdd} 0 50n 0.1n 0.1n 50n 200n)
rtclk tclk_src tclk 100
rtclkb tclkb_src tclkb 100
rtin vcm tin 50
xtin tin tbot tclk tclkb vdd vss bootstrap_switch
xtload tbot vss sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4 ; 2.5 pF, the sampling capacitor
cwtbot tbot vss 90f

* TEMPERATURE
btemp celsius 0 v = temper

* ESTIMATED WIRE LOADS
* These configurations place the core's cells from the schematic, so they take the
* first cut's estimates, which stand for the core's own wiring and its MIM plates'
* capacitance to substrate as well as the routes between cells.
cwbotp botp vss 90f
cwbotn botn vss 90f
cwtopp topp vss 15f
cwtopn topn vss 15f
cwoutp outp vss 50f
cwoutn outn vss 50f
cwfoldp fold_p vss 20f
cwfoldn fold_n vss 20f
cwvcmi vcmi vss 20f
cwibias ibias vss 20f
cwsbotp sbotp vss 90f
cwsbotn sbotn vss 90f
cwstopp stopp vss 15f
cwstopn stopn vss 15f
cwsoutp soutp vss 50f
cwsoutn soutn vss 50f
cwsfoldp sfold_p vss 20f
cwsfoldn sfold_n vss 20f
cwsvcmi svcmi vss 20f
cwsibias sibias vss 20f
cwbbotp bbotp vss 90f
cwbbotn bbotn vss 90f
cwbtopp btopp vss 15f
cwbtopn btopn vss 15f
cwboutp boutp vss 50f
cwboutn boutn vss 50f
cwbfoldp bfold_p vss 20f
cwbfoldn bfold_n vss 20f
cwbvcmi bvcmi vss 20f
cwbibias bibias vss 20f

* ANALYSIS
* onoise_total is the integrated rms voltage, not its square.
.control
save all
tran 0.05n 95n
let stored = v(xtin.top) - v(xtin.bottom)
let boost_stored = stored[length(stored) - 1]
echo "boost_stored_v = $&boost_stored"
alter vsboostp dc = $&boost_stored
alter vsboostn dc = $&boost_stored
alter vbboostp dc = $&boost_stored
alter vbboostn dc = $&boost_stored
destroy all

op
let offsets = vector(4)
let offsets[0] = abs(v(outp) - v(vcm))
let offsets[1] = abs(v(outn) - v(vcm))
let offsets[2] = abs(v(topp) - v(vcmi))
let offsets[3] = abs(v(topn) - v(vcmi))
let worst_off = vecmax(offsets)
let boost_v = v(xsinp.gate) - v(sinp)
if v(xsinn.gate) - v(sinn) < boost_v
  let boost_v = v(xsinn.gate) - v(sinn)
end
let celsius = v(celsius)
set celsius = "$&celsius"
echo "sampling_boost_v = $&boost_v"
let worst_mv = worst_off * 1e3
echo "op_worst_mv = $&worst_mv"
print v(outp) v(outn) v(vcm) v(topp) v(topn) v(vcmi) v(cmc) v(vbref) v(ibias) v(sibias)
if worst_off > 0.01 | boost_v < 0.6
  echo "operating point outside 10 mV of vcm and vcmi, or input switch off: no figure"
  quit 1
end

* BETA AND CS AT 1 MHZ
ac lin 1 1meg 1meg
let beta = mag((v(btopp) - v(btopn)) / (v(bbotp) - v(bbotn)))
let cs = mag(i(vcs)) / (2 * pi * 1e6)
let beta_value = beta
let cs_pf = cs * 1e12
set beta = "$&beta_value"
set cs_pf = "$&cs_pf"
echo "beta = $beta"
echo "cs_pf = $cs_pf"

* Both integrals start at 1 Hz, below the averaging window of the monitor ADC,
* so flicker noise that averaging cannot remove is counted. Both end at 100 GHz,
* because the hold term still adds about 2 uV between 10 and 100 GHz.
noise v(outp, outn) vref dec 20 1 100g 1
let hold_uv = onoise_total * 1e6
set hold_uv = "$&hold_uv"
echo "hold_uv = $hold_uv"

noise v(frozen) vref dec 20 1 100g 1
let sampled_uv = onoise_total * 1e6
let input_uv = sqrt(sampled_uv^2 + $hold_uv^2)
let ktc_uv = sqrt(2 * 1.380649e-23 * ($celsius + 273.15) / ($beta * $cs_pf * 1e-12)) * 1e6
echo "sampled_uv = $&sampled_uv"
echo "sampled_ktc_uv = $&ktc_uv"
echo "input_uv = $&input_uv"
.endc
.end
