frost-tally column: write, calibrate, convert, read back, mid-scale threshold

.param aggressor_ma=0
.options klu
.include ../cells/column.spice
.include column_step.inc

* supply through the rail's source resistance; the 37 MHz aggressor comes with the step source
vsupply vsrc 0 {vdd}
rsupply vsrc vdd 5

* clock (high is reset, low is evaluate), pattern and inputs, 200 ps edges through 100 ohm
astimulus [d_clk d_wen d_wdata d_wl0 d_wl1 d_wl2 d_wl3 d_wl4 d_wl5 d_wl6 d_wl7 d_wl8 d_wl9 d_wl10 d_wl11 d_wl12 d_wl13 d_wl14 d_wl15 d_rst_n d_en d_recal d_tie d_x0 d_x1 d_x2 d_x3 d_x4 d_x5 d_x6 d_x7 d_x8 d_x9 d_x10 d_x11 d_x12 d_x13 d_x14] stimulus
.model stimulus d_source(input_file="$ROOT/benches/column.stim")
apins [d_clk d_wen d_wdata d_wl0 d_wl1 d_wl2 d_wl3 d_wl4 d_wl5 d_wl6 d_wl7 d_wl8 d_wl9 d_wl10 d_wl11 d_wl12 d_wl13 d_wl14 d_wl15 d_rst_n d_en d_recal d_x0 d_x1 d_x2 d_x3 d_x4 d_x5 d_x6 d_x7 d_x8 d_x9 d_x10 d_x11 d_x12 d_x13 d_x14] [s_clk s_wen s_wdata s_wl0 s_wl1 s_wl2 s_wl3 s_wl4 s_wl5 s_wl6 s_wl7 s_wl8 s_wl9 s_wl10 s_wl11 s_wl12 s_wl13 s_wl14 s_wl15 s_rst_n s_en s_recal s_x0 s_x1 s_x2 s_x3 s_x4 s_x5 s_x6 s_x7 s_x8 s_x9 s_x10 s_x11 s_x12 s_x13 s_x14] pins
.model pins dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
rclk s_clk clk 100
rwen s_wen wen 100
rwdata s_wdata wdata 100
rwl0 s_wl0 wl0 100
rwl1 s_wl1 wl1 100
rwl2 s_wl2 wl2 100
rwl3 s_wl3 wl3 100
rwl4 s_wl4 wl4 100
rwl5 s_wl5 wl5 100
rwl6 s_wl6 wl6 100
rwl7 s_wl7 wl7 100
rwl8 s_wl8 wl8 100
rwl9 s_wl9 wl9 100
rwl10 s_wl10 wl10 100
rwl11 s_wl11 wl11 100
rwl12 s_wl12 wl12 100
rwl13 s_wl13 wl13 100
rwl14 s_wl14 wl14 100
rwl15 s_wl15 wl15 100
rrst_n s_rst_n rst_n 100
ren s_en en 100
rrecal s_recal recal 100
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

* calibration engine on the bench clock, code_d bridged with in_low equal to in_high
asense [b3 b2 b1 b0] [l_b3 l_b2 l_b1 l_b0] sense
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
afsm [d_clk d_rst_n d_en d_recal d_tie l_b3 l_b2 l_b1 l_b0]
+ [l_cal_done l_gain_half l_offset_half l_g4 l_g3 l_g2 l_g1 l_g0 l_o6 l_o5 l_o4 l_o3 l_o2 l_o1 l_o0 l_half
+ l_f14 l_f13 l_f12 l_f11 l_f10 l_f9 l_f8 l_f7 l_f6 l_f5 l_f4 l_f3 l_f2 l_f1 l_f0 l_cal l_gain_quarter l_bow3 l_bow2 l_bow1 l_bow0 l_known] engine
.model engine d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_fsm_cosim.vvp"] delay=10p)
alevels [l_cal_done l_gain_half l_offset_half l_g4 l_g3 l_g2 l_g1 l_g0 l_o6 l_o5 l_o4 l_o3 l_o2 l_o1 l_o0 l_half
+ l_f14 l_f13 l_f12 l_f11 l_f10 l_f9 l_f8 l_f7 l_f6 l_f5 l_f4 l_f3 l_f2 l_f1 l_f0 l_cal l_gain_quarter l_bow3 l_bow2 l_bow1 l_bow0 l_known]
+ [e_cal_done e_gain_half e_offset_half e_g4 e_g3 e_g2 e_g1 e_g0 e_o6 e_o5 e_o4 e_o3 e_o2 e_o1 e_o0 e_half
+ e_f14 e_f13 e_f12 e_f11 e_f10 e_f9 e_f8 e_f7 e_f6 e_f5 e_f4 e_f3 e_f2 e_f1 e_f0 e_cal e_gain_quarter e_bow3 e_bow2 e_bow1 e_bow0 known] levels
.model levels dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)
re_gain_quarter e_gain_quarter gain_quarter 100
re_bow3 e_bow3 bow3 100
re_bow2 e_bow2 bow2 100
re_bow1 e_bow1 bow1 100
re_bow0 e_bow0 bow0 100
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

* the column
xdut clk en x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wdata wen cal f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 half o6 o5 o4 o3 o2 o1 o0 offset_half g4 g3 g2 g1 g0 gain_half gain_quarter bow0 bow1 bow2 bow3 b3 b2 b1 b0 q3 q2 q1 q0 line vdd 0 column

* mid-scale step capacitor, a quarter unit, its plate at vdd/2 in evaluate outside the step cycles.
* Two units of it took 4% from the span at gain code 0.
xstep line stepplate sky130_fd_pr__cap_mim_m3_1 w=5.407 l=5.407
rstep stepsrc stepplate 100

* register load
cq3 q3 0 20f
cq2 q2 0 20f
cq1 q1 0 20f
cq0 q0 0 20f

.csparam vddc={vdd}
.csparam aggressor={aggressor_ma}
.control
set num_threads=1
save v(vdd) v(en) v(cal_done) v(known) v(b3) v(b2) v(b1) v(b0) v(q3) v(q2) v(q1) v(q0)
+ v(o6) v(o5) v(o4) v(o3) v(o2) v(o1) v(o0) v(offset_half) v(g4) v(g3) v(g2) v(g1) v(g0) v(gain_half)
+ v(bow3) v(bow2) v(bow1) v(bow0)

* slot k is decided at 1100 + 50k ns; slots 38 to 53 convert every count a second time and slots
* 54 to 69 at the tie engine's words, which the aggressor runs leave out
let tie_run = aggressor eq 0
let slots = 54 + 16*tie_run
let tstop = 1115n + 50n*(slots - 1)
let tlast = tstop - 5n
* XSPICE lowers trtol to 1 whenever an A device is present, which more than doubles the time
* points; the default of 7 is restored
set xtrtol=7
tran 0.1n $&tstop 0 0.5n

let half = vddc/2

* an unknown engine output after reset voids the run
let known_min = -1
meas tran known_min min v(known) from=20n to=$&tlast
if known_min lt half
  echo "error: calibration engine output unknown after reset"
  quit 1
end

* calibration time from the en edge, in whole cycles
let t_en = -1
let t_done = -1
meas tran t_en when v(en)=half rise=1
meas tran t_done when v(cal_done)=half rise=1
if t_done lt t_en
  echo "error: cal_done never rose"
  quit 1
end
let cal_cycles = ceil((t_done - t_en)/50n)

* registered codes, sampled 10 ns after each slot's decision
let codes = vector(slots)*0
let slot = 0
while slot lt slots
  let tq = 1110n + 50n*slot
  let code = 0
  let bit = 0
  while bit lt 4
    let level = -100
    if bit eq 0
      meas tran level find v(q0) at=$&tq
    end
    if bit eq 1
      meas tran level find v(q1) at=$&tq
    end
    if bit eq 2
      meas tran level find v(q2) at=$&tq
    end
    if bit eq 3
      meas tran level find v(q3) at=$&tq
    end
    if level lt -50
      echo "error: register sample missing"
      quit 1
    end
    if level gt half
      let code = code + 2^bit
    end
    let bit = bit + 1
  end
  let codes[slot] = code
  let slot = slot + 1
end

* slot plan of stimulus.py: counts by value, their repeats, read-back by row, steps from slot 0
let count_slot = vector(16)
compose count_slot values 14 15 16 18 19 20 21 22 23 24 13 30 31 32 28 29
let repeat_slot = vector(16)
compose repeat_slot values 38 46 52 41 48 50 39 45 53 42 43 40 47 49 44 51
let tie_slot = vector(16)
compose tie_slot values 56 57 59 61 63 65 67 69 68 66 64 62 60 58 54 55
let read_slot = vector(15)
compose read_slot values 12 17 7 25 8 26 27 9 33 34 10 35 36 11 37
let weights = vector(15)
compose weights values 1 1 0 1 0 1 1 0 1 1 0 1 1 0 1

* a count is right when every conversion of it is
let codes_correct = 0
let count = 0
while count lt 16
  let right = 0
  let slot = count_slot[count]
  if codes[slot] eq count
    let right = 1
  end
  let slot = repeat_slot[count]
  if codes[slot] ne count
    let right = 0
  end
  if right eq 0
    let second = codes[slot]
    let slot = count_slot[count]
    let first = codes[slot]
    echo "count $&count read $&first and $&second"
  end
  let codes_correct = codes_correct + right
  let count = count + 1
end

let readback_errors = 0
let row = 0
while row lt 15
  let slot = read_slot[row]
  if codes[slot] ne weights[row]
    let readback_errors = readback_errors + 1
  end
  let row = row + 1
end

* code valid: last crossing of any encoder bit after the evaluate edge, over every count conversion
let code_valid_ns = 0
let conversions = 32 + 16*tie_run
let conversion = 0
while conversion lt conversions
  let count = conversion % 16
  let slot = count_slot[count]
  if conversion ge 16
    let slot = repeat_slot[count]
  end
  if conversion ge 32
    let slot = tie_slot[count]
  end
  let tfall = 1075n + 50n*slot
  let tend = tfall + 24.5n
  let last = 0
  let t3 = 0
  let t2 = 0
  let t1 = 0
  let t0 = 0
  meas tran t3 when v(b3)=half cross=LAST from=$&tfall to=$&tend
  meas tran t2 when v(b2)=half cross=LAST from=$&tfall to=$&tend
  meas tran t1 when v(b1)=half cross=LAST from=$&tfall to=$&tend
  meas tran t0 when v(b0)=half cross=LAST from=$&tfall to=$&tend
  let last = max(max(t3, t2), max(t1, t0))
  if last gt 0
    let settle = (last - tfall)/1n
    if settle gt code_valid_ns
      let code_valid_ns = settle
    end
  end
  let conversion = conversion + 1
end

* every count at the tie engine's words
let tie_codes_correct = 0
if tie_run
  let count = 0
  while count lt 16
    let slot = tie_slot[count]
    if codes[slot] eq count
      let tie_codes_correct = tie_codes_correct + 1
    else
      let read = codes[slot]
      echo "count $&count read $&read at the tie words"
    end
    let count = count + 1
  end
end

* mid-scale: 7 products plus a quarter unit stepped by 3/12 to 9/12 of an LSB in slots 0 to 6. The
* threshold lies half a step below the first step that reads 8. A first 8 at the first step, or
* none, puts it 0.29 LSB or more from mid-scale, and reads 0.5 LSB, as the row fails either way.
let flip = -1
let step = 0
while step lt 7
  if flip lt 0
    if codes[step] ge 8
      let flip = step
    end
  end
  let step = step + 1
end
if flip lt 0
  let midscale_signed_lsb = 0.5
else
  let midscale_signed_lsb = (flip + 3 - 0.5)/12 - 0.5
end
if flip eq 0
  let midscale_signed_lsb = -0.5
end
let midscale_error_lsb = abs(midscale_signed_lsb)

let ripple = -1
meas tran ripple pp v(vdd) from=1050n to=$&tlast
let rail_ripple_mv = ripple*1000

* words of the column's engine, read in slot 53 before tie rises, and of the tie engine at the end
let twords = 1110n + 50n*52
let words = vector(10)*0
let pass = 0
while pass lt 2
  if pass eq 1
    let twords = tlast
  end
  meas tran ov6 find v(o6) at=$&twords
  meas tran ov5 find v(o5) at=$&twords
  meas tran ov4 find v(o4) at=$&twords
  meas tran ov3 find v(o3) at=$&twords
  meas tran ov2 find v(o2) at=$&twords
  meas tran ov1 find v(o1) at=$&twords
  meas tran ov0 find v(o0) at=$&twords
  meas tran ovh find v(offset_half) at=$&twords
  meas tran gv4 find v(g4) at=$&twords
  meas tran gv3 find v(g3) at=$&twords
  meas tran gv2 find v(g2) at=$&twords
  meas tran gv1 find v(g1) at=$&twords
  meas tran gv0 find v(g0) at=$&twords
  meas tran gvh find v(gain_half) at=$&twords
  meas tran bv3 find v(bow3) at=$&twords
  meas tran bv2 find v(bow2) at=$&twords
  meas tran bv1 find v(bow1) at=$&twords
  meas tran bv0 find v(bow0) at=$&twords
  let words[5*pass] = 64*(ov6 gt half) + 32*(ov5 gt half) + 16*(ov4 gt half) + 8*(ov3 gt half) + 4*(ov2 gt half) + 2*(ov1 gt half) + (ov0 gt half)
  let words[5*pass + 1] = ovh gt half
  let words[5*pass + 2] = 16*(gv4 gt half) + 8*(gv3 gt half) + 4*(gv2 gt half) + 2*(gv1 gt half) + (gv0 gt half)
  let words[5*pass + 3] = gvh gt half
  let words[5*pass + 4] = 8*(bv3 gt half) + 4*(bv2 gt half) + 2*(bv1 gt half) + (bv0 gt half)
  let pass = pass + 1 + (1 - tie_run)
end
let offset_code = words[0]
let offset_half_code = words[1]
let gain_code = words[2]
let gain_half_code = words[3]
let bow_code = words[4]

echo "codes: $&codes"
echo "codes_correct = $&codes_correct"
echo "readback_errors = $&readback_errors"
echo "cal_cycles = $&cal_cycles"
echo "code_valid_ns = $&code_valid_ns"
echo "midscale_error_lsb = $&midscale_error_lsb"
echo "midscale_signed_lsb = $&midscale_signed_lsb"
echo "rail_ripple_mv = $&rail_ripple_mv"
echo "offset_code = $&offset_code"
echo "gain_code = $&gain_code"
echo "offset_half_code = $&offset_half_code"
echo "gain_half_code = $&gain_half_code"
echo "bow_code = $&bow_code"
if tie_run
  let tie_offset = words[5]
  let tie_offset_half = words[6]
  let tie_gain = words[7]
  let tie_gain_half = words[8]
  let tie_bow = words[9]
  echo "tie_codes_correct = $&tie_codes_correct"
  echo "tie_offset_code = $&tie_offset"
  echo "tie_offset_half_code = $&tie_offset_half"
  echo "tie_gain_code = $&tie_gain"
  echo "tie_gain_half_code = $&tie_gain_half"
  echo "tie_bow_code = $&tie_bow"
end
.endc
.end
