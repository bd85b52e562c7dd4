frost-tally model: line levels stepped within evaluate, with the bank and encoder on the line

.options klu
.include lean_line.inc
.include line_stimulus.inc

* bank and encoder as in the column, extracted where drawn
xbank line foot pre settle latch tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 bow0 bow1 bow2 bow3 vdd 0 comparator_bank
xencoder tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 b3 b2 b1 b0 vdd 0 encoder
cb3 b3 0 10f
cb2 b2 0 10f
cb1 b1 0 10f
cb0 b0 0 10f

* bow code, held for the whole run
.param bow_bit0 = 1
.param bow_bit1 = 1
.param bow_bit2 = 0
.param bow_bit3 = 0
vbow0 bow0 0 {vdd*bow_bit0}
vbow1 bow1 0 {vdd*bow_bit1}
vbow2 bow2 0 {vdd*bow_bit2}
vbow3 bow3 0 {vdd*bow_bit3}

* the bench sets the length of its schedule
.param stop = 100n
.csparam stop_time = {stop}

.control
set num_threads=1
set norefvalue
set wr_singlescale
set wr_vecnames
set xtrtol=7
save v(line)
tran 1n $&stop_time
wrdata line.txt v(line)
.endc
.end
