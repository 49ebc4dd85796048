.subckt ota inp inn outp outn cmc fold_p fold_n ibias vbref vdd vss
* v(outp) - v(outn) = A (v(inp) - v(inn)): inp steers fold_n, inn steers fold_p
* Widths are written by python -m tubahold.size --gbw 150e6 --cl 2e-12, so a
* change of size goes into the sizer and not into these lines. The sizer is run
* above the 120 MHz of the gbw row because the 1.5-bit residue stage built on
* this OTA slews after its worst step at ss_cold and needs the extra tail current.

* BIAS REFERENCE
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; 20 uA at tt, gm/ID near 16
xmbp vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmdpc vbp vbpc vbpx vdd sky130_fd_pr__pfet_01v8 w=84.7 l=0.5 ad=24.563 as=24.563 pd=169.98 ps=169.98
xmdp vbpx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25.95 l=1 ad=7.5255 as=7.5255 pd=52.48 ps=52.48 ; the loads' density, drain held at their level by xmdpc

* SINK REFERENCE
* Both halves of this branch are cascoded like the signal path, so a balanced
* CMFB puts cmc within 6 mV of vbref from ss_cold to ff_hot. The branch carries
* four ibias, so vbref recovers within a phase from the charge that the CMFB's
* refresh capacitors bring while cmc comes off a rail.
xmrefp refx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=103.8 l=1 ad=30.102 as=30.102 pd=208.18 ps=208.18
xmrefpc vbref vbpc refx vdd sky130_fd_pr__pfet_01v8 w=338.85 l=0.5 ad=98.2665 as=98.2665 pd=678.28 ps=678.28
xmrefnc vbref vbnc refy vss sky130_fd_pr__nfet_01v8 w=147.25 l=1 ad=42.7025 as=42.7025 pd=295.08 ps=295.08
xmrefd refy vbref vss vss sky130_fd_pr__nfet_01v8 w=56.15 l=1.5 ad=16.2835 as=16.2835 pd=112.88 ps=112.88 ; four ibias at the sinks' density

* CASCODE BIAS
* Each diode carries two ibias, because the cascode gates put about 3.3 pF on
* vbnc and on vbpc, and at half an ibias these recovered too slowly from each
* hold step.
xmncp vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=51.9 l=1 ad=15.051 as=15.051 pd=104.38 ps=104.38
xmncd vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=0.5 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 ; folding nodes at 0.21 V at tt, 0.17 V at ss_cold, 0.28 V at ss_hot_rlow
xmpcn vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmpcd vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=46.75 l=2 ad=13.5575 as=13.5575 pd=94.08 ps=94.08 ; loads 0.21 V below vdd at tt, 0.16 V at ss_cold, 0.27 V at ss_hot_rlow

* TAIL
xmt1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=142.7 l=1 ad=41.383 as=41.383 pd=285.98 ps=285.98 ; 440 uA at tt in four, at the loads' density
xmt2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=142.7 l=1 ad=41.383 as=41.383 pd=285.98 ps=285.98
xmt3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=142.7 l=1 ad=41.383 as=41.383 pd=285.98 ps=285.98
xmt4 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=142.7 l=1 ad=41.383 as=41.383 pd=285.98 ps=285.98

* INPUT PAIR
xmip1 fold_n inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=72.3 l=0.5 ad=20.967 as=20.967 pd=145.18 ps=145.18 ; lvt fits the 0.5 V input common mode, gm/ID near 17 at ss_cold
xmip2 fold_n inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=72.3 l=0.5 ad=20.967 as=20.967 pd=145.18 ps=145.18
xmip3 fold_n inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=72.3 l=0.5 ad=20.967 as=20.967 pd=145.18 ps=145.18
xmip4 fold_n inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=72.3 l=0.5 ad=20.967 as=20.967 pd=145.18 ps=145.18
xmin1 fold_p inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=72.3 l=0.5 ad=20.967 as=20.967 pd=145.18 ps=145.18
xmin2 fold_p inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=72.3 l=0.5 ad=20.967 as=20.967 pd=145.18 ps=145.18
xmin3 fold_p inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=72.3 l=0.5 ad=20.967 as=20.967 pd=145.18 ps=145.18
xmin4 fold_p inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=72.3 l=0.5 ad=20.967 as=20.967 pd=145.18 ps=145.18

* FOLDING SINKS
* Half of each sink is steered by the CMFB on cmc, half sits on vbref. The cmc
* half is 1.025 times as wide, which leaves room for the trim DAC's mid-code
* current, so the output common mode lands on vcm.
xmsp1 fold_p vbref vss vss sky130_fd_pr__nfet_01v8 w=38.6 l=1.5 ad=11.194 as=11.194 pd=77.78 ps=77.78 ; 1.5 um for flicker noise, gm/gds near 35 at tt and at ss_hot_rlow
xmsp2 fold_p vbref vss vss sky130_fd_pr__nfet_01v8 w=38.6 l=1.5 ad=11.194 as=11.194 pd=77.78 ps=77.78
xmsp3 fold_p vbref vss vss sky130_fd_pr__nfet_01v8 w=38.6 l=1.5 ad=11.194 as=11.194 pd=77.78 ps=77.78
xmsp4 fold_p vbref vss vss sky130_fd_pr__nfet_01v8 w=38.6 l=1.5 ad=11.194 as=11.194 pd=77.78 ps=77.78
xmsp5 fold_p cmc vss vss sky130_fd_pr__nfet_01v8 w=39.55 l=1.5 ad=11.4695 as=11.4695 pd=79.68 ps=79.68 ; cmc half
xmsp6 fold_p cmc vss vss sky130_fd_pr__nfet_01v8 w=39.55 l=1.5 ad=11.4695 as=11.4695 pd=79.68 ps=79.68
xmsp7 fold_p cmc vss vss sky130_fd_pr__nfet_01v8 w=39.55 l=1.5 ad=11.4695 as=11.4695 pd=79.68 ps=79.68
xmsp8 fold_p cmc vss vss sky130_fd_pr__nfet_01v8 w=39.55 l=1.5 ad=11.4695 as=11.4695 pd=79.68 ps=79.68
xmsn1 fold_n vbref vss vss sky130_fd_pr__nfet_01v8 w=38.6 l=1.5 ad=11.194 as=11.194 pd=77.78 ps=77.78
xmsn2 fold_n vbref vss vss sky130_fd_pr__nfet_01v8 w=38.6 l=1.5 ad=11.194 as=11.194 pd=77.78 ps=77.78
xmsn3 fold_n vbref vss vss sky130_fd_pr__nfet_01v8 w=38.6 l=1.5 ad=11.194 as=11.194 pd=77.78 ps=77.78
xmsn4 fold_n vbref vss vss sky130_fd_pr__nfet_01v8 w=38.6 l=1.5 ad=11.194 as=11.194 pd=77.78 ps=77.78
xmsn5 fold_n cmc vss vss sky130_fd_pr__nfet_01v8 w=39.55 l=1.5 ad=11.4695 as=11.4695 pd=79.68 ps=79.68
xmsn6 fold_n cmc vss vss sky130_fd_pr__nfet_01v8 w=39.55 l=1.5 ad=11.4695 as=11.4695 pd=79.68 ps=79.68
xmsn7 fold_n cmc vss vss sky130_fd_pr__nfet_01v8 w=39.55 l=1.5 ad=11.4695 as=11.4695 pd=79.68 ps=79.68
xmsn8 fold_n cmc vss vss sky130_fd_pr__nfet_01v8 w=39.55 l=1.5 ad=11.4695 as=11.4695 pd=79.68 ps=79.68

* NMOS CASCODES
xmcp1 outp vbnc fold_p vss sky130_fd_pr__nfet_01v8 w=211.7 l=1 ad=61.393 as=61.393 pd=423.98 ps=423.98 ; 230 uA at tt in two, gm/ID 16 at ss_hot_rlow holds gm/gds near 40 at 0.45 V out
xmcp2 outp vbnc fold_p vss sky130_fd_pr__nfet_01v8 w=211.7 l=1 ad=61.393 as=61.393 pd=423.98 ps=423.98
xmcn1 outn vbnc fold_n vss sky130_fd_pr__nfet_01v8 w=211.7 l=1 ad=61.393 as=61.393 pd=423.98 ps=423.98
xmcn2 outn vbnc fold_n vss sky130_fd_pr__nfet_01v8 w=211.7 l=1 ad=61.393 as=61.393 pd=423.98 ps=423.98

* PMOS CASCODES
xmqp1 outp vbpc loadp vdd sky130_fd_pr__pfet_01v8 w=243.55 l=0.5 ad=70.6295 as=70.6295 pd=487.68 ps=487.68 ; 230 uA at tt in four, gm/ID 14 at ss_hot_rlow holds gm/gds near 40 at 1.25 V out
xmqp2 outp vbpc loadp vdd sky130_fd_pr__pfet_01v8 w=243.55 l=0.5 ad=70.6295 as=70.6295 pd=487.68 ps=487.68
xmqp3 outp vbpc loadp vdd sky130_fd_pr__pfet_01v8 w=243.55 l=0.5 ad=70.6295 as=70.6295 pd=487.68 ps=487.68
xmqp4 outp vbpc loadp vdd sky130_fd_pr__pfet_01v8 w=243.55 l=0.5 ad=70.6295 as=70.6295 pd=487.68 ps=487.68
xmqn1 outn vbpc loadn vdd sky130_fd_pr__pfet_01v8 w=243.55 l=0.5 ad=70.6295 as=70.6295 pd=487.68 ps=487.68
xmqn2 outn vbpc loadn vdd sky130_fd_pr__pfet_01v8 w=243.55 l=0.5 ad=70.6295 as=70.6295 pd=487.68 ps=487.68
xmqn3 outn vbpc loadn vdd sky130_fd_pr__pfet_01v8 w=243.55 l=0.5 ad=70.6295 as=70.6295 pd=487.68 ps=487.68
xmqn4 outn vbpc loadn vdd sky130_fd_pr__pfet_01v8 w=243.55 l=0.5 ad=70.6295 as=70.6295 pd=487.68 ps=487.68

* PMOS LOADS
xmlp1 loadp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=74.6 l=1 ad=21.634 as=21.634 pd=149.78 ps=149.78 ; 230 uA at tt in four, gm/ID 11 at tt and 8 at ss_hot_rlow
xmlp2 loadp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=74.6 l=1 ad=21.634 as=21.634 pd=149.78 ps=149.78
xmlp3 loadp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=74.6 l=1 ad=21.634 as=21.634 pd=149.78 ps=149.78
xmlp4 loadp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=74.6 l=1 ad=21.634 as=21.634 pd=149.78 ps=149.78
xmln1 loadn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=74.6 l=1 ad=21.634 as=21.634 pd=149.78 ps=149.78
xmln2 loadn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=74.6 l=1 ad=21.634 as=21.634 pd=149.78 ps=149.78
xmln3 loadn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=74.6 l=1 ad=21.634 as=21.634 pd=149.78 ps=149.78
xmln4 loadn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=74.6 l=1 ad=21.634 as=21.634 pd=149.78 ps=149.78
.ends
