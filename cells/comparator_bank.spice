.subckt comparator_bank line foot tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 vdd vss
* widths from the bank dc fit at tt, 1.8 V, 27 C: T(i) = vdd (i + 29.5)/75 within 0.25 mV;
* the pfet/nfet ratio steps by e^0.455 per comparator, split as sqrt between the two sides
xc1 line foot tb1 vdd vss tiq_comparator wp=1.72 wn=9.83
xc2 line foot tb2 vdd vss tiq_comparator wp=2.17 wn=7.83
xc3 line foot tb3 vdd vss tiq_comparator wp=2.64 wn=6.24
xc4 line foot tb4 vdd vss tiq_comparator wp=3.14 wn=4.97
xc5 line foot tb5 vdd vss tiq_comparator wp=3.68 wn=3.96
xc6 line foot tb6 vdd vss tiq_comparator wp=4.29 wn=3.15
xc7 line foot tb7 vdd vss tiq_comparator wp=5.11 wn=2.51
xc8 line foot tb8 vdd vss tiq_comparator wp=6.01 wn=2.00
xc9 line foot tb9 vdd vss tiq_comparator wp=7.16 wn=1.59
xc10 line foot tb10 vdd vss tiq_comparator wp=8.72 wn=1.27
xc11 line foot tb11 vdd vss tiq_comparator wp=10.64 wn=1.01
xc12 line foot tb12 vdd vss tiq_comparator wp=13.63 wn=0.81
xc13 line foot tb13 vdd vss tiq_comparator wp=17.50 wn=0.64
xc14 line foot tb14 vdd vss tiq_comparator wp=22.72 wn=0.51
xc15 line foot tb15 vdd vss tiq_comparator wp=30.79 wn=0.42
.ends

.subckt tiq_comparator line foot tb vdd vss wp=6 wn=2
* first stage, stacked pairs: pfet at l=0.15 drifts least of the lengths tried and stays in
* strong inversion at mid-supply; nfet at l=0.5 keeps the crossbar current near 20 uA
xp1 p1 line vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xp2 out1 line p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xn2 out1 line n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xn1 n1 line nf vss sky130_fd_pr__nfet_01v8 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}

* footer: 4 um keeps its drop under 3 mV at the stage's peak current
xf nf foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage kept small so the first stage sees little load; with the line grounded in
* reset out1 sits at vdd, so out2 starts every decision low
xq1 q1 out1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq2 out2 out1 q1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 out2 out1 m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm1 m1 out1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverter, tb low when the line is above the threshold
xo1 tb out2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xo2 tb out2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
