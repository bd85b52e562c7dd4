.subckt bias_array drive line vdd vss
* 1.9 cu to vdd in evaluate and 2.1 cu held at ground: the comparator bank loads the line with
* about 8 cu to ground, which with 0.5 cu driven moved the calibrated offset word from 97 to 106 at
* tt and ran it past 127 at ff and fs; 1.4 cu more driven brings it back near 97
xchi line hi sky130_fd_pr__cap_mim_m3_1 w=15.16 l=15.16
xclo line vss sky130_fd_pr__cap_mim_m3_1 w=15.94 l=15.94

* plate driver, two inverters from drive
xa1 nd drive vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2 nd drive vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1 hi nd vdd vdd sky130_fd_pr__pfet_01v8 w=11.4 l=0.15 ad=3.31 as=3.31 pd=23.38 ps=23.38 $ scaled with the plate from 3 um at 0.5 cu
xb2 hi nd vss vss sky130_fd_pr__nfet_01v8 w=5.7 l=0.15 ad=1.65 as=1.65 pd=11.98 ps=11.98

* bottom plate parasitic of the driven unit
cphi hi vss 17.5f
.ends
