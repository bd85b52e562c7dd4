.subckt gain_dac g4 g3 g2 g1 g0 ghalf gquarter drive rst line vdd vss
* group j is 3.9 cu x 2^j split in two: an on group takes one part to vdd and holds the other
* at ground, and an off group floats both plates in evaluate, released on rst so that they
* follow the whole rise of the line. The grounded part is 5.7% larger because floating plates
* keep a few percent of their capacitance on the line; with equal parts mid-scale fell by
* 11 offset codes from gain code 0 to 31 (line bench, tt).
xh0 line h0 sky130_fd_pr__cap_mim_m3_1 w=15.42 l=15.42
xl0 line l0 sky130_fd_pr__cap_mim_m3_1 w=15.856 l=15.856
xh1 line h1 sky130_fd_pr__cap_mim_m3_1 w=21.869 l=21.869
xl1 line l1 sky130_fd_pr__cap_mim_m3_1 w=22.486 l=22.486
xh2 line h2 sky130_fd_pr__cap_mim_m3_1 w=30.99 l=30.99
xl2 line l2 sky130_fd_pr__cap_mim_m3_1 w=31.862 l=31.862
xh3 line h3 sky130_fd_pr__cap_mim_m3_1 w=43.889 l=43.889
xl3 line l3 sky130_fd_pr__cap_mim_m3_1 w=45.122 l=45.122
xh4 line h4 sky130_fd_pr__cap_mim_m3_1 w=62.131 l=62.131
xl4 line l4 sky130_fd_pr__cap_mim_m3_1 w=63.875 l=63.875
* half-step group, the last bit of the gain search, and quarter-step group, on before the last
* offset pass to centre what the search leaves: at gain code 0 one code is 8.6% of the line, which
* left T(14) up to half an LSB off at ff
xhh line hh sky130_fd_pr__cap_mim_m3_1 w=10.86 l=10.86
xlh line lh sky130_fd_pr__cap_mim_m3_1 w=11.168 l=11.168
xhq line hq sky130_fd_pr__cap_mim_m3_1 w=7.68 l=7.68
xlq line lq sky130_fd_pr__cap_mim_m3_1 w=7.897 l=7.897

* plate drivers, 24 um of pfet per pF on the high half, 10 um of nfet per pF on the low half
xdh0 drive g0 h0 rst vdd vss gain_dac_high s=11.6
xdl0 drive g0 l0 rst vdd vss gain_dac_low s=4.8
xdh1 drive g1 h1 rst vdd vss gain_dac_high s=23.3
xdl1 drive g1 l1 rst vdd vss gain_dac_low s=9.7
xdh2 drive g2 h2 rst vdd vss gain_dac_high s=46.5
xdl2 drive g2 l2 rst vdd vss gain_dac_low s=19.4
xdh3 drive g3 h3 rst vdd vss gain_dac_high s=93
xdl3 drive g3 l3 rst vdd vss gain_dac_low s=38.8
xdh4 drive g4 h4 rst vdd vss gain_dac_high s=186
xdl4 drive g4 l4 rst vdd vss gain_dac_low s=77.6
xdhh drive ghalf hh rst vdd vss gain_dac_high s=5.8
xdlh drive ghalf lh rst vdd vss gain_dac_low s=2.4
xdhq drive gquarter hq rst vdd vss gain_dac_high s=2.9
xdlq drive gquarter lq rst vdd vss gain_dac_low s=1.2

* bottom plate parasitics, met3 over field at the kit's typical 12.6 aF/um2 and 0.108 fF/um
cph0 h0 vss 10.2f
cpl0 l0 vss 10.2f
cph1 h1 vss 16f
cpl1 l1 vss 16f
cph2 h2 vss 26f
cpl2 l2 vss 26f
cph3 h3 vss 43.7f
cpl3 l3 vss 43.7f
cph4 h4 vss 76f
cpl4 l4 vss 76f
cphh hh vss 6.7f
cplh lh vss 6.7f
cphq hq vss 4.1f
cplq lq vss 4.1f
.ends

.subckt gain_dac_high drive on plate rst vdd vss s=10
* pull-up: nand then two inverters onto the pfet gate
xa1 na drive vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa2 na on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa3 na drive ma vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa4 ma on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb1 nb na vdd vdd sky130_fd_pr__pfet_01v8 w={max(0.84,s/16)} l=0.15 ad={max(0.84,s/16)*0.29} as={max(0.84,s/16)*0.29} pd={2*max(0.84,s/16)+0.58} ps={2*max(0.84,s/16)+0.58}
xb2 nb na vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,s/32)} l=0.15 ad={max(0.42,s/32)*0.29} as={max(0.42,s/32)*0.29} pd={2*max(0.42,s/32)+0.58} ps={2*max(0.42,s/32)+0.58}
xc1 pg nb vdd vdd sky130_fd_pr__pfet_01v8 w={max(0.84,s/4)} l=0.15 ad={max(0.84,s/4)*0.29} as={max(0.84,s/4)*0.29} pd={2*max(0.84,s/4)+0.58} ps={2*max(0.84,s/4)+0.58}
xc2 pg nb vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,s/8)} l=0.15 ad={max(0.42,s/8)*0.29} as={max(0.42,s/8)*0.29} pd={2*max(0.42,s/8)+0.58} ps={2*max(0.42,s/8)+0.58}
xd1 plate pg vdd vdd sky130_fd_pr__pfet_01v8 w={s} l=0.15 ad={s*0.29} as={s*0.29} pd={2*s+0.58} ps={2*s+0.58}

* pull-down while rst is high, through two inverters
xe1 r1 rst vdd vdd sky130_fd_pr__pfet_01v8 w={max(0.84,s/32)} l=0.15 ad={max(0.84,s/32)*0.29} as={max(0.84,s/32)*0.29} pd={2*max(0.84,s/32)+0.58} ps={2*max(0.84,s/32)+0.58}
xe2 r1 rst vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,s/64)} l=0.15 ad={max(0.42,s/64)*0.29} as={max(0.42,s/64)*0.29} pd={2*max(0.42,s/64)+0.58} ps={2*max(0.42,s/64)+0.58}
xg1 ng r1 vdd vdd sky130_fd_pr__pfet_01v8 w={max(0.84,s/8)} l=0.15 ad={max(0.84,s/8)*0.29} as={max(0.84,s/8)*0.29} pd={2*max(0.84,s/8)+0.58} ps={2*max(0.84,s/8)+0.58}
xg2 ng r1 vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,s/16)} l=0.15 ad={max(0.42,s/16)*0.29} as={max(0.42,s/16)*0.29} pd={2*max(0.42,s/16)+0.58} ps={2*max(0.42,s/16)+0.58}
xd2 plate ng vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,s/4)} l=0.15 ad={max(0.42,s/4)*0.29} as={max(0.42,s/4)*0.29} pd={2*max(0.42,s/4)+0.58} ps={2*max(0.42,s/4)+0.58}
.ends

.subckt gain_dac_low drive on plate rst vdd vss s=4
* held low while rst is high or the group is on; floats in evaluate while off
xa1 na rst ma vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xa2 ma on vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xa3 na rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa4 na on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* taper to the pull-down gate, which must turn off within the gap after rst falls
xb1 nb na vdd vdd sky130_fd_pr__pfet_01v8 w={max(0.84,s/32)} l=0.15 ad={max(0.84,s/32)*0.29} as={max(0.84,s/32)*0.29} pd={2*max(0.84,s/32)+0.58} ps={2*max(0.84,s/32)+0.58}
xb2 nb na vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,s/64)} l=0.15 ad={max(0.42,s/64)*0.29} as={max(0.42,s/64)*0.29} pd={2*max(0.42,s/64)+0.58} ps={2*max(0.42,s/64)+0.58}
xc1 nc nb vdd vdd sky130_fd_pr__pfet_01v8 w={max(0.84,s/8)} l=0.15 ad={max(0.84,s/8)*0.29} as={max(0.84,s/8)*0.29} pd={2*max(0.84,s/8)+0.58} ps={2*max(0.84,s/8)+0.58}
xc2 nc nb vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,s/16)} l=0.15 ad={max(0.42,s/16)*0.29} as={max(0.42,s/16)*0.29} pd={2*max(0.42,s/16)+0.58} ps={2*max(0.42,s/16)+0.58}
xe1 ng nc vdd vdd sky130_fd_pr__pfet_01v8 w={max(0.84,s/2)} l=0.15 ad={max(0.84,s/2)*0.29} as={max(0.84,s/2)*0.29} pd={2*max(0.84,s/2)+0.58} ps={2*max(0.84,s/2)+0.58}
xe2 ng nc vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,s/4)} l=0.15 ad={max(0.42,s/4)*0.29} as={max(0.42,s/4)*0.29} pd={2*max(0.42,s/4)+0.58} ps={2*max(0.42,s/4)+0.58}
xd2 plate ng vss vss sky130_fd_pr__nfet_01v8 w={s} l=0.15 ad={s*0.29} as={s*0.29} pd={2*s+0.58} ps={2*s+0.58}
.ends
