.subckt reset_switch rst line vss
* 40 um clears up to 41 pF of line (gain code 31) to under 0.1 mV within the 25 ns reset
xm1 line rst vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2 line rst vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends
