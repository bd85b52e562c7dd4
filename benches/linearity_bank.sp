frost-tally linearity: switching points of the bank, dc sweeps of the line at the neutral and final bow codes

* KLU: the same switching points as the default solver in less CPU time (the extracted bank's
* neutral deck at sf, -40 C: 231 against 284 s). Device bypass was tried and dropped: at sf, -40 C
* its sweeps of the extracted bank lost the crossings of comparators 5 to 15 (see the failure notes).
.options klu

* line from the bench's source through 100 ohm, footers on and precharge off, supply through 5 ohm
vsupply vsrc 0 {vdd}
rsupply vsrc vdd 5
vfoot footsrc 0 {vdd}
rfoot footsrc foot 100
rpre pre 0 100
vline linesrc 0 {vdd/2}
rline linesrc line 100

* the bank's schematic, as the mismatch row asks for no drawn bank: the drawn netlist took three
* times as long. The schematic writes each device as the layout folds it, and the drawn bank's
* neutral points at tt lie within 0.02 mV of the schematic's (with one wide device each, the
* drawn points lay 1.1 to 8.0 mV above them at tt and 2.0 to 9.3 mV at ss; design review)
.include comparator_bank.spice

* bow code 3 while calibrating
vbow0 bow0 0 {vdd}
vbow1 bow1 0 {vdd}
vbow2 bow2 0 0
vbow3 bow3 0 0
xbank line foot pre 0 0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 bow0 bow1 bow2 bow3 vdd 0 comparator_bank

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

.csparam vddc = {vdd}

* The deck finds the switching points at the neutral code. The trim search keeps its ngspice open
* and then sends linearity_bank_final.cmd for the engine's final code, on the same circuit and so
* with the same mismatch (one load of the bank a sample where there were two).
.control
set num_threads=1
set norefvalue
set wr_singlescale
set wr_vecnames
let half = vddc/2
let low = 0.3*vddc
let high = 0.75*vddc

* neutral code: a coarse sweep, then 0.1 mV steps within 1.1 mV of each crossing, which holds the
* point: between two coarse points 2 mV apart the crossing reads at their middle, within 1 mV. The
* fine points lie on the grid that a 1.5 mV window gave, and so give the same switching points.
* Two windows a comparator (0.4 mV steps, then 0.1 mV steps across the one that held the crossing)
* gave the same points but took more Newton iterations (the neutral deck of tt sample 1: 9,391
* against 7,038), as each window's first point is an operating point and 0.4 mV steps across the
* steep transition converge slowly.
dc vline $&low $&high 2e-3
wrdata neutral_coarse.txt v(line) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7) v(tb8) v(tb9) v(tb10) v(tb11) v(tb12) v(tb13) v(tb14) v(tb15)
set coarse = $curplot
foreach i 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  setplot $coarse
  let crossing = -1
  meas dc crossing when v(tb$i)=half fall=1
  let start = crossing - 1.1e-3
  let stop = crossing + 1.1e-3
  dc vline $&start $&stop 1e-4
  let crossing = -1
  meas dc crossing when v(tb$i)=half fall=1
  echo "neutral_t$i = $&crossing"
end
.endc
.end
