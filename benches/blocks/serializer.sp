serializer bench
vtx vddtx 0 {vddtx}
vdatasupply supplydata 0 {vddtx}
vclocksupply supplyclock 0 {vddtx}
vdriversupply supplydriver 0 {vddtx}
rhigh vddtx high 1k
rlow low 0 1k

.subckt trace4mm near far
rsection1 near inner1 4.9
lsection1 inner1 node1 0.225n
csection1 node1 0 90f
rsection2 node1 inner2 4.9
lsection2 inner2 node2 0.225n
csection2 node2 0 90f
rsection3 node2 inner3 4.9
lsection3 inner3 node3 0.225n
csection3 node3 0 90f
rsection4 node3 inner4 4.9
lsection4 inner4 node4 0.225n
csection4 node4 0 90f
rsection5 node4 inner5 4.9
lsection5 inner5 node5 0.225n
csection5 node5 0 90f
rsection6 node5 inner6 4.9
lsection6 inner6 node6 0.225n
csection6 node6 0 90f
rsection7 node6 inner7 4.9
lsection7 inner7 node7 0.225n
csection7 node7 0 90f
rsection8 node7 inner8 4.9
lsection8 inner8 far 0.225n
csection8 far 0 90f
.ends trace4mm

* clocks, rising edges together at 100 ps
vc1 sc1 0 pulse(0 {vddtx} 90p 20p 20p 480p 1000p)
vc2 sc2 0 pulse(0 {vddtx} 90p 20p 20p 230p 500p)
vc4 sc4 0 pulse(0 {vddtx} 90p 20p 20p 105p 250p)
rc1 sc1 c1 1k
rc2 sc2 c2 1k
rc4 sc4 c4 1k

* forwarded-clock phases, 62.5 ps later
vc1q sc1q 0 pulse(0 {vddtx} 152.5p 20p 20p 480p 1000p)
vc2q sc2q 0 pulse(0 {vddtx} 152.5p 20p 20p 230p 500p)
vc4q sc4q 0 pulse(0 {vddtx} 152.5p 20p 20p 105p 250p)
rc1q sc1q c1q 1k
rc2q sc2q c2q 1k
rc4q sc4q c4q 1k

* prbs7 words, each centred 50 ps after a c1 rising edge
vd0 sd0 0 pwl(
+ 0 0 3140p 0 3160p {vddtx} 4140p {vddtx} 4160p 0 5140p 0
+ 5160p {vddtx} 6140p {vddtx} 6160p 0 9140p 0 9160p {vddtx} 13140p {vddtx}
+ 13160p 0 15140p 0 15160p {vddtx})
rd0 sd0 d0 1k
vd1 sd1 0 pwl(
+ 0 0 3140p 0 3160p {vddtx} 4140p {vddtx} 4160p 0 5140p 0
+ 5160p {vddtx} 7140p {vddtx} 7160p 0 9140p 0 9160p {vddtx} 12140p {vddtx}
+ 12160p 0 13140p 0 13160p {vddtx} 14140p {vddtx} 14160p 0 15140p 0
+ 15160p {vddtx})
rd1 sd1 d1 1k
vd2 sd2 0 pwl(
+ 0 0 2140p 0 2160p {vddtx} 7140p {vddtx} 7160p 0 8140p 0
+ 8160p {vddtx} 9140p {vddtx} 9160p 0 13140p 0 13160p {vddtx})
rd2 sd2 d2 1k
vd3 sd3 0 pwl(
+ 0 0 3140p 0 3160p {vddtx} 4140p {vddtx} 4160p 0 6140p 0
+ 6160p {vddtx} 7140p {vddtx} 7160p 0 9140p 0 9160p {vddtx} 11140p {vddtx}
+ 11160p 0 12140p 0 12160p {vddtx} 14140p {vddtx} 14160p 0 15140p 0
+ 15160p {vddtx})
rd3 sd3 d3 1k
vd4 sd4 0 pwl(
+ 0 0 1140p 0 1160p {vddtx} 3140p {vddtx} 3160p 0 4140p 0
+ 4160p {vddtx} 8140p {vddtx} 8160p 0 9140p 0 9160p {vddtx} 11140p {vddtx}
+ 11160p 0 14140p 0 14160p {vddtx})
rd4 sd4 d4 1k
vd5 sd5 0 pwl(
+ 0 0 1140p 0 1160p {vddtx} 2140p {vddtx} 2160p 0 4140p 0
+ 4160p {vddtx} 5140p {vddtx} 5160p 0 6140p 0 6160p {vddtx} 9140p {vddtx}
+ 9160p 0 10140p 0 10160p {vddtx} 13140p {vddtx} 13160p 0 15140p 0
+ 15160p {vddtx})
rd5 sd5 d5 1k
vd6 sd6 0 pwl(
+ 0 {vddtx} 1140p {vddtx} 1160p 0 3140p 0 3160p {vddtx} 4140p {vddtx}
+ 4160p 0 5140p 0 5160p {vddtx} 6140p {vddtx} 6160p 0 7140p 0
+ 7160p {vddtx} 8140p {vddtx} 8160p 0 9140p 0 9160p {vddtx})
rd6 sd6 d6 1k
vd7 sd7 0 pwl(
+ 0 0 6140p 0 6160p {vddtx} 7140p {vddtx} 7160p 0 12140p 0
+ 12160p {vddtx} 14140p {vddtx} 14160p 0)
rd7 sd7 d7 1k

* data lane
xdata d0 d1 d2 d3 d4 d5 d6 d7 c1 c2 c4 q supplydata 0 serializer
xdatadriver q high paddata supplydriver 0 tx_driver
cpaddata paddata 0 120f
xdatatrace paddata fardata trace4mm
cfardata fardata 0 125f

* forwarded-clock lane
xclock high low high low high low high low c1q c2q c4q qclock supplyclock 0 serializer
xclockdriver qclock high padclock supplydriver 0 tx_driver
cpadclock padclock 0 120f
xclocktrace padclock farclock trace4mm
cfarclock farclock 0 125f

.control
tran 1p 17125p 0 1p
let half = v(vddtx)[0] / 2
let ui = 125p

* bit order at q, sampled 90 ps after each c4 edge
compose expected values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0
let bit = 0
let errors = 0
let rises = 0
let falls = 0
let rise_sum = 0
let fall_sum = 0
let rise_min = 1
let rise_max = 0
let fall_min = 1
let fall_max = 0
let latency = 0
while bit < 128
  let edge = 975p + bit * ui
  let sample = edge + 90p
  meas tran level find v(q) at=$&sample > /dev/null
  let got = level gt half
  let want = expected[bit]
  if got ne want
    let errors = errors + 1
  end

  * c4 edge to q for every change of bit
  if bit gt 0
    let before = expected[bit - 1]
    if want ne before
      let from = edge - 30p
      meas tran clockedge when v(c4)=$&half cross=1 td=$&from > /dev/null
      meas tran dataedge when v(q)=$&half cross=1 td=$&from > /dev/null
      let delay = dataedge - clockedge
      if latency eq 0 and bit % 8 eq 0
        let latency = dataedge - (150p + bit / 8 * 1n)
      end
      if want eq 1
        let rises = rises + 1
        let rise_sum = rise_sum + delay
        if delay lt rise_min
          let rise_min = delay
        end
        if delay gt rise_max
          let rise_max = delay
        end
      else
        let falls = falls + 1
        let fall_sum = fall_sum + delay
        if delay lt fall_min
          let fall_min = delay
        end
        if delay gt fall_max
          let fall_max = delay
        end
      end
    end
  end
  let bit = bit + 1
end
let bits_checked = 128
let bit_errors = errors
let c4_to_q_rise = rise_sum / rises
let c4_to_q_rise_min = rise_min
let c4_to_q_rise_max = rise_max
let c4_to_q_fall = fall_sum / falls
let c4_to_q_fall_min = fall_min
let c4_to_q_fall_max = fall_max
print bits_checked bit_errors latency
print c4_to_q_rise c4_to_q_rise_min c4_to_q_rise_max
print c4_to_q_fall c4_to_q_fall_min c4_to_q_fall_max

* forwarded clock, c4q to q over eight periods
let cycle = 0
let up_sum = 0
let down_sum = 0
while cycle < 8
  let rise_at = 4132.5p + cycle * 250p
  let fall_at = rise_at + 125p
  meas tran clockedge when v(c4q)=$&half cross=1 td=$&rise_at > /dev/null
  meas tran dataedge when v(qclock)=$&half cross=1 td=$&rise_at > /dev/null
  let down_sum = down_sum + dataedge - clockedge
  meas tran clockedge when v(c4q)=$&half cross=1 td=$&fall_at > /dev/null
  meas tran dataedge when v(qclock)=$&half cross=1 td=$&fall_at > /dev/null
  let up_sum = up_sum + dataedge - clockedge
  let cycle = cycle + 1
end
let clock_c4q_to_q_rise = up_sum / 8
let clock_c4q_to_q_fall = down_sum / 8
let clock_duty_error = clock_c4q_to_q_rise - clock_c4q_to_q_fall
let clock_to_data_offset = 62.5p + (clock_c4q_to_q_rise + clock_c4q_to_q_fall - c4_to_q_rise - c4_to_q_fall) / 2
print clock_c4q_to_q_rise clock_c4q_to_q_fall clock_duty_error clock_to_data_offset

* vddtx energy over 14 words of traffic
meas tran charge_data integ i(vdatasupply) from=1100p to=15100p
meas tran charge_clock integ i(vclocksupply) from=1100p to=15100p
let power_data_uw = -charge_data * v(vddtx)[0] / 14n * 1e6
let energy_data_pj_per_bit = -charge_data * v(vddtx)[0] / 112 * 1e12
let power_clock_lane_uw = -charge_clock * v(vddtx)[0] / 14n * 1e6
print power_data_uw energy_data_pj_per_bit power_clock_lane_uw
let tran_end = time[length(time)-1]
print tran_end
.endc
.end
