.subckt bias_array drive line vdd vss
* 0.5 cu driven to vdd in evaluate and 0.5 cu held at ground. It held 1.9 and 2.1 cu: every unit
* on the line lowers the largest span, and with the comparator bank's load gain code 0 reached
* 1.41x against the 1.56x that ff needs. The balanced pair leaves the mid-scale word where it was.
xchi line hi sky130_fd_pr__cap_mim_m3_1 w=7.734 l=7.734
xclo line vss sky130_fd_pr__cap_mim_m3_1 w=7.734 l=7.734

* plate driver, two inverters from drive
xa1 nd drive vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2 nd drive vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb1 hi nd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb2 hi nd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* bottom plate parasitic of the driven unit
cphi hi vss 4.6f
.ends
