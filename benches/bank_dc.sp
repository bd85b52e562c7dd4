frost-tally comparator bank, static switching points

vsupply vsrc 0 {vdd}
rsupply vsrc vdd 5
vfoot foot 0 {vdd}
vline line 0 {vdd/2}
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

.control
set num_threads=1
dc vline 0.2 1.5 0.0005
let half = v(vdd)/2
let lsb = v(vdd)/75
let i = 1
while i le 15
  meas dc t$&i when v(tb$&i)=half fall=1
  let i = i + 1
end
meas dc vdd_actual find v(vdd) at=0.9
let offset = (t8 - vdd_actual/2)/(vdd_actual/75)
let span = (t14 - t2)/(12*vdd_actual/75)
echo "t8_offset_lsb = $&offset"
echo "span_ratio = $&span"
.endc
.end
