.subckt bias_array drive line vdd vss
* 0.5 cu to vdd in evaluate and 3.5 cu held at ground: with the line's measured parasitics
* (line bench at tt) this puts the neutral offset word near 97 and the line at 45 cu for gain code 0
xchi line hi sky130_fd_pr__cap_mim_m3_1 w=7.734 l=7.734
xclo line vss sky130_fd_pr__cap_mim_m3_1 w=20.71 l=20.71

* plate driver, two inverters from drive
xa1 nd drive vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa2 nd drive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb1 hi nd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb2 hi nd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* bottom plate parasitic of the driven unit
cphi hi vss 4.6f
.ends
