.subckt cmfb outp outn cmc vcm vbref p1 p1b p2 p2b vdd vss
* Two refresh pairs take turns: pair A holds vcm - vbref from p1 and is placed
* across the sense capacitors in p2, pair B the other way round. The sense
* charge is refreshed twice a cycle, each time leaving Cs/(Cs + Cr) of its error,
* about 0.23.

* SENSE CAPACITORS
xcsp cmc outp sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9 ; 200 fF, top plate on cmc
xcsn cmc outn sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9

* REFRESH PAIR A
xcrp refcmcp refoutp sky130_fd_pr__cap_mim_m3_1 w=18 l=18 ; 659 fF, 3.3 times the sense capacitor
xcrn refcmcn refoutn sky130_fd_pr__cap_mim_m3_1 w=18 l=18
* CHARGE IN P1
xvcmpn refoutp p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt gates conduct at vcm on ss_cold, wide enough to share the 659 fF within a phase
xvcmpp refoutp p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xvcmnn refoutn p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvcmnp refoutn p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrefpn refcmcp p1 vbref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefpp refcmcp p1b vbref vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrefnn refcmcn p1 vbref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefnp refcmcn p1b vbref vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* SHARE IN P2
xoutpn refoutp p2 outp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutpp refoutp p2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoutnn refoutn p2 outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutnp refoutn p2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmcpn refcmcp p2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmcpp refcmcp p2b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmcnn refcmcn p2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmcnp refcmcn p2b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* REFRESH PAIR B
xcrpb refcmcpb refoutpb sky130_fd_pr__cap_mim_m3_1 w=18 l=18 ; same as pair A
xcrnb refcmcnb refoutnb sky130_fd_pr__cap_mim_m3_1 w=18 l=18
* CHARGE IN P2
xvcmpnb refoutpb p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvcmppb refoutpb p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xvcmnnb refoutnb p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvcmnpb refoutnb p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrefpnb refcmcpb p2 vbref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefppb refcmcpb p2b vbref vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrefnnb refcmcnb p2 vbref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefnpb refcmcnb p2b vbref vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* SHARE IN P1
xoutpnb refoutpb p1 outp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutppb refoutpb p1b outp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoutnnb refoutnb p1 outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutnpb refoutnb p1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmcpnb refcmcpb p1 cmc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmcppb refcmcpb p1b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmcnnb refcmcnb p1 cmc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmcnpb refcmcnb p1b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
