frost-tally comparator bank, decision delay at small overdrive beyond each switching point

vsupply vsrc 0 {vdd}
rsupply vsrc vdd 5

* line from reset to its level through a source resistance, settled to 0.01 LSB within 3 ns;
* vsweep serves the dc sweep
vsweep sweep 0 0
vstep linesrc sweep pulse(0 0.9 1n 200p 200p 1 2)
rline linesrc line 100
cline line 0 4p

* precharge until 3 ns after the evaluate edge, then the footer on, as the phase generator
* drives them; both held in evaluate through vfoothold and vprehold for the dc sweep
vfoothold foothold 0 0
vfoot footsrc foothold pulse(0 {vdd} 4n 200p 200p 1 2)
rfoot footsrc foot 100
vprehold prehold 0 0
vpre presrc prehold pulse({vdd} 0 4n 200p 200p 1 2)
rpre presrc pre 100

xdut line foot pre tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 bow0 bow1 bow2 bow3 vdd 0 comparator_bank

* bow code 3, the neutral one
rbow0 bow0 vdd 100
rbow1 bow1 vdd 100
rbow2 bow2 0 100
rbow3 bow3 0 100

* encoder input load
ctb1 tb1 0 4f
ctb2 tb2 0 4f
ctb3 tb3 0 4f
ctb4 tb4 0 4f
ctb5 tb5 0 4f
ctb6 tb6 0 4f
ctb7 tb7 0 4f
ctb8 tb8 0 4f
ctb9 tb9 0 4f
ctb10 tb10 0 4f
ctb11 tb11 0 4f
ctb12 tb12 0 4f
ctb13 tb13 0 4f
ctb14 tb14 0 4f
ctb15 tb15 0 4f

.csparam vddc={vdd}
.control
set num_threads=1
save v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7) v(tb8) v(tb9) v(tb10) v(tb11) v(tb12) v(tb13) v(tb14) v(tb15)
let half = vddc/2

* switching points, kept in the const plot across the runs: a coarse sweep brackets each one and a
* fine sweep across the bracket places it, because in HSPICE compatibility every dc point is a full
* operating point
setplot const
let threshold = vector(16)*0
let lsb = 0
alter vfoothold dc = $&vddc
alter vprehold dc = -$&vddc
dc vsweep 0.5 1.3 0.002
let i = 1
while i le 15
  let point = -1
  meas dc point when v(tb$&i)=$&half fall=1
  if point lt 0
    echo "error: comparator $&i does not switch in the coarse dc sweep"
    quit 1
  end
  let threshold[i] = point
  let i = i + 1
end
destroy
let i = 1
while i le 15
  let from = threshold[i] - 0.0015
  let to = threshold[i] + 0.0015
  dc vsweep $&from $&to 0.0001
  let point = -1
  meas dc point when v(tb$&i)=$&half fall=1
  if point lt 0
    echo "error: comparator $&i does not switch in its fine dc sweep"
    quit 1
  end
  let threshold[i] = point
  destroy
  let i = i + 1
end
alter vfoothold dc = 0
alter vprehold dc = 0
let lsb[0] = (threshold[14] - threshold[2])/12
let lsb_mv = lsb*1000
echo "calibrated_lsb_mv = $&lsb_mv"

* decisions: each run stops once tb(i) is near ground, and the delay is from the footer's edge at
* 4 ns to its last crossing of mid-supply
compose overdrive values 0.1 0.15 0.25 0.5
let worst = vector(4)*0
let low = 0.05*vddc
let k = 0
while k lt 4
  let i = 1
  while i le 15
    let target = threshold[i] + overdrive[k]*lsb
    alter @vstep[pulse] = [ 0 $&target 1n 200p 200p 1 2 ]
    stop when v(tb$&i) < $&low
    tran 0.5n 1u
    delete all
    let last = -1
    meas tran last when v(tb$&i)=$&half cross=last
    let final = v(tb$&i)[length(time) - 1]
    if last lt 0 or final gt low
      echo "error: comparator $&i not settled low within 1 us at overdrive index $&k"
      quit 1
    end
    let worst[k] = max(worst[k], (last - 4n)/1n)
    destroy
    let i = i + 1
  end
  let k = k + 1
end
let delay_010_ns = worst[0]
let delay_015_ns = worst[1]
let delay_025_ns = worst[2]
let delay_050_ns = worst[3]
echo "delay_010_ns = $&delay_010_ns"
echo "delay_015_ns = $&delay_015_ns"
echo "delay_025_ns = $&delay_025_ns"
echo "delay_050_ns = $&delay_050_ns"
echo "code_valid_ns = $&delay_015_ns"
.endc
.end
