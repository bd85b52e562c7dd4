.subckt bias_array drive line vdd vss
* 1.35 cu to vdd in evaluate and 3.0 cu held at ground; with the offset word at 87 and the
* gain word at 8 this puts 30 cu of 75 on vdd, so 7.5 products sit at vdd/2
xchi line hi sky130_fd_pr__cap_mim_m3_1 w=12.804 l=12.804
xclo line vss sky130_fd_pr__cap_mim_m3_1 w=19.162 l=19.162

* plate driver, two inverters from drive
xa1 nd drive vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2 nd drive vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1 hi nd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb2 hi nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bottom plate parasitic of the driven unit
cphi hi vss 8.1f
.ends
