* Commands of the linearity bench's bank deck at the engine's final bow code. The trim search
* sends them, one a line, to the ngspice that loaded benches/linearity_bank.sp and found the
* neutral points, after "let final = CODE"; the circuit and its mismatch are the same.
let level = vddc*(final % 2)
alter vbow0 dc = $&level
let level = vddc*(floor(final/2) % 2)
alter vbow1 dc = $&level
let level = vddc*(floor(final/4) % 2)
alter vbow2 dc = $&level
let level = vddc*(floor(final/8) % 2)
alter vbow3 dc = $&level
dc vline $&low $&high 2e-3
wrdata final_coarse.txt v(line) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7) v(tb8) v(tb9) v(tb10) v(tb11) v(tb12) v(tb13) v(tb14) v(tb15)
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
  echo "final_t$i = $&crossing"
end
