encoder block bench

.csparam vsup={vdd}

vsupply supply 0 {vdd}
rsupply supply vdd 5
vground vss 0 0

* one thermometer code per 5 ns slot: every count from zero, then jumps across the upper bits
vtb1 tb1_source 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 10n 0 10.2n {vdd} 15n {vdd} 15.2n 0 20n 0 20.2n {vdd} 25n {vdd} 25.2n 0 30n 0 30.2n {vdd} 35n {vdd} 35.2n 0 40n 0 40.2n {vdd} 45n {vdd} 45.2n 0 50n 0 50.2n {vdd} 55n {vdd} 55.2n 0 60n 0 60.2n {vdd} 65n {vdd} 65.2n 0 70n 0 70.2n {vdd} 75n {vdd} 75.2n 0 80n 0 80.2n {vdd} 85n {vdd} 85.2n 0 90n 0 90.2n {vdd} 95n {vdd} 95.2n 0 100n 0 100.2n {vdd} 105n {vdd} 105.2n 0 110n 0 110.2n {vdd} 115n {vdd} 115.2n 0 120n 0 120.2n {vdd} 125n {vdd} 125.2n 0 130n 0 130.2n {vdd} 135n {vdd} 135.2n 0 140n 0 140.2n {vdd} 145n {vdd} 145.2n 0 175n 0 175.2n {vdd} 180n {vdd} 180.2n 0 215n 0 215.2n {vdd})
rtb1 tb1_source tb1 100
vtb2 tb2_source 0 pwl(0 {vdd} 15n {vdd} 15.2n 0 20n 0 20.2n {vdd} 25n {vdd} 25.2n 0 30n 0 30.2n {vdd} 35n {vdd} 35.2n 0 40n 0 40.2n {vdd} 45n {vdd} 45.2n 0 50n 0 50.2n {vdd} 55n {vdd} 55.2n 0 60n 0 60.2n {vdd} 65n {vdd} 65.2n 0 70n 0 70.2n {vdd} 75n {vdd} 75.2n 0 80n 0 80.2n {vdd} 85n {vdd} 85.2n 0 90n 0 90.2n {vdd} 95n {vdd} 95.2n 0 100n 0 100.2n {vdd} 105n {vdd} 105.2n 0 110n 0 110.2n {vdd} 115n {vdd} 115.2n 0 120n 0 120.2n {vdd} 125n {vdd} 125.2n 0 130n 0 130.2n {vdd} 135n {vdd} 135.2n 0 140n 0 140.2n {vdd} 145n {vdd} 145.2n 0 175n 0 175.2n {vdd} 180n {vdd} 180.2n 0 185n 0 185.2n {vdd} 190n {vdd} 190.2n 0 215n 0 215.2n {vdd})
rtb2 tb2_source tb2 100
vtb3 tb3_source 0 pwl(0 {vdd} 25n {vdd} 25.2n 0 30n 0 30.2n {vdd} 35n {vdd} 35.2n 0 40n 0 40.2n {vdd} 45n {vdd} 45.2n 0 50n 0 50.2n {vdd} 55n {vdd} 55.2n 0 60n 0 60.2n {vdd} 65n {vdd} 65.2n 0 70n 0 70.2n {vdd} 75n {vdd} 75.2n 0 80n 0 80.2n {vdd} 85n {vdd} 85.2n 0 90n 0 90.2n {vdd} 95n {vdd} 95.2n 0 100n 0 100.2n {vdd} 105n {vdd} 105.2n 0 110n 0 110.2n {vdd} 115n {vdd} 115.2n 0 120n 0 120.2n {vdd} 125n {vdd} 125.2n 0 130n 0 130.2n {vdd} 135n {vdd} 135.2n 0 140n 0 140.2n {vdd} 145n {vdd} 145.2n 0 175n 0 175.2n {vdd} 180n {vdd} 180.2n 0 185n 0 185.2n {vdd} 190n {vdd} 190.2n 0 215n 0 215.2n {vdd})
rtb3 tb3_source tb3 100
vtb4 tb4_source 0 pwl(0 {vdd} 35n {vdd} 35.2n 0 40n 0 40.2n {vdd} 45n {vdd} 45.2n 0 50n 0 50.2n {vdd} 55n {vdd} 55.2n 0 60n 0 60.2n {vdd} 65n {vdd} 65.2n 0 70n 0 70.2n {vdd} 75n {vdd} 75.2n 0 80n 0 80.2n {vdd} 85n {vdd} 85.2n 0 90n 0 90.2n {vdd} 95n {vdd} 95.2n 0 100n 0 100.2n {vdd} 105n {vdd} 105.2n 0 110n 0 110.2n {vdd} 115n {vdd} 115.2n 0 120n 0 120.2n {vdd} 125n {vdd} 125.2n 0 130n 0 130.2n {vdd} 135n {vdd} 135.2n 0 140n 0 140.2n {vdd} 145n {vdd} 145.2n 0 175n 0 175.2n {vdd} 180n {vdd} 180.2n 0 185n 0 185.2n {vdd} 190n {vdd} 190.2n 0 195n 0 195.2n {vdd} 200n {vdd} 200.2n 0 215n 0 215.2n {vdd})
rtb4 tb4_source tb4 100
vtb5 tb5_source 0 pwl(0 {vdd} 45n {vdd} 45.2n 0 50n 0 50.2n {vdd} 55n {vdd} 55.2n 0 60n 0 60.2n {vdd} 65n {vdd} 65.2n 0 70n 0 70.2n {vdd} 75n {vdd} 75.2n 0 80n 0 80.2n {vdd} 85n {vdd} 85.2n 0 90n 0 90.2n {vdd} 95n {vdd} 95.2n 0 100n 0 100.2n {vdd} 105n {vdd} 105.2n 0 110n 0 110.2n {vdd} 115n {vdd} 115.2n 0 120n 0 120.2n {vdd} 125n {vdd} 125.2n 0 130n 0 130.2n {vdd} 135n {vdd} 135.2n 0 140n 0 140.2n {vdd} 145n {vdd} 145.2n 0 175n 0 175.2n {vdd} 180n {vdd} 180.2n 0 185n 0 185.2n {vdd} 190n {vdd} 190.2n 0 195n 0 195.2n {vdd} 200n {vdd} 200.2n 0 205n 0 205.2n {vdd} 210n {vdd} 210.2n 0 215n 0 215.2n {vdd})
rtb5 tb5_source tb5 100
vtb6 tb6_source 0 pwl(0 {vdd} 55n {vdd} 55.2n 0 60n 0 60.2n {vdd} 65n {vdd} 65.2n 0 70n 0 70.2n {vdd} 75n {vdd} 75.2n 0 80n 0 80.2n {vdd} 85n {vdd} 85.2n 0 90n 0 90.2n {vdd} 95n {vdd} 95.2n 0 100n 0 100.2n {vdd} 105n {vdd} 105.2n 0 110n 0 110.2n {vdd} 115n {vdd} 115.2n 0 120n 0 120.2n {vdd} 125n {vdd} 125.2n 0 130n 0 130.2n {vdd} 135n {vdd} 135.2n 0 140n 0 140.2n {vdd} 145n {vdd} 145.2n 0 175n 0 175.2n {vdd} 180n {vdd} 180.2n 0 185n 0 185.2n {vdd} 190n {vdd} 190.2n 0 195n 0 195.2n {vdd} 200n {vdd} 200.2n 0 205n 0 205.2n {vdd} 210n {vdd} 210.2n 0 215n 0 215.2n {vdd})
rtb6 tb6_source tb6 100
vtb7 tb7_source 0 pwl(0 {vdd} 65n {vdd} 65.2n 0 70n 0 70.2n {vdd} 75n {vdd} 75.2n 0 80n 0 80.2n {vdd} 85n {vdd} 85.2n 0 90n 0 90.2n {vdd} 95n {vdd} 95.2n 0 100n 0 100.2n {vdd} 105n {vdd} 105.2n 0 110n 0 110.2n {vdd} 115n {vdd} 115.2n 0 120n 0 120.2n {vdd} 125n {vdd} 125.2n 0 130n 0 130.2n {vdd} 135n {vdd} 135.2n 0 140n 0 140.2n {vdd} 145n {vdd} 145.2n 0 175n 0 175.2n {vdd} 180n {vdd} 180.2n 0 185n 0 185.2n {vdd} 190n {vdd} 190.2n 0 195n 0 195.2n {vdd} 200n {vdd} 200.2n 0 205n 0 205.2n {vdd} 210n {vdd} 210.2n 0 215n 0 215.2n {vdd})
rtb7 tb7_source tb7 100
vtb8 tb8_source 0 pwl(0 {vdd} 75n {vdd} 75.2n 0 80n 0 80.2n {vdd} 85n {vdd} 85.2n 0 90n 0 90.2n {vdd} 95n {vdd} 95.2n 0 100n 0 100.2n {vdd} 105n {vdd} 105.2n 0 110n 0 110.2n {vdd} 115n {vdd} 115.2n 0 120n 0 120.2n {vdd} 125n {vdd} 125.2n 0 130n 0 130.2n {vdd} 135n {vdd} 135.2n 0 140n 0 140.2n {vdd} 145n {vdd} 145.2n 0 150n 0 150.2n {vdd} 155n {vdd} 155.2n 0 160n 0 160.2n {vdd} 165n {vdd} 165.2n 0 175n 0 175.2n {vdd} 180n {vdd} 180.2n 0 185n 0 185.2n {vdd} 190n {vdd} 190.2n 0 195n 0 195.2n {vdd} 200n {vdd} 200.2n 0 205n 0 205.2n {vdd} 210n {vdd} 210.2n 0 215n 0 215.2n {vdd})
rtb8 tb8_source tb8 100
vtb9 tb9_source 0 pwl(0 {vdd} 85n {vdd} 85.2n 0 90n 0 90.2n {vdd} 95n {vdd} 95.2n 0 100n 0 100.2n {vdd} 105n {vdd} 105.2n 0 110n 0 110.2n {vdd} 115n {vdd} 115.2n 0 120n 0 120.2n {vdd} 125n {vdd} 125.2n 0 130n 0 130.2n {vdd} 135n {vdd} 135.2n 0 140n 0 140.2n {vdd} 145n {vdd} 145.2n 0 150n 0 150.2n {vdd} 165n {vdd} 165.2n 0 170n 0 170.2n {vdd} 180n {vdd} 180.2n 0 185n 0 185.2n {vdd} 190n {vdd} 190.2n 0 195n 0 195.2n {vdd} 200n {vdd} 200.2n 0 205n 0 205.2n {vdd} 210n {vdd} 210.2n 0 215n 0 215.2n {vdd})
rtb9 tb9_source tb9 100
vtb10 tb10_source 0 pwl(0 {vdd} 95n {vdd} 95.2n 0 100n 0 100.2n {vdd} 105n {vdd} 105.2n 0 110n 0 110.2n {vdd} 115n {vdd} 115.2n 0 120n 0 120.2n {vdd} 125n {vdd} 125.2n 0 130n 0 130.2n {vdd} 135n {vdd} 135.2n 0 140n 0 140.2n {vdd} 145n {vdd} 145.2n 0 150n 0 150.2n {vdd} 165n {vdd} 165.2n 0 170n 0 170.2n {vdd} 180n {vdd} 180.2n 0 185n 0 185.2n {vdd} 190n {vdd} 190.2n 0 195n 0 195.2n {vdd} 200n {vdd} 200.2n 0 205n 0 205.2n {vdd} 210n {vdd} 210.2n 0 215n 0 215.2n {vdd})
rtb10 tb10_source tb10 100
vtb11 tb11_source 0 pwl(0 {vdd} 105n {vdd} 105.2n 0 110n 0 110.2n {vdd} 115n {vdd} 115.2n 0 120n 0 120.2n {vdd} 125n {vdd} 125.2n 0 130n 0 130.2n {vdd} 135n {vdd} 135.2n 0 140n 0 140.2n {vdd} 145n {vdd} 145.2n 0 150n 0 150.2n {vdd} 165n {vdd} 165.2n 0 170n 0 170.2n {vdd} 180n {vdd} 180.2n 0 185n 0 185.2n {vdd} 190n {vdd} 190.2n 0 195n 0 195.2n {vdd} 200n {vdd} 200.2n 0 205n 0 205.2n {vdd} 210n {vdd} 210.2n 0 215n 0 215.2n {vdd})
rtb11 tb11_source tb11 100
vtb12 tb12_source 0 pwl(0 {vdd} 115n {vdd} 115.2n 0 120n 0 120.2n {vdd} 125n {vdd} 125.2n 0 130n 0 130.2n {vdd} 135n {vdd} 135.2n 0 140n 0 140.2n {vdd} 145n {vdd} 145.2n 0 150n 0 150.2n {vdd} 165n {vdd} 165.2n 0 170n 0 170.2n {vdd} 180n {vdd} 180.2n 0 185n 0 185.2n {vdd} 190n {vdd} 190.2n 0 195n 0 195.2n {vdd} 200n {vdd} 200.2n 0 205n 0 205.2n {vdd})
rtb12 tb12_source tb12 100
vtb13 tb13_source 0 pwl(0 {vdd} 125n {vdd} 125.2n 0 130n 0 130.2n {vdd} 135n {vdd} 135.2n 0 140n 0 140.2n {vdd} 145n {vdd} 145.2n 0 150n 0 150.2n {vdd} 165n {vdd} 165.2n 0 170n 0 170.2n {vdd} 180n {vdd} 180.2n 0 185n 0 185.2n {vdd} 190n {vdd} 190.2n 0 195n 0 195.2n {vdd})
rtb13 tb13_source tb13 100
vtb14 tb14_source 0 pwl(0 {vdd} 135n {vdd} 135.2n 0 140n 0 140.2n {vdd} 145n {vdd} 145.2n 0 150n 0 150.2n {vdd} 165n {vdd} 165.2n 0 170n 0 170.2n {vdd} 180n {vdd} 180.2n 0 185n 0 185.2n {vdd} 190n {vdd} 190.2n 0 195n 0 195.2n {vdd})
rtb14 tb14_source tb14 100
vtb15 tb15_source 0 pwl(0 {vdd} 145n {vdd} 145.2n 0 150n 0 150.2n {vdd} 165n {vdd} 165.2n 0 170n 0 170.2n {vdd} 180n {vdd} 180.2n 0 185n 0 185.2n {vdd})
rtb15 tb15_source tb15 100

xdut tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 b3 b2 b1 b0 vdd vss encoder

cb3 b3 0 10f
cb2 b2 0 10f
cb1 b1 0 10f
cb0 b0 0 10f

.control
tran 2p 220n
compose codes values 0 1 0 2 0 3 0 4 0 5 0 6 0 7 0 8 0 9 0 10 0 11 0 12 0 13 0 14 0 15 7 8 7 15 8 0 15 1 14 3 12 4 11 0
let slots = 44

let half = $&vsup / 2
let low = 0.1 * $&vsup
let high = 0.9 * $&vsup

let errors = 0
let glitches = 0
let code_valid_ns = 0
let k = 1
while k < slots
  let edge_end = k * 5n + 0.2n
  let window_end = k * 5n + 4.9n
  let t_check = edge_end + 2n
  let bit = 0
  while bit < 4
    let weight = 2 ^ bit
    let new = floor(codes[k] / weight) % 2
    let old = floor(codes[k - 1] / weight) % 2
    meas tran level find v(b$&bit) at=$&t_check
    meas tran level_end find v(b$&bit) at=$&window_end
    let errors = errors + (abs(level - new * $&vsup) gt low)
    let errors = errors + (abs(level_end - new * $&vsup) gt low)
    meas tran swing_max max v(b$&bit) from=$&edge_end to=$&window_end
    meas tran swing_min min v(b$&bit) from=$&edge_end to=$&window_end
    let target = new * high + (1 - new) * low
    let moved = (new ne old) + (swing_max gt high) * (swing_min lt low)
    if moved
      meas tran t_settle when v(b$&bit)=$&target cross=last from=$&edge_end to=$&window_end
      let code_valid_ns = max(code_valid_ns, (t_settle - edge_end) * 1e9)
    end
    if new eq old
      let glitches = glitches + (swing_max gt half) * (swing_min lt half)
    end
    let bit = bit + 1
  end
  let k = k + 1
end

let violations = code_valid_ns gt 2

echo "errors = $&errors"
echo "violations = $&violations"
echo "code_valid_ns = $&code_valid_ns"
echo "glitches = $&glitches"
.endc

.end
