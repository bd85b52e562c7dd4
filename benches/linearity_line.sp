frost-tally linearity: line levels of the trim search, stepped within evaluate

.options klu
.include lean_line.inc
.include line_stimulus.inc

* the trim search sets the length of its schedule
.param stop = 100n
.csparam stop_time = {stop}

.control
set num_threads=1
set norefvalue
set wr_singlescale
set wr_vecnames
save v(line)
tran 1n $&stop_time
wrdata line.txt v(line)
.endc
.end
