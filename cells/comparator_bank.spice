.subckt comparator_bank line foot tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 down0 down1 down2 up0_n up1_n up2_n vdd vss
* ratios from the bank dc fit at tt, 1.8 V, 27 C: T(i) = vdd (i + 29.5)/75
* end comparators carry switched fingers: down fingers lower the threshold, up fingers raise it,
* weighted by (i - 8)^2 so that one code of the bow trim moves T(1) and T(15) by about 0.2 LSB
x1 line foot tb1 s1 f1 vdd vss tiq_comparator wp=1.72 wn=9.83
xdown1_0 s1 line down0 f1 vss trim_down w=0.42 l=2
xdown1_1 s1 line down1 f1 vss trim_down w=0.42 l=1
xdown1_2 s1 line down2 f1 vss trim_down w=0.42 l=0.5
xup1_0 s1 line up0_n vdd trim_up w=0.42 l=2
xup1_1 s1 line up1_n vdd trim_up w=0.42 l=1
xup1_2 s1 line up2_n vdd trim_up w=0.42 l=0.5
x2 line foot tb2 s2 f2 vdd vss tiq_comparator wp=2.17 wn=7.83
xdown2_0 s2 line down0 f2 vss trim_down w=0.42 l=2
xdown2_1 s2 line down1 f2 vss trim_down w=0.42 l=1
xdown2_2 s2 line down2 f2 vss trim_down w=0.42 l=0.5
xup2_0 s2 line up0_n vdd trim_up w=0.42 l=2
xup2_1 s2 line up1_n vdd trim_up w=0.42 l=1
xup2_2 s2 line up2_n vdd trim_up w=0.42 l=0.5
x3 line foot tb3 s3 f3 vdd vss tiq_comparator wp=2.64 wn=6.24
xdown3_0 s3 line down0 f3 vss trim_down w=0.42 l=2
xdown3_1 s3 line down1 f3 vss trim_down w=0.42 l=1
xdown3_2 s3 line down2 f3 vss trim_down w=0.42 l=0.5
xup3_0 s3 line up0_n vdd trim_up w=0.42 l=2
xup3_1 s3 line up1_n vdd trim_up w=0.42 l=1
xup3_2 s3 line up2_n vdd trim_up w=0.42 l=0.5
x4 line foot tb4 s4 f4 vdd vss tiq_comparator wp=3.14 wn=4.97
x5 line foot tb5 s5 f5 vdd vss tiq_comparator wp=3.68 wn=3.96
x6 line foot tb6 s6 f6 vdd vss tiq_comparator wp=4.29 wn=3.15
x7 line foot tb7 s7 f7 vdd vss tiq_comparator wp=5.11 wn=2.51
x8 line foot tb8 s8 f8 vdd vss tiq_comparator wp=6.01 wn=2.0
x9 line foot tb9 s9 f9 vdd vss tiq_comparator wp=7.16 wn=1.59
x10 line foot tb10 s10 f10 vdd vss tiq_comparator wp=8.72 wn=1.27
x11 line foot tb11 s11 f11 vdd vss tiq_comparator wp=10.64 wn=1.01
x12 line foot tb12 s12 f12 vdd vss tiq_comparator wp=13.63 wn=0.81
x13 line foot tb13 s13 f13 vdd vss tiq_comparator wp=17.5 wn=0.64
xdown13_0 s13 line down0 f13 vss trim_down w=0.42 l=2
xdown13_1 s13 line down1 f13 vss trim_down w=0.42 l=1
xdown13_2 s13 line down2 f13 vss trim_down w=0.42 l=0.5
xup13_0 s13 line up0_n vdd trim_up w=0.42 l=2
xup13_1 s13 line up1_n vdd trim_up w=0.42 l=1
xup13_2 s13 line up2_n vdd trim_up w=0.42 l=0.5
x14 line foot tb14 s14 f14 vdd vss tiq_comparator wp=22.72 wn=0.51
xdown14_0 s14 line down0 f14 vss trim_down w=0.42 l=2
xdown14_1 s14 line down1 f14 vss trim_down w=0.42 l=1
xdown14_2 s14 line down2 f14 vss trim_down w=0.42 l=0.5
xup14_0 s14 line up0_n vdd trim_up w=0.42 l=2
xup14_1 s14 line up1_n vdd trim_up w=0.42 l=1
xup14_2 s14 line up2_n vdd trim_up w=0.42 l=0.5
x15 line foot tb15 s15 f15 vdd vss tiq_comparator wp=30.79 wn=0.42
xdown15_0 s15 line down0 f15 vss trim_down w=0.42 l=2
xdown15_1 s15 line down1 f15 vss trim_down w=0.42 l=1
xdown15_2 s15 line down2 f15 vss trim_down w=0.42 l=0.5
xup15_0 s15 line up0_n vdd trim_up w=0.42 l=2
xup15_1 s15 line up1_n vdd trim_up w=0.42 l=1
xup15_2 s15 line up2_n vdd trim_up w=0.42 l=0.5
.ends

.subckt tiq_comparator line foot tb s f vdd vss wp=6 wn=2
* first stage, stacked pairs: pfet at l=0.15 drifts least of the lengths tried and stays in
* strong inversion at mid-supply; nfet at l=0.5 keeps the crossbar current down
xp1 p1 line vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xp2 s line p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xn2 s line n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xn1 n1 line f vss sky130_fd_pr__nfet_01v8 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}

* footer
xf f foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage kept small so the first stage sees little load; with the line grounded in
* reset s sits at vdd, so out2 starts every decision low
xq1 q1 s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq2 out2 s q1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 out2 s m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm1 m1 s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverter, tb low when the line is above the threshold
xo1 tb out2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xo2 tb out2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt trim_down s line on f vss w=0.42 l=1
* stacked like the first stage, switched at its foot so that the line sees the same gate load on or off
xt2 s line t1 vss sky130_fd_pr__nfet_01v8 w={w} l={l} ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xt1 t1 line t0 vss sky130_fd_pr__nfet_01v8 w={w} l={l} ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xsw t0 on f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt trim_up s line on_n vdd w=0.42 l=1
xsw t0 on_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt1 t1 line t0 vdd sky130_fd_pr__pfet_01v8 w={w} l={l} ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xt2 s line t1 vdd sky130_fd_pr__pfet_01v8 w={w} l={l} ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
.ends
