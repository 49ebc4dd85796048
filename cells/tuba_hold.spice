.subckt tuba_hold vdd vss inp inn outp outn vcm clk trim4 trim3 trim2 trim1 trim0
* CLOCKS AND BIAS
xclocks clk p1 p1b p1a p1ab p2 p2b vdd vss clockgen
xbias vcm vcmi ibias vdd vss bias

* INPUT SWITCHES
xinp inp botp p1 p1b vdd vss bootstrap_switch
xinn inn botn p1 p1b vdd vss bootstrap_switch

* TOP-PLATE, FLIP AND OUTPUT-SHORT SWITCHES
xswitches topp topn botp botn outp outn vcmi p1 p1b p1a p1ab p2 p2b vdd vss switches

* OTA, CMFB AND SAMPLING CAPACITORS
xcore topp topn botp botn outp outn vcm ibias fold_p fold_n p1 p1b p2 p2b vdd vss core

* HOLD LOAD
xhold outp outn vss hold_load

* OFFSET TRIM
xtrim vcm trim4 trim3 trim2 trim1 trim0 fold_p fold_n vdd vss trim_dac

* ESTIMATED WIRE LOADS
* The core's own wiring, its top plates and the MIM plates' capacitance to
* substrate come from its extraction. These stand for the routes between the cells.
cw_inp inp vss 30f ; pin to the input switch
cw_inn inn vss 30f
cw_botp botp vss 50f ; input and flip switches to the core's bottom-plate pin
cw_botn botn vss 50f
cw_outp outp vss 50f ; core to the flip switch, the output short and the pin
cw_outn outn vss 50f
cw_foldp fold_p vss 20f ; trim DAC to the core
cw_foldn fold_n vss 20f
cw_vcmi vcmi vss 20f ; bias to the top-plate switches
cw_ibias ibias vss 20f ; bias to the core
cw_p1 p1 vss 40f ; clock generator to the switches and the CMFB
cw_p1b p1b vss 40f
cw_p1a p1a vss 30f
cw_p1ab p1ab vss 30f
cw_p2 p2 vss 40f
cw_p2b p2b vss 40f
.ends
