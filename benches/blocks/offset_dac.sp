offset_dac block bench

.csparam vsup={vdd}

vsupply supply 0 {vdd}
rsupply supply vdd 5
vground vss 0 0

* slot k of 20 ns: reset for 6 ns, then drive high from 8 ns. Slot 0 holds code 0, slots 1 to 7
* one bit each from o0, slot 8 the half step alone, slot 9 every element.
vdrive drive_source 0 pulse(0 {vdd} 8n 200p 200p 11.6n 20n)
rdrive drive_source drive 100
vrst rst_source 0 pulse({vdd} 0 6n 200p 200p 13.6n 20n)
rrst rst_source rst 100
vo0 o0_source 0 pwl(0 0 19.9n 0 20.1n {vdd} 39.9n {vdd} 40.1n 0 179.9n 0 180.1n {vdd})
vo1 o1_source 0 pwl(0 0 39.9n 0 40.1n {vdd} 59.9n {vdd} 60.1n 0 179.9n 0 180.1n {vdd})
vo2 o2_source 0 pwl(0 0 59.9n 0 60.1n {vdd} 79.9n {vdd} 80.1n 0 179.9n 0 180.1n {vdd})
vo3 o3_source 0 pwl(0 0 79.9n 0 80.1n {vdd} 99.9n {vdd} 100.1n 0 179.9n 0 180.1n {vdd})
vo4 o4_source 0 pwl(0 0 99.9n 0 100.1n {vdd} 119.9n {vdd} 120.1n 0 179.9n 0 180.1n {vdd})
vo5 o5_source 0 pwl(0 0 119.9n 0 120.1n {vdd} 139.9n {vdd} 140.1n 0 179.9n 0 180.1n {vdd})
vo6 o6_source 0 pwl(0 0 139.9n 0 140.1n {vdd} 159.9n {vdd} 160.1n 0 179.9n 0 180.1n {vdd})
vohalf ohalf_source 0 pwl(0 0 159.9n 0 160.1n {vdd})
ro0 o0_source o0 100
ro1 o1_source o1 100
ro2 o2_source o2 100
ro3 o3_source o3 100
ro4 o4_source o4 100
ro5 o5_source o5 100
ro6 o6_source o6 100
rohalf ohalf_source ohalf 100

xdut o6 o5 o4 o3 o2 o1 o0 ohalf drive line vdd vss offset_dac

* the rest of the column line, about 75 cu, and its reset switch
xline line 0 sky130_fd_pr__cap_mim_m3_1 w=95 l=95
xreset line rst vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

.control
tran 10p 200n
let level = vector(10)
let k = 0
while k < 10
  let t_end = k * 20n + 19.5n
  meas tran value find v(line) at=$&t_end
  let level[k] = value
  let k = k + 1
end

* element steps against the mean step of the whole word, in offset codes
let unit = (level[9] - level[0]) / 127.5
let step_error = vector(8)
let worst_dnl_codes = 0
let below = 0
let k = 0
while k < 7
  let weight = (level[k + 1] - level[0]) / unit
  let step_error[k] = weight - 2^k
  let dnl = weight - below - 1
  if abs(dnl) gt abs(worst_dnl_codes)
    let worst_dnl_codes = dnl
  end
  let below = below + weight
  let k = k + 1
end
let step_error[7] = (level[8] - level[0]) / unit - 0.5
let worst_element_error_codes = 0
let k = 0
while k < 8
  if abs(step_error[k]) gt abs(worst_element_error_codes)
    let worst_element_error_codes = step_error[k]
  end
  let k = k + 1
end

let unit_mv = unit * 1000
let errors = (abs(worst_dnl_codes) gt 0.5) + (unit le 0)
echo "errors = $&errors"
echo "unit_mv = $&unit_mv"
echo "worst_dnl_codes = $&worst_dnl_codes"
echo "worst_element_error_codes = $&worst_element_error_codes"
.endc

.end
