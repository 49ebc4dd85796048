tuba-hold switch bench

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vvcm vcmsource 0 0.85
rvcm vcmsource vcm 1k
cvcm vcm 0 10p
vvcmi vcmisource 0 0.5
rvcmi vcmisource vcmi 50
cvcmi vcmi 0 20p

* CLOCKS
* One pair of 10 MHz sources, each gate through its own 100 ohm. p1a falls 200 ps
* before p1, and p2 stays low, so the bottom plates float while the switches are off.
vp1 p1source 0 pulse(0 {vdd} 20n 100p 100p 49.9n 100n)
vp1b p1bsource 0 pulse({vdd} 0 20n 100p 100p 49.9n 100n)
vp1a p1asource 0 pulse(0 {vdd} 20n 100p 100p 49.7n 100n)
vp1ab p1absource 0 pulse({vdd} 0 20n 100p 100p 49.7n 100n)
rondutp p1source ondutp 100
roffdutp p1bsource offdutp 100
rondutn p1source ondutn 100
roffdutn p1bsource offdutn 100
ronhighp p1source onhighp 100
roffhighp p1bsource offhighp 100
ronhighn p1source onhighn 100
roffhighn p1bsource offhighn 100
ronron p1source onron 100
roffron p1bsource offron 100
rp1 p1source p1 100
rp1b p1bsource p1b 100
rp1high p1source p1high 100
rp1bhigh p1bsource p1bhigh 100
rp1a p1asource p1a 100
rp1ahigh p1asource p1ahigh 100
rp1ab p1absource p1ab 100
rp1abhigh p1absource p1abhigh 100
rp2 p2 0 100
rp2b vdd p2b 100

* INPUTS
* Full scale on bin 31, differential at vcm and at vcm plus 100 mV.
vinp sourcep 0 sin(0.85 0.4 4.84375meg)
rinp sourcep inp 50
cpadp inp 0 1p
vinn sourcen 0 sin(0.85 -0.4 4.84375meg)
rinn sourcen inn 50
cpadn inn 0 1p
vhighp highsourcep 0 sin(0.95 0.4 4.84375meg)
rhighp highsourcep highp 50
cpadhighp highp 0 1p
vhighn highsourcen 0 sin(0.95 -0.4 4.84375meg)
rhighn highsourcen highn 50
cpadhighn highn 0 1p

* DEVICE UNDER TEST
xdutp inp botp ondutp offdutp vdd vss bootstrap_switch
xdutn inn botn ondutn offdutn vdd vss bootstrap_switch
xhighp highp highbotp onhighp offhighp vdd vss bootstrap_switch
xhighn highn highbotn onhighn offhighn vdd vss bootstrap_switch

* LOAD
xcaps topp botp topn botn vss sampling_caps
xswitches topp topn botp botn outp outn vcmi p1 p1b p1a p1ab p2 p2b vdd vss switches
coutp outp 0 1p
coutn outn 0 1p
routp outp vcm 10k
routn outn vcm 10k
xcapshigh hightopp highbotp hightopn highbotn vss sampling_caps
xswitcheshigh hightopp hightopn highbotp highbotn highoutp highoutn vcmi p1high p1bhigh p1ahigh p1abhigh p2 p2b vdd vss switches
chighoutp highoutp 0 1p
chighoutn highoutn 0 1p
rhighoutp highoutp vcm 10k
rhighoutn highoutn vcm 10k

* ON-RESISTANCE OF THE INPUT SWITCH
* A slow ramp through 50 ohm into the switch, which returns through 100 ohm to a
* level 100 mV below the ramp, so about 0.6 mA flows while the switch is on. The
* window keeps the settled part of each on phase, 5 ns after the rise to 5 ns before the fall.
vramp ramp 0 pwl(0 0.4 100n 0.4 6500n 1.3)
rramp ramp ronin 50
xron ronin ronout onron offron vdd vss bootstrap_switch
vsense ronout ronreturn 0
rreturn ronreturn ronlow 100
voffset ramp ronlow 0.1
vwindow window 0 pulse(0 1 25n 1n 1n 38n 100n)
rwindow window 0 1meg

* ON-RESISTANCE OF THE OTHER SWITCHES
* Static gates: xflip has the flip and top-plate switches on, xshort the output short.
vgate gatesource 0 {vdd}
rgateon gatesource gateon 100
rgateoff gateoff 0 100
rflipin ramp flipin 50
xflip topflip vcmiquiet flipin vcm flipout vcm vcmiquiet gateoff gateon gateon gateoff gateon gateoff vdd vss switches
vsenseflip flipout flipreturn 0
rflipreturn flipreturn fliplow 1k
vflipoffset ramp fliplow 0.1
vquiet quietsource 0 0.5
rquiet quietsource vcmiquiet 50
vsensetop topflip topreturn 0
rtopreturn topreturn toplow 200
vtoplow toplow 0 0.45
rshortin ramp shortin 50
xshort vcmi vcmi vcm vcm shortin shortout vcmi gateon gateoff gateoff gateon gateoff gateon vdd vss switches
vsenseshort shortout shortreturn 0
rshortreturn shortreturn shortlow 1k
vshortoffset ramp shortlow 0.1

* Gear integration, because trapezoidal ringing on the clock edges reads as stress.
.options method=gear

.control
set noaskquit
save v(vdd) v(window) v(inp) v(botp) v(inn) v(botn) v(topp) v(topn) v(highp) v(highbotp) v(highn) v(highbotn) v(hightopp) v(hightopn)
save v(ondutp) v(offdutp) v(ondutn) v(offdutn) v(onhighp) v(offhighp) v(onhighn) v(offhighn) v(onron) v(offron)
save v(ronin) v(ronout) i(vsense) v(flipin) v(flipout) i(vsenseflip) v(shortin) v(shortout) i(vsenseshort)
save v(vcmiquiet) v(topflip) i(vsensetop)
foreach dut xdutp xdutn xhighp xhighn xron
  save v({$dut}.gate) v({$dut}.top) v({$dut}.bottom) v({$dut}.pgate) v({$dut}.middle) v({$dut}.hold)
  save v({$dut}.high) v({$dut}.low) v({$dut}.onsoft) v({$dut}.offsoft) v({$dut}.onearly) v({$dut}.offearly)
end
tran 0.1n 6.8u 0 0.5n

* STRESS
* Every terminal pair of every device in bootstrap_switch, as an envelope over time,
* in the order of the cell. Resistors and capacitors count by their one voltage.
define pairmax(a, b) (a + b + abs(a - b)) / 2
define mos(d, g, s) pairmax(pairmax(abs(g - s), abs(g - d)), abs(d - s))
let supply = v(vdd)
let stress = 0
foreach dut xdutp xdutn xhighp xhighn xron
  strcmp differs $dut xdutp
  if $differs = 0
    let inside = v(inp)
    let outside = v(botp)
    let gateon = v(ondutp)
    let gateonb = v(offdutp)
  end
  strcmp differs $dut xdutn
  if $differs = 0
    let inside = v(inn)
    let outside = v(botn)
    let gateon = v(ondutn)
    let gateonb = v(offdutn)
  end
  strcmp differs $dut xhighp
  if $differs = 0
    let inside = v(highp)
    let outside = v(highbotp)
    let gateon = v(onhighp)
    let gateonb = v(offhighp)
  end
  strcmp differs $dut xhighn
  if $differs = 0
    let inside = v(highn)
    let outside = v(highbotn)
    let gateon = v(onhighn)
    let gateonb = v(offhighn)
  end
  strcmp differs $dut xron
  if $differs = 0
    let inside = v(ronin)
    let outside = v(ronout)
    let gateon = v(onron)
    let gateonb = v(offron)
  end
  let gate = v({$dut}.gate)
  let top = v({$dut}.top)
  let bottom = v({$dut}.bottom)
  let pgate = v({$dut}.pgate)
  let middle = v({$dut}.middle)
  let hold = v({$dut}.hold)
  let upper = v({$dut}.high)
  let lower = v({$dut}.low)
  let onsoft = v({$dut}.onsoft)
  let offsoft = v({$dut}.offsoft)
  let onearly = v({$dut}.onearly)
  let offearly = v({$dut}.offearly)
  let worst = abs(supply - upper)
  let worst = pairmax(worst, abs(upper - lower))
  let worst = pairmax(worst, abs(lower))
  let worst = pairmax(worst, abs(upper))
  let worst = pairmax(worst, mos(onearly, gateon, upper))
  let worst = pairmax(worst, mos(onearly, gateon, lower))
  let worst = pairmax(worst, abs(onearly))
  let worst = pairmax(worst, abs(offearly))
  let worst = pairmax(worst, mos(onsoft, onearly, upper))
  let worst = pairmax(worst, mos(onsoft, onearly, 0 * supply))
  let worst = pairmax(worst, mos(offearly, gateonb, upper))
  let worst = pairmax(worst, mos(offearly, gateonb, lower))
  let worst = pairmax(worst, mos(offsoft, offearly, upper))
  let worst = pairmax(worst, mos(offsoft, offearly, 0 * supply))
  let worst = pairmax(worst, mos(outside, gate, inside))
  let worst = pairmax(worst, abs(top - bottom))
  let worst = pairmax(worst, mos(top, gate, upper))
  let worst = pairmax(worst, mos(bottom, offsoft, 0 * supply))
  let worst = pairmax(worst, mos(gate, pgate, top))
  let worst = pairmax(worst, mos(bottom, gate, inside))
  let worst = pairmax(worst, mos(pgate, gate, bottom))
  let worst = pairmax(worst, mos(pgate, onsoft, bottom))
  let worst = pairmax(worst, mos(pgate, onsoft, upper))
  let worst = pairmax(worst, abs(pgate - offsoft))
  let worst = pairmax(worst, mos(bottom, hold, 0 * supply))
  let worst = pairmax(worst, mos(hold, middle, upper))
  let worst = pairmax(worst, mos(hold, middle, 0 * supply))
  let worst = pairmax(worst, mos(gate, upper, middle))
  let worst = pairmax(worst, mos(middle, offsoft, bottom))
  let worst = pairmax(worst, mos(middle, hold, upper))
  let ratio = vecmax(worst) / vecmin(supply)
  echo "stress_ratio_$dut = $&ratio"
  if ratio gt stress
    let stress = ratio
  end
end
echo "stress_ratio = $&stress"

* ON-RESISTANCE
let window = v(window)
let span = window * (v(ronin) ge 0.45) * (v(ronin) le 1.25)
let drop = v(ronin) - v(ronout)
let resistance = span * drop / (span * i(vsense) + (1 - span))
wrdata ron.txt v(ronin) resistance
let ron = vecmax(resistance)
let covered = vecmax(span * v(ronin)) - vecmin(span * v(ronin) + (1 - span) * 10)
if covered gt 0.75
  echo "ron_ohm = $&ron"
end
echo "ron_range_v = $&covered"

let flipspan = (v(flipin) ge 0.45) * (v(flipin) le 1.25)
let flipresistance = (v(flipin) - v(flipout)) / i(vsenseflip)
let ronflip = vecmax(flipspan * flipresistance)
let shortresistance = (v(shortin) - v(shortout)) / i(vsenseshort)
let topresistance = (v(vcmiquiet) - v(topflip)) / i(vsensetop)
let flipnear = abs(v(flipin) - 0.85) le 0.002
let shortnear = abs(v(shortin) - 0.85) le 0.002
if mean(flipnear) gt 0 and mean(shortnear) gt 0
  let ronflipvcm = mean(flipnear * flipresistance) / mean(flipnear)
  let ronshortvcm = mean(shortnear * shortresistance) / mean(shortnear)
  let ronvcm = ronflipvcm
  if ronshortvcm gt ronvcm
    let ronvcm = ronshortvcm
  end
  echo "ron_vcm_ohm = $&ronvcm"
  echo "ron_flip_vcm_ohm = $&ronflipvcm"
  echo "ron_short_vcm_ohm = $&ronshortvcm"
end
echo "ron_flip_max_ohm = $&ronflip"
let rontop = vecmax(topresistance)
echo "ron_top_ohm = $&rontop"

* TRACKING DISTORTION
* Differential charge on the sampling capacitors at 70 ns of each period, after p1a
* has fallen and before p1 falls, for 64 periods from the fifth.
let sampled = v(botp) - v(topp) - v(botn) + v(topn)
let sampledhigh = v(highbotp) - v(hightopp) - v(highbotn) + v(hightopn)
linearize sampled sampledhigh
let samples = vector(64)
let sampleshigh = vector(64)
let index = 0
repeat 64
  let point = 700 + 1000 * (index + 4)
  let samples[index] = sampled[point]
  let sampleshigh[index] = sampledhigh[point]
  let index = index + 1
end
let n = vector(64)
let fundamental = 2 * sqrt(mean(samples * cos(2 * pi * 31 * n / 64))^2 + mean(samples * sin(2 * pi * 31 * n / 64))^2)
let third = 2 * sqrt(mean(samples * cos(2 * pi * 29 * n / 64))^2 + mean(samples * sin(2 * pi * 29 * n / 64))^2)
let fundamentalhigh = 2 * sqrt(mean(sampleshigh * cos(2 * pi * 31 * n / 64))^2 + mean(sampleshigh * sin(2 * pi * 31 * n / 64))^2)
let thirdhigh = 2 * sqrt(mean(sampleshigh * cos(2 * pi * 29 * n / 64))^2 + mean(sampleshigh * sin(2 * pi * 29 * n / 64))^2)
if fundamental gt 0.7 and fundamentalhigh gt 0.7
  let hd3 = db(third / fundamental)
  let hd3high = db(thirdhigh / fundamentalhigh)
  echo "hd3_dbc = $&hd3"
  echo "hd3_high_cm_dbc = $&hd3high"
end
echo "fundamental_peak_v = $&fundamental"
.endc
.end
