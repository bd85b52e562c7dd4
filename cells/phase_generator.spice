.subckt phase_generator clk en rst drive foot pre settle latch vdd vss

* evaluate request
xclk_n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xclk_p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xreq_na evaln clkb req_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreq_nb req_mid en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreq_pa evaln clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreq_pb evaln en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeval_n eval evaln vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xeval_p eval evaln vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* hold delay
xdelay1_n delay1 eval vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channels hold drive 0.5 to 1.5 ns past clk rising
xdelay1_p delay1 eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelay2_n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay2_p delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelay3_n delay3 delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay3_p delay3 delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelay4_n eval_late delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay4_p eval_late delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* keep = eval or eval_late
xkeep_na keepn eval vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_nb keepn eval_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_pa keepn eval keep_mid vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xkeep_pb keep_mid eval_late vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xkeep_n keep keepn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xkeep_p keep keepn vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* rst sensed at the output
xrst_sense_n rst_low rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold, so drive waits for a low rst
xrst_sense_p rst_low rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gap after rst: the gain DAC releases its floating plates on rst, and must be done before any plate moves
xgap1_n gap1 rst_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgap1_p gap1 rst_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgap2_n rst_clear gap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgap2_p rst_clear gap1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* enable = keep and not rst
xenable_na enablen keep enable_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_nb enable_mid rst_clear vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_pa enablen keep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_pb enablen rst_clear vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_n enable enablen vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenable_p enable enablen vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drive buffer
xdrive_b_n drive_b enable vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdrive_b_p drive_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xdrive_n1 drive drive_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.2 pf with edges under 0.4 ns at ss, -40 c
xdrive_n2 drive drive_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrive_p1 drive drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrive_p2 drive drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrive_p3 drive drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrive_p4 drive drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrive_p5 drive drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrive_p6 drive drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* foot waits for the line: a long-channel chain delays its rise by about 3 ns, its fall is not
* delayed, since the comparators' precharge must not start before the code is taken
xlate1_n late1 enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlate1_p late1 enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlate2_n late2 late1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlate2_p late2 late1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlate3_n late3 late2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlate3_p late3 late2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlate4_n enable_late late3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlate4_p enable_late late3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* foot = enable and enable_late
xfoot_na foot_b enable foot_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfoot_nb foot_mid enable_late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfoot_pa foot_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfoot_pb foot_b enable_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfoot_n foot foot_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfoot_p foot foot_b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* pre = en and not foot: the comparators' precharge, off while the column is disabled so that
* the bank draws nothing then
xpre_na pre_b en pre_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpre_nb pre_mid foot_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpre_pa pre_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_pb pre_b foot_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_n pre pre_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.3 pf of header gates
xpre_p pre pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* settle = enable and not foot: the comparators' keepers hold the stacks' inner nodes while the
* line settles, and only then, since with the line at ground the pfet keepers would feed the
* second stages
xsettle_na settle_b enable settle_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsettle_nb settle_mid foot_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsettle_pa settle_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsettle_pb settle_b foot_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsettle_n settle settle_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsettle_p settle settle_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch waits for the comparators' first stages: a long-channel chain delays its rise after foot's
* by 9.4 ns at ss, -40 C (8.2 at tt, 7.4 at ff), and it falls with foot
xlatch1_n latch1 foot vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch1_p latch1 foot vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch2_n latch2 latch1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch2_p latch2 latch1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch3_n latch3 latch2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch3_p latch3 latch2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch4_n foot_late latch3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch4_p foot_late latch3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch_na latch_b foot latch_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch_nb latch_mid foot_late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch_pa latch_b foot vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_pb latch_b foot_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_n latch latch_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_p latch latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drive and foot sensed at the outputs
xdrive_sense_n drive_low drive vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold, so rst waits for a low drive
xdrive_sense_p drive_low drive vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfoot_sense_n foot_low foot vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfoot_sense_p foot_low foot vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* rst = not evaluate, once drive and foot are low
xrst_na rstn evaln rst_mid1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrst_nb rst_mid1 drive_low rst_mid2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrst_nc rst_mid2 foot_low vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrst_pa rstn evaln vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst_pb rstn drive_low vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst_pc rstn foot_low vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst_n rst rstn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrst_p rst rstn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
