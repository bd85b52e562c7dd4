cal_fsm co-simulation smoke test

* run from the project root after building build/rtl/cal_fsm_cosim.vvp

.param vdd=1.8 period=50n edge=200p

* stimulus
vclk clk 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
vrst rst_n 0 pulse(0 {vdd} 60n {edge} {edge} 10u 20u)
ven en 0 pulse(0 {vdd} 205n {edge} {edge} 10u 20u)
vrecal recal 0 0
vtie tie 0 0

* fixed code 5
vcode3 code3 0 0
vcode2 code2 0 {vdd}
vcode1 code1 0 0
vcode0 code0 0 {vdd}

* in_low equals in_high, so a mid-level input never reaches the logic as unknown
ain [clk rst_n en recal tie code3 code2 code1 code0]
+ [d_clk d_rst_n d_en d_recal d_tie d_code3 d_code2 d_code1 d_code0] to_logic
.model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)

afsm [d_clk d_rst_n d_en d_recal d_tie d_code3 d_code2 d_code1 d_code0]
+ [d_cal_done d_gain_half d_offset_half d_g4 d_g3 d_g2 d_g1 d_g0
+  d_o6 d_o5 d_o4 d_o3 d_o2 d_o1 d_o0 d_half
+  d_r14 d_r13 d_r12 d_r11 d_r10 d_r9 d_r8 d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0 d_cal] fsm
.model fsm d_cosim(simulation="ivlng" sim_args=["build/rtl/cal_fsm_cosim.vvp"] delay=10p)

aout [d_cal_done d_gain_half d_offset_half d_g4 d_g3 d_g2 d_g1 d_g0
+  d_o6 d_o5 d_o4 d_o3 d_o2 d_o1 d_o0 d_half
+  d_r14 d_r13 d_r12 d_r11 d_r10 d_r9 d_r8 d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0 d_cal]
+ [cal_done gain_half offset_half g4 g3 g2 g1 g0
+  o6 o5 o4 o3 o2 o1 o0 half
+  r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 cal] to_level
.model to_level dac_bridge(out_low=0 out_high=1.8 t_rise=100p t_fall=100p)

.control
set num_threads=1
tran 0.1n 1.4u

* words and flags as integers
let offset_word = (64*v(o6) + 32*v(o5) + 16*v(o4) + 8*v(o3) + 4*v(o2) + 2*v(o1) + v(o0)) / 1.8
let gain_word = (16*v(g4) + 8*v(g3) + 4*v(g2) + 2*v(g1) + v(g0)) / 1.8
let rows_word = (16384*v(r14) + 8192*v(r13) + 4096*v(r12) + 2048*v(r11) + 1024*v(r10)
+ + 512*v(r9) + 256*v(r8) + 128*v(r7) + 64*v(r6) + 32*v(r5)
+ + 16*v(r4) + 8*v(r3) + 4*v(r2) + 2*v(r1) + v(r0)) / 1.8
let half_bit = v(half) / 1.8
let offset_half_bit = v(offset_half) / 1.8
let gain_half_bit = v(gain_half) / 1.8

* the first edge to see en is at 225 ns, so trial n runs from 175 + 50n ns
* A failed measurement leaves the seeded zero, and the run then quits with status 1.
let t_en = 1
let t_cal = 0
let t_done = 0
meas tran t_en when v(en)=0.9 rise=1
meas tran t_cal when v(cal)=0.9 rise=1
meas tran t_done when v(cal_done)=0.9 rise=1
meas tran offset_first find offset_word at=250n
meas tran rows_first find rows_word at=250n
meas tran half_first find half_bit at=250n
meas tran gain_trial find gain_word at=600n
meas tran rows_gain_trial find rows_word at=600n
meas tran offset_final find offset_word at=1.35u
meas tran gain_final find gain_word at=1.35u
meas tran offset_half_final find offset_half_bit at=1.35u
meas tran gain_half_final find gain_half_bit at=1.35u

if t_done <= t_en
  echo "cal_done never rose"
  quit 1
end

let cal_done_cycles = (t_done - t_en) / 50e-9
let cal_high_cycles = (t_done - t_cal) / 50e-9
print cal_done_cycles
print cal_high_cycles
print offset_first
print rows_first
print half_first
print gain_trial
print rows_gain_trial
print offset_final
print gain_final
print offset_half_final
print gain_half_final
.endc

.end
