.subckt hold_load outp outn vss
xclp outp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF, kT/C of the OTA noise stays under budget at ff_hot with cap low
xcln outn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends
