frost-tally supply power with random weights and inputs at the nominal trims

.include ../cells/column.spice
.options klu

vsupply vsrc 0 {vdd}
rsupply vsrc vdd 5

vclock clksrc 0 pulse({vdd} 0 25n 200p 200p {25n-200p} 50n)
rclock clksrc clk 100

* random pattern and inputs, 200 ps edges through 100 ohm
astimulus [d_wen d_wdata d_wl0 d_wl1 d_wl2 d_wl3 d_wl4 d_wl5 d_wl6 d_wl7 d_wl8 d_wl9 d_wl10 d_wl11 d_wl12 d_wl13 d_wl14 d_wl15 d_en d_x0 d_x1 d_x2 d_x3 d_x4 d_x5 d_x6 d_x7 d_x8 d_x9 d_x10 d_x11 d_x12 d_x13 d_x14] stimulus
.model stimulus d_source(input_file="$ROOT/benches/power.stim")
apins [d_wen d_wdata d_wl0 d_wl1 d_wl2 d_wl3 d_wl4 d_wl5 d_wl6 d_wl7 d_wl8 d_wl9 d_wl10 d_wl11 d_wl12 d_wl13 d_wl14 d_wl15 d_en d_x0 d_x1 d_x2 d_x3 d_x4 d_x5 d_x6 d_x7 d_x8 d_x9 d_x10 d_x11 d_x12 d_x13 d_x14] [s_wen s_wdata s_wl0 s_wl1 s_wl2 s_wl3 s_wl4 s_wl5 s_wl6 s_wl7 s_wl8 s_wl9 s_wl10 s_wl11 s_wl12 s_wl13 s_wl14 s_wl15 s_en s_x0 s_x1 s_x2 s_x3 s_x4 s_x5 s_x6 s_x7 s_x8 s_x9 s_x10 s_x11 s_x12 s_x13 s_x14] pins
.model pins dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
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

* trims at their nominal codes (offset 97, gain 8) and no calibration forcing, as after reset
vhigh high 0 {vdd}
rhigh high tie_high 100
rlow 0 tie_low 100

xdut clk en x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wdata wen tie_low tie_low tie_low tie_low tie_low tie_low tie_low tie_low tie_low tie_low tie_low tie_low tie_low tie_low tie_low tie_low tie_low
+ tie_high tie_high tie_low tie_low tie_low tie_low tie_high tie_low
+ tie_low tie_high tie_low tie_low tie_low tie_low
+ tie_low tie_high tie_high tie_low tie_low
+ b3 b2 b1 b0 q3 q2 q1 q0 line vdd 0 column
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
* XSPICE lowers trtol to 1 whenever an A device is present; the default of 7 is restored
set xtrtol=7
save i(vsupply) v(line)
tran 0.2n 1.76u
meas tran supply_current avg i(vsupply) from=150n to=1750n
let supply_power_mw = -supply_current*vddc*1000
echo "supply_power_mw = $&supply_power_mw"
.endc
.end
