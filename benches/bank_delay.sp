frost-tally comparator bank, decision delay at small overdrive beyond each switching point

* KLU: the drawn bank's 2,775 capacitors make a matrix that the default solver factors slowly
* (at ss, -40 C, run outside signoff with device bypass on in both runs, the bench took 272 against
* 388 CPU seconds with KLU, its delays within 1 ps)
.options klu

vsupply vsrc 0 {vdd}
rsupply vsrc vdd 5

* line from reset to its level through a source resistance, settled to 0.01 LSB within 3 ns;
* vsweep serves the dc sweep
vsweep sweep 0 0
vstep linesrc sweep pulse(0 0.9 1n 200p 200p 1 2)
rline linesrc line 100
cline line 0 4p

* phases as the phase generator drives them at ss, -40 C: keepers while the line settles,
* precharge until 3 ns after the evaluate edge, then the footer, and the latch after it;
* footer and precharge held in evaluate through vfoothold and vprehold for the dc sweep
.param latch_at = 13.4n
vfoothold foothold 0 0
vfoot footsrc foothold pulse(0 {vdd} 4n 200p 200p 1 2)
rfoot footsrc foot 100
vprehold prehold 0 0
vpre presrc prehold pulse({vdd} 0 4n 200p 200p 1 2)
rpre presrc pre 100
vsettle settlesrc 0 pulse(0 {vdd} 1n 200p 200p 2.8n 100n)
rsettle settlesrc settle 100
vlatch latchsrc 0 pulse(0 {vdd} {latch_at} 200p 200p 1 2)
rlatch latchsrc latch 100

xdut line foot pre settle latch tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 bow0 bow1 bow2 bow3 vdd 0 comparator_bank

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
.csparam latch_time={latch_at}
.control
set num_threads=1
save v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7) v(tb8) v(tb9) v(tb10) v(tb11) v(tb12) v(tb13) v(tb14) v(tb15)
let half = vddc/2

* static switching points, kept in the const plot across the runs: a coarse sweep brackets each
* one and a fine sweep across the bracket places it, because in HSPICE compatibility every dc
* point is a full operating point
setplot const
let static = vector(16)*0
let clocked = vector(16)*0
let lsb = 0
let low = 0
let high = 0
let middle = 0
let final = 0
let last = 0
alter vfoothold dc = $&vddc
alter vprehold dc = -$&vddc
dc vsweep 0.3 1.6 0.002
let i = 1
while i le 15
  let point = -1
  meas dc point when v(tb$&i)=$&half fall=1
  if point lt 0
    echo "error: comparator $&i does not switch in the coarse dc sweep"
    quit 1
  end
  let static[i] = point
  let i = i + 1
end
destroy
let i = 1
while i le 15
  let from = static[i] - 0.0015
  let to = static[i] + 0.0015
  dc vsweep $&from $&to 0.0001
  let point = -1
  meas dc point when v(tb$&i)=$&half fall=1
  if point lt 0
    echo "error: comparator $&i does not switch in its fine dc sweep"
    quit 1
  end
  let static[i] = point
  destroy
  let i = i + 1
end
alter vfoothold dc = 0
alter vprehold dc = 0
let lsb[0] = (static[14] - static[2])/12
let lsb_mv = lsb*1000
echo "calibrated_lsb_mv = $&lsb_mv"

* clocked switching points: calibration places the levels against the latched decision, so the
* overdrives below count from it; bisection to 0.5 mV within 32 mV of the static point, each run
* ending 4 ns after the latch closes, when its decision is held
let i = 1
let clocked_static_max_mv = 0
while i le 15
  let low = static[i] - 0.032
  let high = static[i] + 0.032
  let step = 0
  while step lt 7
    let middle = (low + high)/2
    alter @vstep[pulse] = [ 0 $&middle 1n 200p 200p 1 2 ]
    tran 0.5n 15.5n
    let final = v(tb$&i)[length(time) - 1]
    destroy
    if final lt half
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  if high - static[i] gt 0.0319 or static[i] - low gt 0.0319
    echo "error: comparator $&i has no clocked switching point within 32 mV of its static one"
    quit 1
  end
  let clocked[i] = (low + high)/2
  let difference = 1000*abs(clocked[i] - static[i])
  let clocked_static_max_mv = max(clocked_static_max_mv, difference)
  let i = i + 1
end
echo "clocked_static_max_mv = $&clocked_static_max_mv"

* decisions on both sides of each clocked point at 0.1 and 0.15 LSB: the delay is from the
* footer's edge at 4 ns to the output's last crossing of mid-supply, and an output that ends on the
* wrong side fails; the slowest comparator at 0.15 LSB is run again above its point at 0.25 and
* 0.5 LSB
compose overdrive values 0.1 0.15 0.25 0.5
let worst = vector(4)*0
let slowest = 1
let near = 0.05*vddc
let far = 0.95*vddc
let k = 0
while k lt 4
  let side = 0
  let sides = 2 - (k gt 1)
  while side lt sides
    let sign = 1 - 2*side
    let i = 1
    let last_comparator = 15
    if k gt 1
      let i = slowest
      let last_comparator = slowest
    end
    while i le last_comparator
      let target = clocked[i] + sign*overdrive[k]*lsb
      alter @vstep[pulse] = [ 0 $&target 1n 200p 200p 1 2 ]
      tran 0.2n 16n
      let last = 4n
      if vecmin(v(tb$&i)) lt half and vecmax(v(tb$&i)) gt half
        meas tran last when v(tb$&i)=$&half cross=last
      end
      let final = v(tb$&i)[length(time) - 1]
      if (sign gt 0 and final gt near) or (sign lt 0 and final lt far)
        echo "error: comparator $&i not settled on its side at overdrive index $&k"
        quit 1
      end
      let delay = (last - 4n)/1n
      if k eq 1 and delay gt worst[1]
        let slowest = i
      end
      let worst[k] = max(worst[k], delay)
      destroy
      let i = i + 1
    end
    let side = side + 1
  end
  let k = k + 1
end
let delay_010_ns = worst[0]
let delay_015_ns = worst[1]
let delay_025_ns = worst[2]
let delay_050_ns = worst[3]
echo "slowest_comparator = $&slowest"
echo "delay_010_ns = $&delay_010_ns"
echo "delay_015_ns = $&delay_015_ns"
echo "delay_025_ns = $&delay_025_ns"
echo "delay_050_ns = $&delay_050_ns"
echo "code_valid_ns = $&delay_015_ns"

* latch time constant: comparator 8's clocked point found to 60 nV, then the output's resolution
* below it at 1 mV to 1 uV. While the latch hangs near its trip point tb sits low, and it rises once
* the latch has resolved. A point that resolves before the latch closes (the first stage alone
* decides it, as at 85 C) or on the wrong side (the search's own numerical noise) is left out, and
* the time constant is the slope against ln(1/dv) between the smallest and largest overdrives kept.
* A fine search that leaves the coarse bracket keeps no point.
let low = clocked[8] - 0.001
let high = clocked[8] + 0.001
let step = 0
while step lt 15
  let middle = (low + high)/2
  alter @vstep[pulse] = [ 0 $&middle 1n 200p 200p 1 2 ]
  tran 0.05n 20n
  let final = v(tb8)[length(time) - 1]
  destroy
  if final lt half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let moved = (high - clocked[8] gt 0.00099) or (clocked[8] - low gt 0.00099)
compose small values 1e-3 1e-4 1e-5 1e-6
let resolved = vector(4)*0
let kept = vector(4)*0
let k = 0
while k lt 4
  let target = low - small[k]
  alter @vstep[pulse] = [ 0 $&target 1n 200p 200p 1 2 ]
  tran 0.05n 20n
  let last = latch_time
  if vecmin(v(tb8)) lt half
    meas tran last when v(tb8)=$&half cross=last
  end
  let final = v(tb8)[length(time) - 1]
  if final gt far and last gt latch_time and moved eq 0
    let kept[k] = 1
  end
  let resolved[k] = max(0, (last - latch_time)/1n)
  destroy
  let k = k + 1
end
let first = -1
let final_point = -1
let k = 1
while k lt 4
  if kept[k] gt 0
    if first lt 0
      let first = k
    end
    let final_point = k
  end
  let k = k + 1
end
let tau_points = kept[1] + kept[2] + kept[3]
let latch_tau_ns = 0
if final_point gt first
  let latch_tau_ns = (resolved[final_point] - resolved[first])/ln(small[first]/small[final_point])
end
let resolve_1mv_ns = resolved[0]
let resolve_100uv_ns = resolved[1]
let resolve_10uv_ns = resolved[2]
let resolve_1uv_ns = resolved[3]
echo "resolve_1mv_ns = $&resolve_1mv_ns"
echo "resolve_100uv_ns = $&resolve_100uv_ns"
echo "resolve_10uv_ns = $&resolve_10uv_ns"
echo "resolve_1uv_ns = $&resolve_1uv_ns"
echo "tau_points = $&tau_points"
echo "latch_tau_ns = $&latch_tau_ns"
.endc
.end
