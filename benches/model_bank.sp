frost-tally model: switching points of the bank at every bow code

* line from the bench's source through 100 ohm, footers on and precharge off, supply through 5 ohm
vsupply vsrc 0 {vdd}
rsupply vsrc vdd 5
vfoot footsrc 0 {vdd}
rfoot footsrc foot 100
rpre pre 0 100
vline linesrc 0 {vdd/2}
rline linesrc line 100

* bank from the run's cells, extracted where drawn; encoder input load
vbow0 bow0 0 0
vbow1 bow1 0 0
vbow2 bow2 0 0
vbow3 bow3 0 0
xbank line foot pre 0 0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 bow0 bow1 bow2 bow3 vdd 0 comparator_bank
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
let half = vddc/2
let low = 0.3*vddc
let high = 0.75*vddc

* each code: a coarse sweep, then 0.1 mV steps about each crossing
let code = 0
while code lt 16
  let level = vddc*(code % 2)
  alter vbow0 dc = $&level
  let level = vddc*(floor(code/2) % 2)
  alter vbow1 dc = $&level
  let level = vddc*(floor(code/4) % 2)
  alter vbow2 dc = $&level
  let level = vddc*(floor(code/8) % 2)
  alter vbow3 dc = $&level
  dc vline $&low $&high 2e-3
  set coarse = $curplot
  foreach i 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    setplot $coarse
    let crossing = -1
    meas dc crossing when v(tb$i)=half fall=1
    let start = crossing - 1.5e-3
    let stop = crossing + 1.5e-3
    dc vline $&start $&stop 1e-4
    let crossing = -1
    meas dc crossing when v(tb$i)=half fall=1
    echo "bow $&code t$i = $&crossing"
  end
  let code = code + 1
end
.endc
.end
