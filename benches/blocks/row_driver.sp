row_driver block bench

.csparam vsup={vdd}

vsupply supply 0 {vdd}
rsupply supply vdd 5
vground vss 0 0

* slot k of 10 ns sets x, force, cal to bits 0, 1, 2 of k
vx x_source 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
rx x_source x 100
vforce force_source 0 pulse(0 {vdd} 20n 200p 200p 19.8n 40n)
rforce force_source force 100
vcal cal_source 0 pulse(0 {vdd} 40n 200p 200p 39.8n 80n)
rcal cal_source cal 100
vdrive drive_source 0 pulse(0 {vdd} 3n 200p 200p 4.8n 10n)
rdrive drive_source drive 100

xdut x force cal drive a b vdd vss row_driver

* plate switch and mim plate on each output
xgate_a_n a vdd plate_a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_a_p a vss plate_a vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cplate_a plate_a 0 250f
xgate_b_n b vdd plate_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_b_p b vss plate_b vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cplate_b plate_b 0 250f

* 0.5 ma test loads: a high in slot 1, a low in slot 2, b high in slot 7, b low in slot 1
iload_a a 0 pwl(0 0 15.5n 0 15.6n 0.5m 17n 0.5m 17.1n 0 25.5n 0 25.6n -0.5m 27n -0.5m 27.1n 0)
iload_b b 0 pwl(0 0 15.5n 0 15.6n -0.5m 17n -0.5m 17.1n 0 75.5n 0 75.6n 0.5m 77n 0.5m 77.1n 0)

.control
tran 2p 80n
let half = $&vsup / 2
let low = 0.1 * $&vsup
let high = 0.9 * $&vsup

let errors = 0
let a_delay_ns = 0
let b_delay_ns = 0
let plate_settle_ns = 0
let k = 0
while k < 8
  let x = k % 2
  let force = floor(k / 2) % 2
  let cal = floor(k / 4)
  let a_expected = cal * force + (1 - cal) * x
  let b_expected = cal * force
  let start = k * 10n
  let t_on = start + 7.5n
  let t_off = start + 9.8n
  meas tran va find v(a) at=$&t_on
  meas tran vb find v(b) at=$&t_on
  meas tran va_off find v(a) at=$&t_off
  meas tran vb_off find v(b) at=$&t_off
  let errors = errors + (abs(va - a_expected * $&vsup) gt low)
  let errors = errors + (abs(vb - b_expected * $&vsup) gt low)
  let errors = errors + (va_off gt low) + (vb_off gt low)
  meas tran t_drive when v(drive)=half rise=1 td=$&start
  if a_expected
    meas tran t_a when v(a)=half rise=1 td=$&start
    meas tran t_plate when v(plate_a)=high rise=1 td=$&start
    let a_delay_ns = max(a_delay_ns, (t_a - t_drive) * 1e9)
    let plate_settle_ns = max(plate_settle_ns, (t_plate - t_a) * 1e9)
  end
  if b_expected
    meas tran t_b when v(b)=half rise=1 td=$&start
    let b_delay_ns = max(b_delay_ns, (t_b - t_drive) * 1e9)
  end
  let k = k + 1
end

* output resistance from the 0.5 ma steps
meas tran a_high_free find v(a) at=15.4n
meas tran a_high_load find v(a) at=16.9n
meas tran a_low_free find v(a) at=25.4n
meas tran a_low_load find v(a) at=26.9n
meas tran b_high_free find v(b) at=75.4n
meas tran b_high_load find v(b) at=76.9n
meas tran b_low_free find v(b) at=15.4n
meas tran b_low_load find v(b) at=16.9n
let a_pullup_ohm = (a_high_free - a_high_load) / 0.5m
let a_pulldown_ohm = (a_low_load - a_low_free) / 0.5m
let b_pullup_ohm = (b_high_free - b_high_load) / 0.5m
let b_pulldown_ohm = (b_low_load - b_low_free) / 0.5m

let violations = (a_pullup_ohm gt 500) + (a_pulldown_ohm gt 500)
let violations = violations + (b_pullup_ohm gt 500) + (b_pulldown_ohm gt 500)

echo "errors = $&errors"
echo "violations = $&violations"
echo "a_delay_ns = $&a_delay_ns"
echo "b_delay_ns = $&b_delay_ns"
echo "plate_settle_ns = $&plate_settle_ns"
echo "a_pullup_ohm = $&a_pullup_ohm"
echo "a_pulldown_ohm = $&a_pulldown_ohm"
echo "b_pullup_ohm = $&b_pullup_ohm"
echo "b_pulldown_ohm = $&b_pulldown_ohm"
.endc

.end
