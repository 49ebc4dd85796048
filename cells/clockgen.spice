.subckt clockgen clk p1 p1b p1a p1ab p2 p2b vdd vss
* INPUT BUFFER
xpadn clkn clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; feeds the sampling NOR and the hold delay, clkn 105 ps after clk at ss_cold
xpadp clkn clk vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* SAMPLING EDGE
* p1a falls through the input buffer, this NOR and the p1a drivers only, because
* every picosecond of delay on vdd moves the sampling instant with the supply.
* enb holds p1a low until p2 has fallen.
xsampna p1a_in clkn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the sampling edge, 75 ps at ss_cold
xsampnb p1a_in enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holder only, no edge of p1a passes it
xsamppa sampmid clkn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; series pair, wins against the p1a keeper through the pass gate at every corner
xsamppb p1a_in enb sampmid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* HOLD DELAY
* p2 falls 1.8 to 2.9 ns after clk rises, so the held output is still valid when
* the next stage samples. A poly resistor into gate capacitance spreads less
* over the corners than an inverter chain. The NAND passes the fall of clk at once,
* so only the end of hold is delayed.
xdrvn clkr clkn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvp clkr clkn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrin clkr clkrc vss sky130_fd_pr__res_high_po w=0.35 l=25 ; 26 kohm at tt
xcinn vss clkrc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; loads the falling edge
xcinp vdd clkrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; loads the rising edge
xin1na clkb clkrc in1s vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; series pair, as strong as the 0.84 um inverter it replaced, p2 falls 2.74 ns after clk at ss_cold
xin1nb in1s clkr vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xin1pa clkb clkrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin1pb clkb clkr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xin1pa, clkb rises within 200 ps of clk falling at ss_cold
xin2n clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin2p clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* P2 LATCH
* p2 waits for p1 at its switch gates.
xset2na p2d0 clkd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xset2nb p2d0 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xset2pa set2s clkd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair, wide to match the NMOS pull-down
xset2pb p2d0 p1 set2s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* P2 DELAY
* The input switches' boosted gates come down 0.6 to 1.4 ns after p1 falls at
* the pin, so the rise of p2 is held back until they are off. Only the rising edge
* is slow, because a late fall of p2 delays p1 and shortens the reset before each
* sample.
xdl2an p2d1 p2d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long L, slow on the rise of p2 only
xdl2ap p2d1 p2d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdl2bn p2d2 p2d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdl2bp p2d2 p2d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long L, slow on the rise of p2 only
xdl2cn p2d3 p2d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdl2cp p2d3 p2d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.62 l=0.45 ad=0.1798 as=0.1798 pd=1.82 ps=1.82
xdl2dn p2d4 p2d3 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdl2dp p2d4 p2d3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58

* P1 ENABLE
* enb falls a gap after p2 has fallen at its switch gates. Only this edge is slow.
xen1n en1 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen1p en1 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long L, p1a rises 800 ps after p2 falls at ff_cold
xen2n en2 en1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long L, as xen1p
xen2p en2 en1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen3n en3 en2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen3p en3 en2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen4n enb en3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the 8 um series pair of the NOR
xen4p enb en3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* P1 FROM P1A
* p1 follows p1a at its own pin through one inverter and the p1 drivers, so p1
* always opens after the top plates.
xadvn p1n p1a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; wins against the p1 keeper through the pass gate at every corner
xadvp p1n p1a vdd vdd sky130_fd_pr__pfet_01v8 w=7.75 l=0.15 ad=2.2475 as=2.2475 pd=16.08 ps=16.08 ; sets the advance through its threshold on the fall of p1a, 163 ps at ff_cold to 286 ps at ss_cold

* P1 DRIVERS
* Each phase and its complement leave one node through paths of equal delay,
* so the transmission gates see both edges within a few tens of ps.
xp1in p1x p1n vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
xp1ip p1x p1n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp1tn p1y vdd p1n vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 ; always-on pass gate, one inverter delay
xp1tp p1y vss p1n vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp1kxn p1y p1x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; weak cross-coupled pair pulls x and y into step
xp1kxp p1y p1x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1kyn p1x p1y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1kyp p1x p1y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1dtn p1b p1x vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; about 300 fF, edges of 180 ps or less at every corner
xp1dtp p1b p1x vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp1dcn p1 p1y vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp1dcp p1 p1y vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58

* P2 DRIVERS
xp2in p2x p2d4 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xp2ip p2x p2d4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2tn p2y vdd p2d4 vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xp2tp p2y vss p2d4 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2kxn p2y p2x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2kxp p2y p2x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2kyn p2x p2y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2kyp p2x p2y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2dtn p2 p2x vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; same as the p1 drivers
xp2dtp p2 p2x vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp2dcn p2b p2y vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2dcp p2b p2y vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58

* P1A DRIVERS
* p1a_in has the level of p1a, so the inverting branch drives p1a and the
* pass-gate branch drives p1ab.
xp1ain p1a_x p1a_in vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
xp1aip p1a_x p1a_in vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp1atn p1a_y vdd p1a_in vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
xp1atp p1a_y vss p1a_in vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp1akxn p1a_y p1a_x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1akxp p1a_y p1a_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1akyn p1a_x p1a_y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1akyp p1a_x p1a_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1adcn p1a p1a_x vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; wider than xp1dcn, the top-plate switches load p1a more than the p1 gates
xp1adcp p1a p1a_x vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp1adtn p1ab p1a_y vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp1adtp p1ab p1a_y vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
.ends
