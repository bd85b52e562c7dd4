frost-tally comparator bank disabled: footers off, line held at ground by the reset switch

vsupply vsrc 0 {vdd}
rsupply vsrc vdd 5
vfoot footsrc 0 0
rfoot footsrc foot 100
vreset rstsrc 0 {vdd}
rreset rstsrc rst 100

xreset rst line 0 reset_switch
cwire line 0 200f
xdut line foot 0 0 0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 vdd vdd 0 0 vdd 0 comparator_bank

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

* idle current from a transient, since a failed operating point would pass silently
.control
set num_threads=1
save i(vsupply)
tran 1n 400n
meas tran idle avg i(vsupply) from=200n to=400n
let disabled_current_ua = -idle*1e6
echo "disabled_current_ua = $&disabled_current_ua"
.endc
.end
