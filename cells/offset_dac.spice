.subckt offset_dac o6 o5 o4 o3 o2 o1 o0 ohalf drive line vdd vss
* binary elements of 0.15 cu x 2^j (cu = 11 x 11 um); element side = sqrt(2^j x 18.65 um2) - 0.15
xc0 line p0 sky130_fd_pr__cap_mim_m3_1 w=4.168 l=4.168
xc1 line p1 sky130_fd_pr__cap_mim_m3_1 w=5.957 l=5.957
xc2 line p2 sky130_fd_pr__cap_mim_m3_1 w=8.487 l=8.487
xc3 line p3 sky130_fd_pr__cap_mim_m3_1 w=12.064 l=12.064
xc4 line p4 sky130_fd_pr__cap_mim_m3_1 w=17.124 l=17.124
xc5 line p5 sky130_fd_pr__cap_mim_m3_1 w=24.279 l=24.279
xc6 line p6 sky130_fd_pr__cap_mim_m3_1 w=34.398 l=34.398
* 0.075 cu half step, high once calibration is done, centres the truncating search
xch line ph sky130_fd_pr__cap_mim_m3_1 w=2.903 l=2.903

* plate drivers: final pfet about 24 um per pF of plate for a 0.25 ns time constant
x0 drive o0 p0 vdd vss offset_dac_driver s=0.9
x1 drive o1 p1 vdd vss offset_dac_driver s=1.8
x2 drive o2 p2 vdd vss offset_dac_driver s=3.6
x3 drive o3 p3 vdd vss offset_dac_driver s=7.2
x4 drive o4 p4 vdd vss offset_dac_driver s=14.3
x5 drive o5 p5 vdd vss offset_dac_driver s=28.6
x6 drive o6 p6 vdd vss offset_dac_driver s=57
xh drive ohalf ph vdd vss offset_dac_driver s=0.84

* bottom plate parasitics, met3 over field at the kit's typical 12.6 aF/um2 and 0.108 fF/um
cp0 p0 vss 2.5f
cp1 p1 vss 3.5f
cp2 p2 vss 5.1f
cp3 p3 vss 7.6f
cp4 p4 vss 11.7f
cp5 p5 vss 18.5f
cp6 p6 vss 30.4f
cph ph vss 1.9f
.ends

.subckt offset_dac_driver drive bit plate vdd vss s=1
* nand, then a taper of three inverters ending in the plate driver
xa1 na drive vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa2 na bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa3 na drive ma vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa4 ma bit vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb1 nb na vdd vdd sky130_fd_pr__pfet_01v8 w={max(0.84,s/16)} l=0.15 ad={max(0.84,s/16)*0.29} as={max(0.84,s/16)*0.29} pd={2*max(0.84,s/16)+0.58} ps={2*max(0.84,s/16)+0.58}
xb2 nb na vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,s/32)} l=0.15 ad={max(0.42,s/32)*0.29} as={max(0.42,s/32)*0.29} pd={2*max(0.42,s/32)+0.58} ps={2*max(0.42,s/32)+0.58}
xc1 nc nb vdd vdd sky130_fd_pr__pfet_01v8 w={max(0.84,s/4)} l=0.15 ad={max(0.84,s/4)*0.29} as={max(0.84,s/4)*0.29} pd={2*max(0.84,s/4)+0.58} ps={2*max(0.84,s/4)+0.58}
xc2 nc nb vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,s/8)} l=0.15 ad={max(0.42,s/8)*0.29} as={max(0.42,s/8)*0.29} pd={2*max(0.42,s/8)+0.58} ps={2*max(0.42,s/8)+0.58}
xd1 plate nc vdd vdd sky130_fd_pr__pfet_01v8 w={s} l=0.15 ad={s*0.29} as={s*0.29} pd={2*s+0.58} ps={2*s+0.58}
xd2 plate nc vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,s/2)} l=0.15 ad={max(0.42,s/2)*0.29} as={max(0.42,s/2)*0.29} pd={2*max(0.42,s/2)+0.58} ps={2*max(0.42,s/2)+0.58}
.ends
