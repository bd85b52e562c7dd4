frost-tally column at held words: count 15 after count 14 at bow code 5

.include ../cells/column.spice
.options klu

vsupply vsrc 0 {vdd}
rsupply vsrc vdd 5

* clock (high is reset, low is evaluate), pattern and inputs, 200 ps edges through 100 ohm
astimulus [d_clk d_wen d_wdata d_wl0 d_wl1 d_wl2 d_wl3 d_wl4 d_wl5 d_wl6 d_wl7 d_wl8 d_wl9 d_wl10 d_wl11 d_wl12 d_wl13 d_wl14 d_wl15 d_en d_x0 d_x1 d_x2 d_x3 d_x4 d_x5 d_x6 d_x7 d_x8 d_x9 d_x10 d_x11 d_x12 d_x13 d_x14] stimulus
.model stimulus d_source(input_file="$ROOT/benches/held.stim")
apins [d_clk d_wen d_wdata d_wl0 d_wl1 d_wl2 d_wl3 d_wl4 d_wl5 d_wl6 d_wl7 d_wl8 d_wl9 d_wl10 d_wl11 d_wl12 d_wl13 d_wl14 d_wl15 d_en d_x0 d_x1 d_x2 d_x3 d_x4 d_x5 d_x6 d_x7 d_x8 d_x9 d_x10 d_x11 d_x12 d_x13 d_x14] [s_clk s_wen s_wdata s_wl0 s_wl1 s_wl2 s_wl3 s_wl4 s_wl5 s_wl6 s_wl7 s_wl8 s_wl9 s_wl10 s_wl11 s_wl12 s_wl13 s_wl14 s_wl15 s_en s_x0 s_x1 s_x2 s_x3 s_x4 s_x5 s_x6 s_x7 s_x8 s_x9 s_x10 s_x11 s_x12 s_x13 s_x14] pins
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
ren s_en en 100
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

* words that cal_fsm reached after a power-up calibration at ss, -40 C: offset 39 with the half
* step, gain 26 with the half-step group off, quarter group on, bow 5; no row forced
vhigh high 0 {vdd}
rcal 0 cal 100
rforce0 0 force0 100
rforce1 0 force1 100
rforce2 0 force2 100
rforce3 0 force3 100
rforce4 0 force4 100
rforce5 0 force5 100
rforce6 0 force6 100
rforce7 0 force7 100
rforce8 0 force8 100
rforce9 0 force9 100
rforce10 0 force10 100
rforce11 0 force11 100
rforce12 0 force12 100
rforce13 0 force13 100
rforce14 0 force14 100
rhalf 0 half 100
ro6 0 o6 100
ro5 high o5 100
ro4 0 o4 100
ro3 0 o3 100
ro2 high o2 100
ro1 high o1 100
ro0 high o0 100
rohalf high ohalf 100
rg4 high g4 100
rg3 high g3 100
rg2 0 g2 100
rg1 high g1 100
rg0 0 g0 100
rghalf 0 ghalf 100
rgquarter high gquarter 100
rbow0 high bow0 100
rbow1 0 bow1 100
rbow2 high bow2 100
rbow3 0 bow3 100

xdut clk en x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wdata wen cal force0 force1 force2 force3 force4 force5 force6 force7 force8 force9 force10 force11 force12 force13 force14 half o6 o5 o4 o3 o2 o1 o0 ohalf g4 g3 g2 g1 g0 ghalf gquarter bow0 bow1 bow2 bow3 b3 b2 b1 b0 q3 q2 q1 q0 line vdd 0 column

* register and encoder loads
cq3 q3 0 20f
cq2 q2 0 20f
cq1 q1 0 20f
cq0 q0 0 20f
cb3 b3 0 10f
cb2 b2 0 10f
cb1 b1 0 10f
cb0 b0 0 10f

.csparam vddc={vdd}
.control
set num_threads=1
save v(q3) v(q2) v(q1) v(q0) v(line)
* XSPICE lowers trtol to 1 whenever an A device is present; the default of 7 is restored
set xtrtol=7
tran 0.1n 565n 0 0.5n

let half = vddc/2

* counts 0, 1, 14, 15, 14, 15 in slots 0 to 5, registered 10 ns before each sample
let codes = vector(6)*0
let slot = 0
while slot lt 6
  let tq = 310n + 50n*slot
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

let count14_code = codes[2]
let count15_code = codes[3]
let count14_second_code = codes[4]
let count15_second_code = codes[5]
echo "codes: $&codes"
echo "count14_code = $&count14_code"
echo "count15_code = $&count15_code"
echo "count14_second_code = $&count14_second_code"
echo "count15_second_code = $&count15_second_code"
.endc
.end
