.subckt comparator_bank line foot pre settle latch tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 bow0 bow1 bow2 bow3 vdd vss
* pfet/nfet ratios fitted at tt, 1.8 V, 27 C to T(i) = vdd (i + 29.5)/75 with the bow code at 3;
* widths twice the first cut, so that the spread of each switching point halves in area. The pfet
* widths were fitted again with the devices written as drawn (tools/bank_study.py fit, within
* 0.06 mV): with one wide device each, the drawn points lay 0.8 to 8.1 mV above T(i)
* fingers (fp, fn): at most 6 um each, as the slot allows. The split moves how a switching point
* drifts from tt, because the kit's models depend on a finger's width, so comparator 5 folds as
* comparator 6 does, its nfet cut to the 6 um of one finger. Folded two ways, with 3.2 um nfet
* fingers, its code 5 was 0.55 LSB wide at ss, -40 C while tt stayed exact.
* bow fingers: binary nfet fingers on comparators 1-4 and 12-15, their units in proportion to the
* bow measured at ss, ff and sf after calibration; code 3 is neutral, so that removing fingers
* raises the ends at ff

* equalizer phase: pre held about 3 ns longer, so that the second stage, still shorted to s,
* takes up the first stage's kick when header and footer turn on. Released with them, s ran
* 0.2 V the wrong way at ss, -40 C and comparator 1 took 19 ns rather than 6 to decide. Two
* long-channel inverters set the delay on local nodes and two plain ones drive the buses; drawn,
* the buses hold about 50 fF each, and driven by the slow pair they released eq after the latch.
xeq_delay1_n eq_delay1 pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeq_delay1_p eq_delay1 pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeq_delay2_n eq_slow eq_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeq_delay2_p eq_slow eq_delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeq_n_n eq_n eq_slow vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xeq_n_p eq_n eq_slow vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xeq_n eq eq_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xeq_p eq eq_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* settling phase, from the evaluate edge until the footer turns on; inverted once for the keepers
xsettle_n settle_n settle vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsettle_p settle_n settle vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch phase, inverted once for the latch headers
xlatch_n latch_n latch vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlatch_p latch_n latch vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparators
x1 line foot pre settle settle_n eq eq_n latch latch_n tb1 s1 f1 vdd vss tiq_comparator wp=3.34 wn=10.35 fp=1 fn=2
xbow1_0 s1 line bow0 f1 settle vss bow_finger w=1.49 l=0.50
xbow1_1 s1 line bow1 f1 settle vss bow_finger w=2.98 l=0.50
xbow1_2 s1 line bow2 f1 settle vss bow_finger w=5.97 l=0.50
xbow1_3 s1 line bow3 f1 settle vss bow_finger w=11.93 l=0.50

x2 line foot pre settle settle_n eq eq_n latch latch_n tb2 s2 f2 vdd vss tiq_comparator wp=4.06 wn=8.48 fp=1 fn=2
xbow2_0 s2 line bow0 f2 settle vss bow_finger w=1.16 l=0.50
xbow2_1 s2 line bow1 f2 settle vss bow_finger w=2.31 l=0.50
xbow2_2 s2 line bow2 f2 settle vss bow_finger w=4.62 l=0.50
xbow2_3 s2 line bow3 f2 settle vss bow_finger w=9.24 l=0.50

x3 line foot pre settle settle_n eq eq_n latch latch_n tb3 s3 f3 vdd vss tiq_comparator wp=4.93 wn=7.56 fp=1 fn=2
xbow3_0 s3 line bow0 f3 settle vss bow_finger w=0.69 l=0.50
xbow3_1 s3 line bow1 f3 settle vss bow_finger w=1.38 l=0.50
xbow3_2 s3 line bow2 f3 settle vss bow_finger w=2.76 l=0.50
xbow3_3 s3 line bow3 f3 settle vss bow_finger w=5.53 l=0.50

x4 line foot pre settle settle_n eq eq_n latch latch_n tb4 s4 f4 vdd vss tiq_comparator wp=5.95 wn=6.78 fp=1 fn=2
xbow4_0 s4 line bow0 f4 settle vss bow_finger w=0.42 l=0.57
xbow4_1 s4 line bow1 f4 settle vss bow_finger w=0.73 l=0.50
xbow4_2 s4 line bow2 f4 settle vss bow_finger w=1.46 l=0.50
xbow4_3 s4 line bow3 f4 settle vss bow_finger w=2.93 l=0.50

x5 line foot pre settle settle_n eq eq_n latch latch_n tb5 s5 f5 vdd vss tiq_comparator wp=7.08 wn=6.00 fp=2 fn=1

x6 line foot pre settle settle_n eq eq_n latch latch_n tb6 s6 f6 vdd vss tiq_comparator wp=9.36 wn=5.36 fp=2 fn=1

x7 line foot pre settle settle_n eq eq_n latch latch_n tb7 s7 f7 vdd vss tiq_comparator wp=11.17 wn=4.45 fp=2 fn=1

x8 line foot pre settle settle_n eq eq_n latch latch_n tb8 s8 f8 vdd vss tiq_comparator wp=13.12 wn=3.71 fp=3 fn=1

x9 line foot pre settle settle_n eq eq_n latch latch_n tb9 s9 f9 vdd vss tiq_comparator wp=15.87 wn=3.07 fp=3 fn=1

x10 line foot pre settle settle_n eq eq_n latch latch_n tb10 s10 f10 vdd vss tiq_comparator wp=18.79 wn=2.50 fp=4 fn=1

x11 line foot pre settle settle_n eq eq_n latch latch_n tb11 s11 f11 vdd vss tiq_comparator wp=23.25 wn=2.03 fp=4 fn=1

x12 line foot pre settle settle_n eq eq_n latch latch_n tb12 s12 f12 vdd vss tiq_comparator wp=28.76 wn=1.54 fp=5 fn=1
xbow12_0 s12 line bow0 f12 settle vss bow_finger w=0.42 l=6.65
xbow12_1 s12 line bow1 f12 settle vss bow_finger w=0.42 l=3.32
xbow12_2 s12 line bow2 f12 settle vss bow_finger w=0.42 l=1.66
xbow12_3 s12 line bow3 f12 settle vss bow_finger w=0.42 l=0.83

x13 line foot pre settle settle_n eq eq_n latch latch_n tb13 s13 f13 vdd vss tiq_comparator wp=35.38 wn=1.12 fp=6 fn=1
xbow13_0 s13 line bow0 f13 settle vss bow_finger w=0.42 l=3.47
xbow13_1 s13 line bow1 f13 settle vss bow_finger w=0.42 l=1.74
xbow13_2 s13 line bow2 f13 settle vss bow_finger w=0.42 l=0.87
xbow13_3 s13 line bow3 f13 settle vss bow_finger w=0.48 l=0.50

x14 line foot pre settle settle_n eq eq_n latch latch_n tb14 s14 f14 vdd vss tiq_comparator wp=44.23 wn=0.77 fp=8 fn=1
xbow14_0 s14 line bow0 f14 settle vss bow_finger w=0.42 l=2.43
xbow14_1 s14 line bow1 f14 settle vss bow_finger w=0.42 l=1.22
xbow14_2 s14 line bow2 f14 settle vss bow_finger w=0.42 l=0.61
xbow14_3 s14 line bow3 f14 settle vss bow_finger w=0.69 l=0.50

x15 line foot pre settle settle_n eq eq_n latch latch_n tb15 s15 f15 vdd vss tiq_comparator wp=55.84 wn=0.51 fp=10 fn=1
xbow15_0 s15 line bow0 f15 settle vss bow_finger w=0.42 l=2.13
xbow15_1 s15 line bow1 f15 settle vss bow_finger w=0.42 l=1.07
xbow15_2 s15 line bow2 f15 settle vss bow_finger w=0.42 l=0.53
xbow15_3 s15 line bow3 f15 settle vss bow_finger w=0.79 l=0.50
.ends

.subckt tiq_comparator line foot pre settle settle_n eq eq_n latch latch_n tb s f vdd vss wp=6 wn=2 fp=1 fn=1 wl=3 wln=1.26
* first stage, stacked pairs: pfet at l=0.15 drifts least of the lengths tried and stays in
* strong inversion at mid-supply; nfet at l=0.5 keeps the crossbar current down and stays clear
* of the short-channel bins, whose steps made the ratios erratic. The lower pfet sits in a well
* of its own tied to its source: without body effect the upper comparators, whose pfets are
* weak at ss, -40 C, decided in 28 ns rather than 52 at 0.5 LSB of overdrive.
* Each device is written as drawn, fp or fn fingers of w/f, with mult giving the mismatch of the
* whole width.
.param wh = {max(0.42,wp/2)}
.param fh = {ceil(wh/6-1e-9)}
xh h pre vdd vdd sky130_fd_pr__pfet_01v8 w={wh/fh} l=0.15 m={fh} mult={fh} ad={wh/fh*0.29} as={wh/fh*0.29} pd={2*wh/fh+0.58} ps={2*wh/fh+0.58}
xp1 p1 line h vdd sky130_fd_pr__pfet_01v8 w={wp/fp} l=0.15 m={fp} mult={fp} ad={wp/fp*0.29} as={wp/fp*0.29} pd={2*wp/fp+0.58} ps={2*wp/fp+0.58}
xp2 s line p1 p1 sky130_fd_pr__pfet_01v8 w={wp/fp} l=0.15 m={fp} mult={fp} ad={wp/fp*0.29} as={wp/fp*0.29} pd={2*wp/fp+0.58} ps={2*wp/fp+0.58}
xn2 s line n1 vss sky130_fd_pr__nfet_01v8 w={wn/fn} l=0.5 m={fn} mult={fn} ad={wn/fn*0.29} as={wn/fn*0.29} pd={2*wn/fn+0.58} ps={2*wn/fn+0.58}
xn1 n1 line f vss sky130_fd_pr__nfet_01v8 w={wn/fn} l=0.5 m={fn} mult={fn} ad={wn/fn*0.29} as={wn/fn*0.29} pd={2*wn/fn+0.58} ps={2*wn/fn+0.58}

* footer: 4 um keeps its drop under 3 mV at the stage's peak current
xf f foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage kept small: a larger one loads s and was slower at ss, -40 C
xq1 q1 s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq2 out2 s q1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 out2 s m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm1 m1 s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* keepers: the stack's inner nodes float while header and footer are off, and at ss, -40 C the
* wide pfets of the upper comparators recharged p1 and its well for 30 ns after the footer turned
* on. They are held at the rails while the line settles, so that they start a little past their
* working level, from where the weak-inversion current returns them within a nanosecond. Outside
* that window the line sits at ground and the pfet keeper would feed the second stage.
xkp p1 settle_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xkn n1 settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* precharge: s is shorted to out2 and settles at the second stage's switching point, so that a
* decision starts there and not from vdd. pre stays high until the line has settled; starting
* with the line still rising, s ran to vdd first and the precharge gained nothing.
xeq_n s eq out2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeq_p s eq_n out2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* latch: out3 follows out2 through a copy of the second stage at three times its width, with a
* footer of its own (sharing f with the first stage fed its current back into the first stage's
* source, and the dc sweep showed 1.3 mV of hysteresis). The feedback copy closes the loop when
* latch rises. Three times the second stage gives 0.36 ns at ss, -40 C; its switching point is
* the second stage's, so the clocked decision stays within 3 mV of the static one.
xa_p1 a1 out2 vdd vdd sky130_fd_pr__pfet_01v8 w={wl} l=0.15 ad={wl*0.29} as={wl*0.29} pd={2*wl+0.58} ps={2*wl+0.58}
xa_p2 out3 out2 a1 vdd sky130_fd_pr__pfet_01v8 w={wl} l=0.15 ad={wl*0.29} as={wl*0.29} pd={2*wl+0.58} ps={2*wl+0.58}
xa_n2 out3 out2 a2 vss sky130_fd_pr__nfet_01v8 w={wln} l=0.15 ad={wln*0.29} as={wln*0.29} pd={2*wln+0.58} ps={2*wln+0.58}
xa_n1 a2 out2 af vss sky130_fd_pr__nfet_01v8 w={wln} l=0.15 ad={wln*0.29} as={wln*0.29} pd={2*wln+0.58} ps={2*wln+0.58}
xa_f af foot vss vss sky130_fd_pr__nfet_01v8 w={2*wln} l=0.15 ad={wln*0.58} as={wln*0.58} pd={4*wln+0.58} ps={4*wln+0.58}
xb_h bh latch_n vdd vdd sky130_fd_pr__pfet_01v8 w={2*wl} l=0.15 ad={wl*0.58} as={wl*0.58} pd={4*wl+0.58} ps={4*wl+0.58}
xb_p1 b1 out3 bh vdd sky130_fd_pr__pfet_01v8 w={wl} l=0.15 ad={wl*0.29} as={wl*0.29} pd={2*wl+0.58} ps={2*wl+0.58}
xb_p2 out2 out3 b1 vdd sky130_fd_pr__pfet_01v8 w={wl} l=0.15 ad={wl*0.29} as={wl*0.29} pd={2*wl+0.58} ps={2*wl+0.58}
xb_n2 out2 out3 b2 vss sky130_fd_pr__nfet_01v8 w={wln} l=0.15 ad={wln*0.29} as={wln*0.29} pd={2*wln+0.58} ps={2*wln+0.58}
xb_n1 b2 out3 bf vss sky130_fd_pr__nfet_01v8 w={wln} l=0.15 ad={wln*0.29} as={wln*0.29} pd={2*wln+0.58} ps={2*wln+0.58}
xb_f bf latch vss vss sky130_fd_pr__nfet_01v8 w={2*wln} l=0.15 ad={wln*0.58} as={wln*0.58} pd={4*wln+0.58} ps={4*wln+0.58}

* output nand, tb low when the line is above the threshold and held high while the footer is
* off, so that out2 at mid-supply draws no current through it
xo1 tb out2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xo2 tb foot vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xo3 tb out2 o1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xo4 o1 foot vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends

.subckt bow_finger s line on f settle vss w=0.42 l=0.5
* stacked like the first stage; steps below 0.42 um of width are drawn as longer fingers.
* The switch sits at s, so that an off finger adds only the switch's drain to s, and is a
* quarter of the finger, since it is fully on while the finger sits near its threshold. Its inner
* node is held at ground while the line settles, like the comparator's.
* folded as drawn, like the first stage's devices
.param ft = {ceil(w/6-1e-9)}
xsw s on t2 vss sky130_fd_pr__nfet_01v8 w={max(w/4,0.42)} l=0.15 ad={max(w/4,0.42)*0.29} as={max(w/4,0.42)*0.29} pd={2*max(w/4,0.42)+0.58} ps={2*max(w/4,0.42)+0.58}
xt2 t2 line t1 vss sky130_fd_pr__nfet_01v8 w={w/ft} l={l} m={ft} mult={ft} ad={w/ft*0.29} as={w/ft*0.29} pd={2*w/ft+0.58} ps={2*w/ft+0.58}
xkt t1 settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt1 t1 line f vss sky130_fd_pr__nfet_01v8 w={w/ft} l={l} m={ft} mult={ft} ad={w/ft*0.29} as={w/ft*0.29} pd={2*w/ft+0.58} ps={2*w/ft+0.58}
.ends
