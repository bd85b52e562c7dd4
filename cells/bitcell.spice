.subckt bitcell word bl blb a b line vdd vss side=11
* storage: pull-up at l=0.3 so the access device wins a write at fs, 1.71 V
xpu1 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd1 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpu2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* access: never read through the bit lines, so no read-stability ratio applies
xax1 bl word q vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xax2 blb word qb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* product gates: a when q is 1, b when q is 0; 3/6 um keeps plate rc near 0.3 ns
xta_n a q plate vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xta_p a qb plate vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtb_n b qb plate vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtb_p b q plate vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* unit: 11 x 11 um gives cu = 249 fF; the half row passes side=7.734
xcu line plate sky130_fd_pr__cap_mim_m3_1 w={side} l={side}

* plate wiring: met3 bottom plate over field plus met1 strap, kit typical 12.6 aF/um2 and 0.108 fF/um
cplate plate vss {(side*side*0.0126 + 4*side*0.108 + 3)*1f}
.ends
