.subckt ota inp inn outp outn cmc fold_p fold_n ibias vbref vdd vss
* v(outp) - v(outn) = A (v(inp) - v(inn)): inp steers fold_n, inn steers fold_p

* BIAS REFERENCE
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 20 uA, two sink units
xmbp vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmdpc vbp vbpc vbpx vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmdp vbpx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; two load units at the load drain voltage

* SINK REFERENCE
* Both halves of this branch are cascoded like the signal path, so a balanced
* CMFB puts cmc within a few millivolts of vbref.
xmrefp refx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrefpc vbref vbpc refx vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrefnc vbref vbnc refy vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmrefd refy vbref vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; one sink unit

* CASCODE BIAS
xmncp vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmncd vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.7 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak diode, folding nodes near 0.25 V
xmpcn vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpcd vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; weak diode, loads near 0.22 V

* TAIL
xmt1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 ; 300 uA in four
xmt2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
xmt3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
xmt4 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58

* INPUT PAIR
xmip1 fold_n inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=55 l=0.5 ad=15.95 as=15.95 pd=110.58 ps=110.58 ; lvt fits the 0.5 V input common mode
xmip2 fold_n inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=55 l=0.5 ad=15.95 as=15.95 pd=110.58 ps=110.58
xmip3 fold_n inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=55 l=0.5 ad=15.95 as=15.95 pd=110.58 ps=110.58
xmip4 fold_n inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=55 l=0.5 ad=15.95 as=15.95 pd=110.58 ps=110.58
xmin1 fold_p inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=55 l=0.5 ad=15.95 as=15.95 pd=110.58 ps=110.58
xmin2 fold_p inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=55 l=0.5 ad=15.95 as=15.95 pd=110.58 ps=110.58
xmin3 fold_p inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=55 l=0.5 ad=15.95 as=15.95 pd=110.58 ps=110.58
xmin4 fold_p inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=55 l=0.5 ad=15.95 as=15.95 pd=110.58 ps=110.58

* FOLDING SINKS
* Half of each sink is steered by the CMFB on cmc, half sits on vbref. The cmc
* half is narrower, so cmc balances at vbref with the trim DAC's mid-code current
* in the folding nodes and the output common mode lands on vcm.
xmsp1 fold_p vbref vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=1.5 ad=6.525 as=6.525 pd=45.58 ps=45.58 ; 1.5 um keeps gm/ID near 10, since the sinks set most of the hold noise
xmsp2 fold_p vbref vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=1.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xmsp3 fold_p vbref vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=1.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xmsp4 fold_p vbref vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=1.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xmsp5 fold_p cmc vss vss sky130_fd_pr__nfet_01v8 w=19.5 l=1.5 ad=5.655 as=5.655 pd=39.58 ps=39.58 ; narrower than the vbref half to make room for the trim current at code 16
xmsp6 fold_p cmc vss vss sky130_fd_pr__nfet_01v8 w=19.5 l=1.5 ad=5.655 as=5.655 pd=39.58 ps=39.58
xmsp7 fold_p cmc vss vss sky130_fd_pr__nfet_01v8 w=19.5 l=1.5 ad=5.655 as=5.655 pd=39.58 ps=39.58
xmsp8 fold_p cmc vss vss sky130_fd_pr__nfet_01v8 w=19.5 l=1.5 ad=5.655 as=5.655 pd=39.58 ps=39.58
xmsn1 fold_n vbref vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=1.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xmsn2 fold_n vbref vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=1.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xmsn3 fold_n vbref vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=1.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xmsn4 fold_n vbref vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=1.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xmsn5 fold_n cmc vss vss sky130_fd_pr__nfet_01v8 w=19.5 l=1.5 ad=5.655 as=5.655 pd=39.58 ps=39.58
xmsn6 fold_n cmc vss vss sky130_fd_pr__nfet_01v8 w=19.5 l=1.5 ad=5.655 as=5.655 pd=39.58 ps=39.58
xmsn7 fold_n cmc vss vss sky130_fd_pr__nfet_01v8 w=19.5 l=1.5 ad=5.655 as=5.655 pd=39.58 ps=39.58
xmsn8 fold_n cmc vss vss sky130_fd_pr__nfet_01v8 w=19.5 l=1.5 ad=5.655 as=5.655 pd=39.58 ps=39.58

* NMOS CASCODES
xmcp1 outp vbnc fold_p vss sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; 160 uA in two, long for output resistance
xmcp2 outp vbnc fold_p vss sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmcn1 outn vbnc fold_n vss sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmcn2 outn vbnc fold_n vss sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* PMOS CASCODES
xmqp1 outp vbpc loadp vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 160 uA in four
xmqp2 outp vbpc loadp vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmqp3 outp vbpc loadp vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmqp4 outp vbpc loadp vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmqn1 outn vbpc loadn vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmqn2 outn vbpc loadn vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmqn3 outn vbpc loadn vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmqn4 outn vbpc loadn vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* PMOS LOADS
xmlp1 loadp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; 160 uA in four, gm/ID near 12
xmlp2 loadp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmlp3 loadp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmlp4 loadp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmln1 loadn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmln2 loadn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmln3 loadn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmln4 loadn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58

* HOLD LOAD
xclp outp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF hold load: kT/C of the OTA noise stays under budget at ff_hot with cap low
xcln outn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends
