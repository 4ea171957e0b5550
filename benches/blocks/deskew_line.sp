deskew_line block bench, delay at code 0 and the weight of each code bit
.param wire=0.15f wire_rx=0.15f ajunc=0.918e-15 pjunc=68n
vsup vdd 0 {vdd}

* code lines from register outputs
vk0 kd0 0 0
vk1 kd1 0 0
vk2 kd2 0 0
vk3 kd3 0 0
vk4 kd4 0 0
vk5 kd5 0 0
vk6 kd6 0 0
rk0 kd0 k0 {1k*rscale}
rk1 kd1 k1 {1k*rscale}
rk2 kd2 k2 {1k*rscale}
rk3 kd3 k3 {1k*rscale}
rk4 kd4 k4 {1k*rscale}
rk5 kd5 k5 {1k*rscale}
rk6 kd6 k6 {1k*rscale}

* data source, one falling and one rising edge
vsrc src 0 pwl(0 {vdd} 40p {vdd} 60p 0 190p 0 210p {vdd})
rsrc src g {1k*rscale}

* restoring inverter of rx_frontend
Ndn in g 0 0 nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Ndp in g vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
cin in 0 {wire_rx}

xdut in k0 k1 k2 k3 k4 k5 k6 out outb vdd 0 deskew_line

* d and db of two samplers each
cout out 0 1.2f
coutb outb 0 1.2f

.control
setplot new
set results = $curplot
let delay = vector(8)
let last_time = 0
save in out outb vdd
op
let half = v(vdd)/2
let supply = v(vdd)
set half = $&half
set supply = $&supply

* code 0, then each bit alone
foreach index 0 1 2 3 4 5 6 7
  let c = 0
  if $index gt 0
    let c = 2^($index - 1)
  end
  alter vk0 dc = $supply*(c - 2*floor(c/2))
  alter vk1 dc = $supply*(floor(c/2) - 2*floor(c/4))
  alter vk2 dc = $supply*(floor(c/4) - 2*floor(c/8))
  alter vk3 dc = $supply*(floor(c/8) - 2*floor(c/16))
  alter vk4 dc = $supply*(floor(c/16) - 2*floor(c/32))
  alter vk5 dc = $supply*(floor(c/32) - 2*floor(c/64))
  alter vk6 dc = $supply*floor(c/64)
  tran 2p 1100p
  meas tran in_rise when v(in)=$half rise=1
  meas tran in_fall when v(in)=$half fall=1
  meas tran out_rise when v(out)=v(outb) rise=1
  meas tran out_fall when v(out)=v(outb) fall=1
  let {$results}.delay[$index] = (out_rise + out_fall - in_rise - in_fall)*0.5e12
  let {$results}.last_time = time[length(time)-1]
end

setplot $results
let delay_ps_code0 = delay[0]
let weight_ps_bit0 = delay[1] - delay[0]
let weight_ps_bit1 = delay[2] - delay[0]
let weight_ps_bit2 = delay[3] - delay[0]
let weight_ps_bit3 = delay[4] - delay[0]
let weight_ps_bit4 = delay[5] - delay[0]
let weight_ps_bit5 = delay[6] - delay[0]
let weight_ps_bit6 = delay[7] - delay[0]
print delay_ps_code0 weight_ps_bit0 weight_ps_bit1 weight_ps_bit2 weight_ps_bit3
print weight_ps_bit4 weight_ps_bit5 weight_ps_bit6

let tran_end = last_time
print tran_end
.endc
.end
