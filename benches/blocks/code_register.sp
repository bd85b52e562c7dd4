code_register block bench

.csparam vsup={vdd}

vsupply supply 0 {vdd}
rsupply supply vdd 5
vground vss 0 0

* function: a new code every 5 ns, clk rising 2.5 ns after each change
vclk clk_source 0 pulse(0 {vdd} 2.4n 200p 200p 2.3n 5n)
rclk clk_source clk 100
vd3 d3_source 0 pwl(0 0 40n 0 40.2n {vdd} 80n {vdd} 80.2n 0 85n 0 85.2n {vdd} 90n {vdd} 90.2n 0 95n 0 95.2n {vdd} 100n {vdd} 100.2n 0)
rd3 d3_source d3 100
vd2 d2_source 0 pwl(0 0 20n 0 20.2n {vdd} 40n {vdd} 40.2n 0 60n 0 60.2n {vdd} 80n {vdd} 80.2n 0 85n 0 85.2n {vdd} 95n {vdd} 95.2n 0)
rd2 d2_source d2 100
vd1 d1_source 0 pwl(0 0 10n 0 10.2n {vdd} 20n {vdd} 20.2n 0 30n 0 30.2n {vdd} 40n {vdd} 40.2n 0 50n 0 50.2n {vdd} 60n {vdd} 60.2n 0 70n 0 70.2n {vdd} 80n {vdd} 80.2n 0 85n 0 85.2n {vdd} 90n {vdd} 90.2n 0 95n 0 95.2n {vdd} 100n {vdd} 100.2n 0)
rd1 d1_source d1 100
vd0 d0_source 0 pwl(0 0 5n 0 5.2n {vdd} 10n {vdd} 10.2n 0 15n 0 15.2n {vdd} 20n {vdd} 20.2n 0 25n 0 25.2n {vdd} 30n {vdd} 30.2n 0 35n 0 35.2n {vdd} 40n {vdd} 40.2n 0 45n 0 45.2n {vdd} 50n {vdd} 50.2n 0 55n 0 55.2n {vdd} 60n {vdd} 60.2n 0 65n 0 65.2n {vdd} 70n {vdd} 70.2n 0 75n 0 75.2n {vdd} 80n {vdd} 80.2n 0 85n 0 85.2n {vdd} 95n {vdd} 95.2n 0)
rd0 d0_source d0 100

xdut clk d3 d2 d1 d0 q3 q2 q1 q0 vdd vss code_register
cq3 q3 0 20f
cq2 q2 0 20f
cq1 q1 0 20f
cq0 q0 0 20f

* timing: clk edges at 2 ns and 7 ns, data leaves its old value at t_new and returns at t_back
* d3 and d1 rise, d2 and d0 fall
.param t_new=4n t_back=20n
vtiming_clk timing_clk_source 0 pulse(0 {vdd} 1.9n 200p 200p 2.3n 5n)
rtiming_clk timing_clk_source timing_clk 100
vtiming_rise rise_source 0 pwl(0 0 {t_new-0.1n} 0 {t_new+0.1n} {vdd} {t_back-0.1n} {vdd} {t_back+0.1n} 0)
vtiming_fall fall_source 0 pwl(0 {vdd} {t_new-0.1n} {vdd} {t_new+0.1n} 0 {t_back-0.1n} 0 {t_back+0.1n} {vdd})
rtiming_d3 rise_source timing_d3 100
rtiming_d2 fall_source timing_d2 100
rtiming_d1 rise_source timing_d1 100
rtiming_d0 fall_source timing_d0 100
xtiming timing_clk timing_d3 timing_d2 timing_d1 timing_d0 timing_q3 timing_q2 timing_q1 timing_q0 vdd vss code_register
ctiming_q3 timing_q3 0 20f
ctiming_q2 timing_q2 0 20f
ctiming_q1 timing_q1 0 20f
ctiming_q0 timing_q0 0 20f

.control
tran 2p 105n
compose codes values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 0 15 5 10 0
let slots = 21
let half = $&vsup / 2
let low = 0.1 * $&vsup

* function, sampled 2 ns after each capturing edge
let errors = 0
let clock_to_q_ns = 0
let k = 0
while k < slots
  let t_edge = k * 5n + 2.5n
  let t_sample = t_edge + 2n
  let bit = 0
  while bit < 4
    let weight = 2 ^ bit
    let new = floor(codes[k] / weight) % 2
    let old = 0
    if k gt 0
      let old = floor(codes[k - 1] / weight) % 2
    end
    meas tran level find v(q$&bit) at=$&t_sample
    let errors = errors + (abs(level - new * $&vsup) gt low)
    if new ne old
      let t_start = k * 5n
      meas tran t_clk when v(clk)=half rise=1 td=$&t_start
      meas tran t_q when v(q$&bit)=half cross=1 td=$&t_clk
      let clock_to_q_ns = max(clock_to_q_ns, (t_q - t_clk) * 1e9)
    end
    let bit = bit + 1
  end
  let k = k + 1
end

* state is kept in shell variables because every tran starts a new plot
set half = "$&half"
set errors = "$&errors"
set clock_to_q_ns = "$&clock_to_q_ns"

* nominal clock to q of the timing copy, with 2 ns of setup
alterparam t_new=5n
reset
tran 2p 10n
meas tran t_clk when v(timing_clk)=$half rise=2
let nominal = 0
meas tran t_q when v(timing_q3)=$half cross=1 td=$&t_clk
let nominal = max(nominal, t_q - t_clk)
meas tran t_q when v(timing_q2)=$half cross=1 td=$&t_clk
let nominal = max(nominal, t_q - t_clk)
meas tran t_q when v(timing_q1)=$half cross=1 td=$&t_clk
let nominal = max(nominal, t_q - t_clk)
meas tran t_q when v(timing_q0)=$half cross=1 td=$&t_clk
let nominal = max(nominal, t_q - t_clk)
let check_time = t_clk + 1.1 * nominal
set check_time = "$&check_time"
let nominal_clock_to_q_ns = nominal * 1e9
set nominal_clock_to_q_ns = "$&nominal_clock_to_q_ns"

* pass means every bit reaches half swing within 1.1 times the nominal clock to q and stays

* setup by bisection between -0.5 ns and 1 ns
set low = -0.5e-9
set high = 1e-9
let offset = 1n
set offset = "$&offset"
let t_new = 7n - offset
alterparam t_new=$&t_new
alterparam t_back=20n
reset
tran 2p 10n
let pass = 1
meas tran level find v(timing_q3) at=$check_time
meas tran level_end find v(timing_q3) at=9.9n
let pass = pass * (level gt $half) * (level_end gt $half)
meas tran level find v(timing_q2) at=$check_time
meas tran level_end find v(timing_q2) at=9.9n
let pass = pass * (level lt $half) * (level_end lt $half)
meas tran level find v(timing_q1) at=$check_time
meas tran level_end find v(timing_q1) at=9.9n
let pass = pass * (level gt $half) * (level_end gt $half)
meas tran level find v(timing_q0) at=$check_time
meas tran level_end find v(timing_q0) at=9.9n
let pass = pass * (level lt $half) * (level_end lt $half)
let errors = $errors + (1 - pass)
set errors = "$&errors"
let offset = -0.5n
set offset = "$&offset"
let t_new = 7n - offset
alterparam t_new=$&t_new
alterparam t_back=20n
reset
tran 2p 10n
let pass = 1
meas tran level find v(timing_q3) at=$check_time
meas tran level_end find v(timing_q3) at=9.9n
let pass = pass * (level gt $half) * (level_end gt $half)
meas tran level find v(timing_q2) at=$check_time
meas tran level_end find v(timing_q2) at=9.9n
let pass = pass * (level lt $half) * (level_end lt $half)
meas tran level find v(timing_q1) at=$check_time
meas tran level_end find v(timing_q1) at=9.9n
let pass = pass * (level gt $half) * (level_end gt $half)
meas tran level find v(timing_q0) at=$check_time
meas tran level_end find v(timing_q0) at=9.9n
let pass = pass * (level lt $half) * (level_end lt $half)
let errors = $errors + pass
set errors = "$&errors"
repeat 14
  let offset = ($low + $high) / 2
  set offset = "$&offset"
  let t_new = 7n - offset
  alterparam t_new=$&t_new
  alterparam t_back=20n
  reset
  tran 2p 10n
  let pass = 1
  meas tran level find v(timing_q3) at=$check_time
  meas tran level_end find v(timing_q3) at=9.9n
  let pass = pass * (level gt $half) * (level_end gt $half)
  meas tran level find v(timing_q2) at=$check_time
  meas tran level_end find v(timing_q2) at=9.9n
  let pass = pass * (level lt $half) * (level_end lt $half)
  meas tran level find v(timing_q1) at=$check_time
  meas tran level_end find v(timing_q1) at=9.9n
  let pass = pass * (level gt $half) * (level_end gt $half)
  meas tran level find v(timing_q0) at=$check_time
  meas tran level_end find v(timing_q0) at=9.9n
  let pass = pass * (level lt $half) * (level_end lt $half)
  if pass
    set high = "$offset"
  else
    set low = "$offset"
  end
end
let setup_ns = $high * 1e9
set setup_ns = "$&setup_ns"

* hold by bisection between -0.5 ns and 1 ns
set low = -0.5e-9
set high = 1e-9
let offset = 1n
set offset = "$&offset"
let t_back = 7n + offset
alterparam t_new=4n
alterparam t_back=$&t_back
reset
tran 2p 10n
let pass = 1
meas tran level find v(timing_q3) at=$check_time
meas tran level_end find v(timing_q3) at=9.9n
let pass = pass * (level gt $half) * (level_end gt $half)
meas tran level find v(timing_q2) at=$check_time
meas tran level_end find v(timing_q2) at=9.9n
let pass = pass * (level lt $half) * (level_end lt $half)
meas tran level find v(timing_q1) at=$check_time
meas tran level_end find v(timing_q1) at=9.9n
let pass = pass * (level gt $half) * (level_end gt $half)
meas tran level find v(timing_q0) at=$check_time
meas tran level_end find v(timing_q0) at=9.9n
let pass = pass * (level lt $half) * (level_end lt $half)
let errors = $errors + (1 - pass)
set errors = "$&errors"
let offset = -0.5n
set offset = "$&offset"
let t_back = 7n + offset
alterparam t_new=4n
alterparam t_back=$&t_back
reset
tran 2p 10n
let pass = 1
meas tran level find v(timing_q3) at=$check_time
meas tran level_end find v(timing_q3) at=9.9n
let pass = pass * (level gt $half) * (level_end gt $half)
meas tran level find v(timing_q2) at=$check_time
meas tran level_end find v(timing_q2) at=9.9n
let pass = pass * (level lt $half) * (level_end lt $half)
meas tran level find v(timing_q1) at=$check_time
meas tran level_end find v(timing_q1) at=9.9n
let pass = pass * (level gt $half) * (level_end gt $half)
meas tran level find v(timing_q0) at=$check_time
meas tran level_end find v(timing_q0) at=9.9n
let pass = pass * (level lt $half) * (level_end lt $half)
let errors = $errors + pass
set errors = "$&errors"
repeat 14
  let offset = ($low + $high) / 2
  set offset = "$&offset"
  let t_back = 7n + offset
  alterparam t_new=4n
  alterparam t_back=$&t_back
  reset
  tran 2p 10n
  let pass = 1
  meas tran level find v(timing_q3) at=$check_time
  meas tran level_end find v(timing_q3) at=9.9n
  let pass = pass * (level gt $half) * (level_end gt $half)
  meas tran level find v(timing_q2) at=$check_time
  meas tran level_end find v(timing_q2) at=9.9n
  let pass = pass * (level lt $half) * (level_end lt $half)
  meas tran level find v(timing_q1) at=$check_time
  meas tran level_end find v(timing_q1) at=9.9n
  let pass = pass * (level gt $half) * (level_end gt $half)
  meas tran level find v(timing_q0) at=$check_time
  meas tran level_end find v(timing_q0) at=9.9n
  let pass = pass * (level lt $half) * (level_end lt $half)
  if pass
    set high = "$offset"
  else
    set low = "$offset"
  end
end
let hold_ns = $high * 1e9
set hold_ns = "$&hold_ns"

let errors = $errors
let violations = ($setup_ns ge 0.3) + ($hold_ns ge 0.3)

echo "errors = $&errors"
echo "violations = $&violations"
echo "clock_to_q_ns = $clock_to_q_ns"
echo "nominal_clock_to_q_ns = $nominal_clock_to_q_ns"
echo "setup_ns = $setup_ns"
echo "hold_ns = $hold_ns"
.endc

.end
