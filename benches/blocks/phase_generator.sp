phase_generator block bench

.csparam vsup={vdd}

vsupply supply 0 {vdd}
rsupply supply vdd 5
vground vss 0 0

* clk high is reset, falls at 25 ns and every 50 ns after
vclk clk_source 0 pulse(0 {vdd} 0 200p 200p 24.8n 50n)
rclk clk_source clk 100
* en drops inside the third evaluate phase and returns inside the next reset phase
ven en_source 0 pwl(0 {vdd} 137n {vdd} 137.2n 0 180n 0 180.2n {vdd})
ren en_source en 100

xdut clk en rst drive foot pre settle latch vdd vss phase_generator

cdrive drive 0 1.2p
cfoot foot 0 150f
cpre pre 0 350f
crst rst 0 50f
csettle settle 0 60f
clatch latch 0 60f

.control
tran 5p 250n
let half = $&vsup / 2
let low = 0.1 * $&vsup
let high = 0.9 * $&vsup

* levels sampled late in each phase
let errors = 0
let phase = 0
while phase < 10
  let t = 20n + phase * 25n
  let evaluate = (phase % 2) eq 1
  if t gt 130n
    if t lt 185n
      let evaluate = 0
    end
  end
  meas tran vr find v(rst) at=$&t
  meas tran vd find v(drive) at=$&t
  meas tran vf find v(foot) at=$&t
  meas tran vp find v(pre) at=$&t
  let enabled = 1
  if t gt 140n
    if t lt 180n
      let enabled = 0
    end
  end
  if evaluate
    let errors = errors + (vr gt low) + (vd lt high) + (vf lt high) + (vp gt low)
  else
    let errors = errors + (vr lt high) + (vd gt low) + (vf gt low)
    if enabled
      let errors = errors + (vp lt high)
    else
      let errors = errors + (vp gt low)
    end
  end
  let phase = phase + 1
end

* clk falling at 75 ns
meas tran t_clk_fall when v(clk)=half fall=1 td=74n
meas tran t_rst_fall when v(rst)=half fall=1 td=74n
meas tran t_drive_start when v(drive)=low rise=1 td=74n
meas tran t_drive_rise10 when v(drive)=low rise=1 td=74n
meas tran t_drive_rise90 when v(drive)=high rise=1 td=74n
meas tran t_foot_start when v(foot)=low rise=1 td=74n
meas tran t_drive_half when v(drive)=half rise=1 td=74n
meas tran t_foot_half when v(foot)=half rise=1 td=74n
meas tran t_pre_fall when v(pre)=half fall=1 td=74n
meas tran t_pre_rise when v(pre)=half rise=1 td=99n

meas tran t_latch_half when v(latch)=half rise=1 td=74n
meas tran t_settle_rise when v(settle)=half rise=1 td=74n
meas tran t_settle_fall when v(settle)=half fall=1 td=74n

* clk rising at 100 ns
meas tran t_clk_rise when v(clk)=half rise=1 td=99n
meas tran t_drive_fall when v(drive)=half fall=1 td=99n
meas tran t_foot_fall when v(foot)=half fall=1 td=99n
meas tran t_drive_fall90 when v(drive)=high fall=1 td=99n
meas tran t_drive_fall10 when v(drive)=low fall=1 td=99n
meas tran t_foot_fall10 when v(foot)=low fall=1 td=99n
meas tran t_rst_start when v(rst)=low rise=1 td=99n
meas tran t_latch_fall when v(latch)=half fall=1 td=99n

* en falling at 137 ns
meas tran t_en_fall when v(en)=half fall=1 td=136n
meas tran t_en_drive when v(drive)=half fall=1 td=136n
meas tran t_en_rst when v(rst)=half rise=1 td=136n

let rst_fall_ns = (t_rst_fall - t_clk_fall) * 1e9
let rst_to_drive_ns = (t_drive_start - t_rst_fall) * 1e9
let rst_to_foot_ns = (t_foot_start - t_rst_fall) * 1e9
let drive_hold_ns = (t_drive_fall - t_clk_rise) * 1e9
let foot_hold_ns = (t_foot_fall - t_clk_rise) * 1e9
let drive_to_rst_ns = (t_rst_start - max(t_drive_fall10, t_foot_fall10)) * 1e9
let drive_rise_ns = (t_drive_rise90 - t_drive_rise10) * 1e9
let drive_fall_ns = (t_drive_fall10 - t_drive_fall90) * 1e9
let en_to_drive_ns = (t_en_drive - t_en_fall) * 1e9
let en_to_rst_ns = (t_en_rst - t_en_fall) * 1e9
let foot_delay_ns = (t_foot_half - t_drive_half) * 1e9
let pre_to_foot_ns = (t_foot_half - t_pre_fall) * 1e9
let pre_rise_ns = (t_pre_rise - t_clk_rise) * 1e9
let latch_delay_ns = (t_latch_half - t_foot_half) * 1e9
let latch_fall_ns = (t_latch_fall - t_clk_rise) * 1e9
let settle_rise_ns = (t_settle_rise - t_clk_fall) * 1e9
let settle_to_pre_ns = (t_settle_fall - t_pre_fall) * 1e9

let violations = (rst_to_drive_ns lt 0.2) + (rst_to_foot_ns lt 0.2)
let violations = violations + (drive_hold_ns lt 0.5) + (drive_hold_ns gt 1.5)
let violations = violations + (foot_hold_ns lt 0.5) + (foot_hold_ns gt 1.5)
let violations = violations + (drive_to_rst_ns le 0)
let violations = violations + (drive_rise_ns gt 0.4) + (drive_fall_ns gt 0.4)
let violations = violations + (foot_delay_ns lt 2) + (foot_delay_ns gt 6)

* the latch closes after the first stages have moved and before the code is taken; the keepers
* let go no later than pre falls
let violations = violations + (latch_delay_ns lt 4) + (latch_delay_ns gt 12) + (latch_fall_ns gt 2)
let violations = violations + (settle_to_pre_ns gt 0.3)

echo "errors = $&errors"
echo "violations = $&violations"
echo "rst_fall_ns = $&rst_fall_ns"
echo "rst_to_drive_ns = $&rst_to_drive_ns"
echo "rst_to_foot_ns = $&rst_to_foot_ns"
echo "drive_hold_ns = $&drive_hold_ns"
echo "foot_hold_ns = $&foot_hold_ns"
echo "drive_to_rst_ns = $&drive_to_rst_ns"
echo "drive_rise_ns = $&drive_rise_ns"
echo "drive_fall_ns = $&drive_fall_ns"
echo "en_to_drive_ns = $&en_to_drive_ns"
echo "en_to_rst_ns = $&en_to_rst_ns"
echo "foot_delay_ns = $&foot_delay_ns"
echo "pre_to_foot_ns = $&pre_to_foot_ns"
echo "pre_rise_ns = $&pre_rise_ns"
echo "latch_delay_ns = $&latch_delay_ns"
echo "latch_fall_ns = $&latch_fall_ns"
echo "settle_rise_ns = $&settle_rise_ns"
echo "settle_to_pre_ns = $&settle_to_pre_ns"
.endc

.end
