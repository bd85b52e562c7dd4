frost-tally comparator bank, static switching points and the steps between them

* KLU and fine windows: one 0.5 mV sweep of the extracted bank on the default solver had not
* finished in 15 minutes at ss, -40 C
.options klu

vsupply vsrc 0 {vdd}
rsupply vsrc vdd 5
vfoot foot 0 {vdd}
vline linesrc 0 {vdd/2}
rline linesrc line 100

* bow code 3, the neutral code
xdut line foot 0 0 0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 vdd vdd 0 0 vdd 0 comparator_bank

* encoder input load, two transmission-gate channels per output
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

.csparam vddc = {vdd}

.control
set num_threads=1
save v(vdd) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7) v(tb8) v(tb9) v(tb10) v(tb11) v(tb12) v(tb13) v(tb14) v(tb15)
let half = vddc/2
let low = 0.25*vddc
let high = 0.8*vddc

* a coarse sweep, then 20 uV steps within 1.1 mV of each crossing
let points = vector(16)*0
dc vline $&low $&high 2e-3
set coarse = $curplot
let vdd_actual = -1
meas dc vdd_actual find v(vdd) at=$&half
set supply = "$&vdd_actual"
foreach i 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  setplot $coarse
  let crossing = -1
  meas dc crossing when v(tb$i)=half fall=1
  if crossing lt 0
    echo "error: comparator $i does not switch in the coarse sweep"
    quit 1
  end
  let start = crossing - 1.1e-3
  let stop = crossing + 1.1e-3
  dc vline $&start $&stop 2e-5
  set fine = $curplot
  let crossing = -1
  meas dc crossing when v(tb$i)=half fall=1
  if crossing lt 0
    echo "error: comparator $i does not switch in its fine window"
    quit 1
  end
  echo "t$i = $&crossing"
  set point = "$&crossing"
  setplot const
  let points[$i] = $point
  destroy $fine
end

* steps between neighbouring switching points, against the mean step from T(2) to T(14)
setplot const
let vdd_actual = $supply
let lsb = (points[14] - points[2])/12
let offset = (points[8] - vdd_actual/2)/(vdd_actual/75)
let span = lsb/(vdd_actual/75)
let step_min_ratio = 10
let step_max_ratio = 0
let i = 1
while i lt 15
  let step = points[i + 1] - points[i]
  let step_mv = step*1000
  echo "step$&i = $&step_mv"
  let ratio = step/lsb
  if ratio lt step_min_ratio
    let step_min_ratio = ratio
  end
  if ratio gt step_max_ratio
    let step_max_ratio = ratio
  end
  let i = i + 1
end
echo "t8_offset_lsb = $&offset"
echo "span_ratio = $&span"
echo "step_min_ratio = $&step_min_ratio"
echo "step_max_ratio = $&step_max_ratio"
.endc
.end
