deserializer from reset behind two samplers, PRBS7 at 8 Gb/s

* supplies ramp up so that the operating point is trivial
vsamplers vdd_samplers 0 pwl(0 0 100p {vdd})
vdeserializer vdd_deserializer 0 pwl(0 0 100p {vdd})
vdrivers vdd_drivers 0 pwl(0 0 100p {vdd})

* clock buffer stand-in
vck ckx 0 pulse(0 {vdd} 192.5p 15p 15p 110p 250p)
vckb ckbx 0 pulse({vdd} 0 192.5p 15p 15p 110p 250p)
rck ckx ck 200
rckb ckbx ckb 200

* reset released 60 ps after a ck rising edge
.param release=760p
vreset resetx 0 pwl(0 0 {release-10p} 0 {release+10p} {vdd})
rreset resetx rstb 1k

* data, each bit changes midway between its sampling edges
vdata datax 0 pwl(
+ 0.0p 0 996.5p 0 1016.5p {vdd} 1746.5p {vdd} 1766.5p 0 1871.5p 0 1891.5p {vdd} 2496.5p {vdd}
+ 2516.5p 0 2746.5p 0 2766.5p {vdd} 3246.5p {vdd} 3266.5p 0 3371.5p 0 3391.5p {vdd} 3496.5p {vdd}
+ 3516.5p 0 3621.5p 0 3641.5p {vdd} 3996.5p {vdd} 4016.5p 0 4496.5p 0 4516.5p {vdd} 4746.5p {vdd}
+ 4766.5p 0 4871.5p 0 4891.5p {vdd} 5246.5p {vdd} 5266.5p 0 5371.5p 0 5391.5p {vdd} 5496.5p {vdd}
+ 5516.5p 0 5746.5p 0 5766.5p {vdd} 5996.5p {vdd} 6016.5p 0 6371.5p 0 6391.5p {vdd} 6496.5p {vdd}
+ 6516.5p 0 6621.5p 0 6641.5p {vdd} 6746.5p {vdd} 6766.5p 0 6871.5p 0 6891.5p {vdd} 7121.5p {vdd}
+ 7141.5p 0 7746.5p 0 7766.5p {vdd} 7871.5p {vdd} 7891.5p 0 7996.5p 0 8016.5p {vdd} 8496.5p {vdd}
+ 8516.5p 0 8871.5p 0 8891.5p {vdd} 9246.5p {vdd} 9266.5p 0 9371.5p 0 9391.5p {vdd} 9621.5p {vdd}
+ 9641.5p 0 9746.5p 0 9766.5p {vdd} 9996.5p {vdd} 10016.5p 0 10246.5p 0 10266.5p {vdd} 10371.5p {vdd}
+ 10391.5p 0 10621.5p 0 10641.5p {vdd} 10746.5p {vdd} 10766.5p 0 10871.5p 0 10891.5p {vdd} 10996.5p {vdd}
+ 11016.5p 0 11246.5p 0 11266.5p {vdd} 11371.5p {vdd} 11391.5p 0 )
vdatab databx 0 pwl(
+ 0.0p {vdd} 996.5p {vdd} 1016.5p 0 1746.5p 0 1766.5p {vdd} 1871.5p {vdd} 1891.5p 0 2496.5p 0
+ 2516.5p {vdd} 2746.5p {vdd} 2766.5p 0 3246.5p 0 3266.5p {vdd} 3371.5p {vdd} 3391.5p 0 3496.5p 0
+ 3516.5p {vdd} 3621.5p {vdd} 3641.5p 0 3996.5p 0 4016.5p {vdd} 4496.5p {vdd} 4516.5p 0 4746.5p 0
+ 4766.5p {vdd} 4871.5p {vdd} 4891.5p 0 5246.5p 0 5266.5p {vdd} 5371.5p {vdd} 5391.5p 0 5496.5p 0
+ 5516.5p {vdd} 5746.5p {vdd} 5766.5p 0 5996.5p 0 6016.5p {vdd} 6371.5p {vdd} 6391.5p 0 6496.5p 0
+ 6516.5p {vdd} 6621.5p {vdd} 6641.5p 0 6746.5p 0 6766.5p {vdd} 6871.5p {vdd} 6891.5p 0 7121.5p 0
+ 7141.5p {vdd} 7746.5p {vdd} 7766.5p 0 7871.5p 0 7891.5p {vdd} 7996.5p {vdd} 8016.5p 0 8496.5p 0
+ 8516.5p {vdd} 8871.5p {vdd} 8891.5p 0 9246.5p 0 9266.5p {vdd} 9371.5p {vdd} 9391.5p 0 9621.5p 0
+ 9641.5p {vdd} 9746.5p {vdd} 9766.5p 0 9996.5p 0 10016.5p {vdd} 10246.5p {vdd} 10266.5p 0 10371.5p 0
+ 10391.5p {vdd} 10621.5p {vdd} 10641.5p 0 10746.5p 0 10766.5p {vdd} 10871.5p {vdd} 10891.5p 0 10996.5p 0
+ 11016.5p {vdd} 11246.5p {vdd} 11266.5p 0 11371.5p 0 11391.5p {vdd} )
rdata datax data 1k
rdatab databx datab 1k

* deskew line output stand-in
Ndrive d data 0 0 nmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Npdrive d data vdd_drivers vdd_drivers pmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Ndriveb db datab 0 0 nmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Npdriveb db datab vdd_drivers vdd_drivers pmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Cwd d 0 {wire}
Cwdb db 0 {wire}

* samplers and deserializer
Xeven d db ck de_out vdd_samplers 0 sampler
Xodd d db ckb do vdd_samplers 0 sampler
* ammeters on de and the deserializer clock pins
vide de_out de 0
vick ck ck_pin 0
vickb ckb ckb_pin 0
Xdes de do ck_pin ckb_pin rstb q0 q1 q2 q3 q4 q5 q6 q7 ck1 vdd_deserializer 0 deserializer

* rx_gearbox inputs
Cq0 q0 0 {1f*cscale}
Cq1 q1 0 {1f*cscale}
Cq2 q2 0 {1f*cscale}
Cq3 q3 0 {1f*cscale}
Cq4 q4 0 {1f*cscale}
Cq5 q5 0 {1f*cscale}
Cq6 q6 0 {1f*cscale}
Cq7 q7 0 {1f*cscale}
Cck1 ck1 0 {1f*cscale}

.tran 0.5p 12700p 0 1p

.control
run
let tran_end = time[length(time)-1]
print tran_end

compose pattern values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1
let supply = v(vdd_deserializer)[length(time)-1]
let half = supply/2
let ui = 125p
let first = 200p
let latency = 1750p
let words = 9

* ck1 rises once on a partial word before the first full word
meas tran released when v(rstb)=half rise=1 > /dev/null
meas tran partial when v(ck1)=half rise=1 from=$&released > /dev/null

* every word read at ck1 rising, the way rx_gearbox takes it
let errors = 0
let setup_margin = 1
let hold_margin = 1
let last = vector(8)
let previous = 0
let n = 0
while n < words
  let search = partial + 500p + n*1000p
  meas tran tword when v(ck1)=half rise=1 from=$&search > /dev/null
  let q0_bit = floor((tword - latency - first)/ui + 0.001)
  if n = 0
    let ckref = first + q0_bit*ui + latency - 30p
    meas tran tck when v(ck)=half rise=1 from=$&ckref > /dev/null
    let ck_to_ck1 = tword - tck
    let first_word_bit = q0_bit
    let first_word_time = tword
  end
  foreach bit 0 1 2 3 4 5 6 7
    let index = q0_bit + $bit
    meas tran level find v(q$bit) at=$&tword > /dev/null
    let got = level gt half
    if got ne pattern[index]
      let errors = errors + 1
    end
    if n gt 0
      if got ne last[$bit]
        meas tran tchange when v(q$bit)=half cross=1 from=$&previous to=$&tword > /dev/null
        let setup_margin = min(setup_margin, tword - tchange)
        let hold_margin = min(hold_margin, tchange - previous)
      end
    end
    let last[$bit] = got
  end
  let previous = tword
  let n = n + 1
end

* power over the checked words
let to_time = first_word_time + 1000p*(words - 1)
meas tran current_deserializer avg i(vdeserializer) from=$&first_word_time to=$&to_time > /dev/null
meas tran current_samplers avg i(vsamplers) from=$&first_word_time to=$&to_time > /dev/null
let power_deserializer = -current_deserializer*supply
let power_samplers = -current_samplers*supply
let energy_per_bit_deserializer = power_deserializer/8e9
let energy_per_bit_samplers = power_samplers/8e9

* input charge on one ck rise and one rising even bit
meas tran charge_ck integ i(vick) from=5180p to=5280p > /dev/null
let ck_pin_cap = charge_ck/supply
meas tran charge_de integ i(vide) from=2680p to=2800p > /dev/null
let de_pin_cap = charge_de/supply

print errors words first_word_bit first_word_time
print ck_to_ck1 setup_margin hold_margin
print power_deserializer power_samplers energy_per_bit_deserializer energy_per_bit_samplers
print ck_pin_cap de_pin_cap

* divider start at both ends of the reset window
* The first ck1 fall after rstb rises early and late in the ck cycle must land on the
* same ck edge. Results go to shell variables because each run opens a new plot.
set half = $&half
alterparam release = 700p
reset
tran 0.5p 1600p 0 1p
meas tran released when v(rstb)=$half rise=1 > /dev/null
meas tran ck1_fall when v(ck1)=$half fall=1 from=$&released > /dev/null
let early = released - 700p
let early_start = ck1_fall - 700p
set early = $&early
set early_start = $&early_start

alterparam release = 920p
reset
tran 0.5p 1600p 0 1p
meas tran released when v(rstb)=$half rise=1 > /dev/null
meas tran ck1_fall when v(ck1)=$half fall=1 from=$&released > /dev/null
let release_early = $early
let release_late = released - 700p
let start_early = $early_start
let start_late = ck1_fall - 700p
let reset_deterministic = abs(start_early - start_late) lt 10p
print release_early release_late start_early start_late reset_deterministic
.endc
.end
