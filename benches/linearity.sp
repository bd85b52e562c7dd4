frost-tally linearity: calibrated levels, static transitions from line ramps, clocked mid-scale threshold

.include linearity_step.inc

* supply through the rail's source resistance
vsupply vsrc 0 {vdd}
rsupply vsrc vdd 5

* clock, enable and inputs, 200 ps edges through 100 ohm; the clock stops low for the ramps
astimulus [d_clk d_rst_n d_en d_recal d_close d_x0 d_x1 d_x2 d_x3 d_x4 d_x5 d_x6 d_x7 d_x8 d_x9 d_x10 d_x11 d_x12 d_x13 d_x14] stimulus
.model stimulus d_source(input_file="$ROOT/benches/linearity.stim")
apins [d_clk d_rst_n d_en d_recal d_close d_x0 d_x1 d_x2 d_x3 d_x4 d_x5 d_x6 d_x7 d_x8 d_x9 d_x10 d_x11 d_x12 d_x13 d_x14] [s_clk s_rst_n s_en s_recal s_close s_x0 s_x1 s_x2 s_x3 s_x4 s_x5 s_x6 s_x7 s_x8 s_x9 s_x10 s_x11 s_x12 s_x13 s_x14] pins
.model pins dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
rclk s_clk clk 100
rrst_n s_rst_n rst_n 100
ren s_en en 100
rrecal s_recal recal 100
rclose s_close close 100
rx0 s_x0 x0 100
rx1 s_x1 x1 100
rx2 s_x2 x2 100
rx3 s_x3 x3 100
rx4 s_x4 x4 100
rx5 s_x5 x5 100
rx6 s_x6 x6 100
rx7 s_x7 x7 100
rx8 s_x8 x8 100
rx9 s_x9 x9 100
rx10 s_x10 x10 100
rx11 s_x11 x11 100
rx12 s_x12 x12 100
rx13 s_x13 x13 100
rx14 s_x14 x14 100

* static ramps: the line is forced only while close is high
sforce line force close 0 forcing
.model forcing sw(vt={vdd/2} vh=0.1 ron=1 roff=1e12)

* calibration engine on the bench clock, code_d bridged with in_low equal to in_high
asense [b3 b2 b1 b0] [l_b3 l_b2 l_b1 l_b0] sense
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
afsm [d_clk d_rst_n d_en d_recal l_b3 l_b2 l_b1 l_b0] [l_cal_done l_gain_half l_offset_half l_g4 l_g3 l_g2 l_g1 l_g0 l_o6 l_o5 l_o4 l_o3 l_o2 l_o1 l_o0 l_half l_f14 l_f13 l_f12 l_f11 l_f10 l_f9 l_f8 l_f7 l_f6 l_f5 l_f4 l_f3 l_f2 l_f1 l_f0 l_cal l_known] engine
.model engine d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_fsm_cosim.vvp"] delay=10p)
alevels [l_cal_done l_gain_half l_offset_half l_g4 l_g3 l_g2 l_g1 l_g0 l_o6 l_o5 l_o4 l_o3 l_o2 l_o1 l_o0 l_half l_f14 l_f13 l_f12 l_f11 l_f10 l_f9 l_f8 l_f7 l_f6 l_f5 l_f4 l_f3 l_f2 l_f1 l_f0 l_cal l_known] [e_cal_done e_gain_half e_offset_half e_g4 e_g3 e_g2 e_g1 e_g0 e_o6 e_o5 e_o4 e_o3 e_o2 e_o1 e_o0 e_half e_f14 e_f13 e_f12 e_f11 e_f10 e_f9 e_f8 e_f7 e_f6 e_f5 e_f4 e_f3 e_f2 e_f1 e_f0 e_cal known] levels
.model levels dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)
re_cal_done e_cal_done cal_done 100
re_gain_half e_gain_half gain_half 100
re_offset_half e_offset_half offset_half 100
re_g4 e_g4 g4 100
re_g3 e_g3 g3 100
re_g2 e_g2 g2 100
re_g1 e_g1 g1 100
re_g0 e_g0 g0 100
re_o6 e_o6 o6 100
re_o5 e_o5 o5 100
re_o4 e_o4 o4 100
re_o3 e_o3 o3 100
re_o2 e_o2 o2 100
re_o1 e_o1 o1 100
re_o0 e_o0 o0 100
re_half e_half half 100
re_f14 e_f14 f14 100
re_f13 e_f13 f13 100
re_f12 e_f12 f12 100
re_f11 e_f11 f11 100
re_f10 e_f10 f10 100
re_f9 e_f9 f9 100
re_f8 e_f8 f8 100
re_f7 e_f7 f7 100
re_f6 e_f6 f6 100
re_f5 e_f5 f5 100
re_f4 e_f4 f4 100
re_f3 e_f3 f3 100
re_f2 e_f2 f2 100
re_f1 e_f1 f1 100
re_f0 e_f0 f0 100
re_cal e_cal cal 100

* line, trims and bias without the storage array or the register
xphase clk en rst drive foot vdd 0 phase_generator
xreset rst line 0 reset_switch
xrow0 x0 f0 cal drive ra0 rb0 vdd 0 row_driver
xunit0 line ra0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrow1 x1 f1 cal drive ra1 rb1 vdd 0 row_driver
xunit1 line ra1 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrow2 x2 f2 cal drive ra2 rb2 vdd 0 row_driver
xunit2 line ra2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrow3 x3 f3 cal drive ra3 rb3 vdd 0 row_driver
xunit3 line ra3 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrow4 x4 f4 cal drive ra4 rb4 vdd 0 row_driver
xunit4 line ra4 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrow5 x5 f5 cal drive ra5 rb5 vdd 0 row_driver
xunit5 line ra5 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrow6 x6 f6 cal drive ra6 rb6 vdd 0 row_driver
xunit6 line ra6 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrow7 x7 f7 cal drive ra7 rb7 vdd 0 row_driver
xunit7 line ra7 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrow8 x8 f8 cal drive ra8 rb8 vdd 0 row_driver
xunit8 line ra8 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrow9 x9 f9 cal drive ra9 rb9 vdd 0 row_driver
xunit9 line ra9 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrow10 x10 f10 cal drive ra10 rb10 vdd 0 row_driver
xunit10 line ra10 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrow11 x11 f11 cal drive ra11 rb11 vdd 0 row_driver
xunit11 line ra11 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrow12 x12 f12 cal drive ra12 rb12 vdd 0 row_driver
xunit12 line ra12 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrow13 x13 f13 cal drive ra13 rb13 vdd 0 row_driver
xunit13 line ra13 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrow14 x14 f14 cal drive ra14 rb14 vdd 0 row_driver
xunit14 line ra14 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrow15 0 half cal drive ra15 rb15 vdd 0 row_driver
xunit15 line ra15 sky130_fd_pr__cap_mim_m3_1 w=7.734 l=7.734
xbias drive line vdd 0 bias_array
xoffset o6 o5 o4 o3 o2 o1 o0 offset_half drive line vdd 0 offset_dac
xgain g4 g3 g2 g1 g0 gain_half drive rst line vdd 0 gain_dac
cwire line 0 200f

* quantizer loaded by the encoder
xbank line foot tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 0 0 0 vdd vdd vdd vdd 0 comparator_bank
xencoder tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 b3 b2 b1 b0 vdd 0 encoder
cb3 b3 0 10f
cb2 b2 0 10f
cb1 b1 0 10f
cb0 b0 0 10f

* mid-scale step capacitor, two units, its plate at vdd/2 in evaluate outside the step cycles
xstep line stepplate sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
rstep stepsrc stepplate 100

.csparam vddc={vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(line) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7) v(tb8) v(tb9) v(tb10) v(tb11) v(tb12) v(tb13) v(tb14) v(tb15) v(known) v(b3)
* steps up to 0.5 ns between events: the engine's inputs change on the bench clock and at
* comparator decisions, which the 100 ps precision of the engine absorbs
tran 0.1n 3.42u 0 0.5n
let half = vddc/2

let known_min = -100
meas tran known_min min v(known) from=20n to=3.41u
if known_min lt half
  echo "error: calibration engine output unknown after reset"
  quit 1
end

* end levels at nominal trims (engine held in reset), then the 16 levels after calibration
let nominal = vector(2)*0
let level = -100
meas tran level find v(line) at=49n
let nominal[0] = level
let level = -100
meas tran level find v(line) at=99n
let nominal[1] = level
let value = nominal[0]
echo "0 $&value" > levels_nominal.txt
let value = nominal[1]
echo "15 $&value" >> levels_nominal.txt
let calibrated = vector(16)*0
let count = 0
echo "# count level after calibration" > levels_calibrated.txt
while count lt 16
  let tc = 1149n + 50n*count
  let level = -100
  meas tran level find v(line) at=$&tc
  if level lt -50
    echo "error: level sample missing"
    quit 1
  end
  let calibrated[count] = level
  echo "$&count $&level" >> levels_calibrated.txt
  let count = count + 1
end

* clocked threshold of comparator 8: 7 products plus a unit stepped from 0.1 to 0.9 LSB
let flip = -1
let step = 0
while step lt 9
  let tq = 1949n + 50n*step
  let level = -100
  meas tran level find v(b3) at=$&tq
  if level lt -50
    echo "error: code sample missing"
    quit 1
  end
  if flip lt 0
    if level gt half
      let flip = step
    end
  end
  let step = step + 1
end
if flip lt 1
  echo "error: comparator 8 outside the stepped range of 0.1 to 0.9 LSB"
  quit 1
end
let t8_clocked = calibrated[7] + (flip + 0.5)/10*(calibrated[8] - calibrated[7])
echo "t8 $&t8_clocked" > clocked.txt
echo "t8_clocked_v = $&t8_clocked"

* ramps, as written in linearity_step.inc
echo "ramp_up 2.4e-06 2.9e-06" > ramp.txt
echo "ramp_down 2.91e-06 3.41e-06" >> ramp.txt
wrdata sweep.txt v(line) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7) v(tb8) v(tb9) v(tb10) v(tb11) v(tb12) v(tb13) v(tb14) v(tb15)
.endc
.end
