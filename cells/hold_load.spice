.subckt hold_load outp outn vss
xclp outp vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 ; 4 pF, holds the input-referred noise to 146 uV at ss_hot_rlow, the worst case with cap low
xcln outn vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
.ends
