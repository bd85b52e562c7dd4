write_drivers block bench

.csparam vsup={vdd}

vsupply supply 0 {vdd}
rsupply supply vdd 5
vground vss 0 0

* wl_i high for 2 ns in slot i of 4 ns, wl0 also pulses for the cell writes
vwl0 wl0_source 0 pwl(0n 0 1n 0 1.2n {vdd} 3n {vdd} 3.2n 0 75n 0 75.2n {vdd} 77n {vdd} 77.2n 0 79n 0 79.2n {vdd} 81n {vdd} 81.2n 0 83n 0 83.2n {vdd} 85n {vdd} 85.2n 0 87n 0 87.2n {vdd} 89n {vdd} 89.2n 0)
rwl0 wl0_source wl0 100
vwl1 wl1_source 0 pulse(0 {vdd} 5n 200p 200p 1.8n 200n)
rwl1 wl1_source wl1 100
vwl2 wl2_source 0 pulse(0 {vdd} 9n 200p 200p 1.8n 200n)
rwl2 wl2_source wl2 100
vwl3 wl3_source 0 pulse(0 {vdd} 13n 200p 200p 1.8n 200n)
rwl3 wl3_source wl3 100
vwl4 wl4_source 0 pulse(0 {vdd} 17n 200p 200p 1.8n 200n)
rwl4 wl4_source wl4 100
vwl5 wl5_source 0 pulse(0 {vdd} 21n 200p 200p 1.8n 200n)
rwl5 wl5_source wl5 100
vwl6 wl6_source 0 pulse(0 {vdd} 25n 200p 200p 1.8n 200n)
rwl6 wl6_source wl6 100
vwl7 wl7_source 0 pulse(0 {vdd} 29n 200p 200p 1.8n 200n)
rwl7 wl7_source wl7 100
vwl8 wl8_source 0 pulse(0 {vdd} 33n 200p 200p 1.8n 200n)
rwl8 wl8_source wl8 100
vwl9 wl9_source 0 pulse(0 {vdd} 37n 200p 200p 1.8n 200n)
rwl9 wl9_source wl9 100
vwl10 wl10_source 0 pulse(0 {vdd} 41n 200p 200p 1.8n 200n)
rwl10 wl10_source wl10 100
vwl11 wl11_source 0 pulse(0 {vdd} 45n 200p 200p 1.8n 200n)
rwl11 wl11_source wl11 100
vwl12 wl12_source 0 pulse(0 {vdd} 49n 200p 200p 1.8n 200n)
rwl12 wl12_source wl12 100
vwl13 wl13_source 0 pulse(0 {vdd} 53n 200p 200p 1.8n 200n)
rwl13 wl13_source wl13 100
vwl14 wl14_source 0 pulse(0 {vdd} 57n 200p 200p 1.8n 200n)
rwl14 wl14_source wl14 100
vwl15 wl15_source 0 pulse(0 {vdd} 61n 200p 200p 1.8n 200n)
rwl15 wl15_source wl15 100

* wen high through the word slots, which it gates
* write sequence from 66 ns: hold, hold, write 1, write 0, hold, write 1
vwen wen_source 0 pwl(0n {vdd} 64n {vdd} 64.2n 0 74n 0 74.2n {vdd} 82n {vdd} 82.2n 0 86n 0 86.2n {vdd})
rwen wen_source wen 100
vwdata wdata_source 0 pwl(0n 0 70n 0 70.2n {vdd} 78n {vdd} 78.2n 0 86n 0 86.2n {vdd})
rwdata wdata_source wdata 100

xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wdata wen word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11 word12 word13 word14 word15 bl blb vdd vss write_drivers

cword0 word0 0 10f
cword1 word1 0 10f
cword2 word2 0 10f
cword3 word3 0 10f
cword4 word4 0 10f
cword5 word5 0 10f
cword6 word6 0 10f
cword7 word7 0 10f
cword8 word8 0 10f
cword9 word9 0 10f
cword10 word10 0 10f
cword11 word11 0 10f
cword12 word12 0 10f
cword13 word13 0 10f
cword14 word14 0 10f
cword15 word15 0 10f
cbl bl 0 60f
cblb blb 0 60f

* one 6t cell on word0
xcell_access_q bl word0 q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcell_access_qb blb word0 qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcell_down_q q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcell_up_q q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcell_down_qb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcell_up_qb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ic v(q)=0 v(qb)={vdd}

.control
tran 5p 92n
let half = $&vsup / 2
let low = 0.1 * $&vsup
let high = 0.9 * $&vsup

* word buffers, every word sampled in every slot
let errors = 0
let word_delay_ns = 0
let slot = 0
while slot < 16
  let t = slot * 4n + 2.8n
  let line = 0
  while line < 16
    meas tran level find v(word$&line) at=$&t
    if line eq slot
      let errors = errors + (level lt high)
    else
      let errors = errors + (level gt low)
    end
    let line = line + 1
  end
  let start = slot * 4n
  meas tran t_in when v(wl$&slot)=half rise=1 td=$&start
  meas tran t_out when v(word$&slot)=half rise=1 td=$&start
  let word_delay_ns = max(word_delay_ns, (t_out - t_in) * 1e9)
  meas tran t_in when v(wl$&slot)=half fall=1 td=$&start
  meas tran t_out when v(word$&slot)=half fall=1 td=$&start
  let word_delay_ns = max(word_delay_ns, (t_out - t_in) * 1e9)
  let slot = slot + 1
end

* bit lines: expected bl, blb and cell state per 4 ns slot from 66 ns
compose bl_expected values 1 1 1 0 1 1
compose blb_expected values 1 1 0 1 1 0
compose q_expected values 0 0 1 0 0 1
let step = 0
while step < 6
  let t = 69n + step * 4n
  meas tran vbl find v(bl) at=$&t
  meas tran vblb find v(blb) at=$&t
  let t = 70n + step * 4n
  meas tran vq find v(q) at=$&t
  let errors = errors + (abs(vbl - bl_expected[step] * $&vsup) gt low)
  let errors = errors + (abs(vblb - blb_expected[step] * $&vsup) gt low)
  let errors = errors + (abs(vq - q_expected[step] * $&vsup) gt low)
  let step = step + 1
end

* word0 kept low by wen in the hold slot
meas tran vword find v(word0) at=84n
let errors = errors + (vword gt low)

meas tran t_wen when v(wen)=half rise=1 td=70n
meas tran t_blb when v(blb)=half fall=1 td=70n
meas tran t_blb90 when v(blb)=high fall=1 td=70n
meas tran t_blb10 when v(blb)=low fall=1 td=70n
meas tran t_word when v(word0)=half rise=1 td=74n
meas tran t_q when v(q)=half rise=1 td=74n
let bit_line_delay_ns = (t_blb - t_wen) * 1e9
let bit_line_fall_ns = (t_blb10 - t_blb90) * 1e9
let write_1_ns = (t_q - t_word) * 1e9
meas tran t_word when v(word0)=half rise=1 td=78n
meas tran t_q when v(q)=half fall=1 td=78n
let write_0_ns = (t_q - t_word) * 1e9

echo "errors = $&errors"
echo "word_delay_ns = $&word_delay_ns"
echo "bit_line_delay_ns = $&bit_line_delay_ns"
echo "bit_line_fall_ns = $&bit_line_fall_ns"
echo "write_1_ns = $&write_1_ns"
echo "write_0_ns = $&write_0_ns"
.endc

.end
