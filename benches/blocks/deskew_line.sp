deskew_line block bench
.param wire=0.15f wire_rx=0.15f ajunc=0.918e-15 pjunc=68n
vsup vdd 0 {vdd}

* code lines from register outputs
vk0 kd0 0 0
vk1 kd1 0 0
vk2 kd2 0 0
vk3 kd3 0 0
vk4 kd4 0 0
vk5 kd5 0 0
rk0 kd0 k0 {1k*rscale}
rk1 kd1 k1 {1k*rscale}
rk2 kd2 k2 {1k*rscale}
rk3 kd3 k3 {1k*rscale}
rk4 kd4 k4 {1k*rscale}
rk5 kd5 k5 {1k*rscale}

* data source
* an edge pair for the code sweep, then 80 bits of PRBS7 from 1 ns (a window holding the
* runs of seven ones and six zeros)
vsrc src 0 pwl(0 {vdd} 30p {vdd} 50p 0 180p 0 200p {vdd} 1125p {vdd} 1145p 0 1500p 0 1520p {vdd}
+ 1750p {vdd} 1770p 0 2000p 0 2020p {vdd} 2250p {vdd} 2270p 0 2375p 0 2395p {vdd} 2500p {vdd}
+ 2520p 0 2625p 0 2645p {vdd} 2750p {vdd} 2770p 0 2875p 0 2895p {vdd} 3000p {vdd} 3020p 0 3875p 0
+ 3895p {vdd} 4625p {vdd} 4645p 0 4750p 0 4770p {vdd} 5375p {vdd} 5395p 0 5625p 0 5645p {vdd}
+ 6125p {vdd} 6145p 0 6250p 0 6270p {vdd} 6375p {vdd} 6395p 0 6500p 0 6520p {vdd} 6875p {vdd}
+ 6895p 0 7375p 0 7395p {vdd} 7625p {vdd} 7645p 0 7750p 0 7770p {vdd} 8125p {vdd} 8145p 0 8250p 0
+ 8270p {vdd} 8375p {vdd} 8395p 0 8625p 0 8645p {vdd} 8875p {vdd} 8895p 0 9250p 0 9270p {vdd}
+ 9375p {vdd} 9395p 0 9500p 0 9520p {vdd} 9625p {vdd} 9645p 0 9750p 0 9770p {vdd} 10000p {vdd}
+ 10020p 0 10625p 0 10645p {vdd} 10750p {vdd} 10770p 0 10875p 0 10895p {vdd})
rsrc src g {1k*rscale}

* restoring inverter of rx_frontend
Ndn in g 0 0 nmos_lvt l=20n nfin=4 adej={4*ajunc} asej={4*ajunc} pdej={4*pjunc} psej={4*pjunc}
Ndp in g vdd vdd pmos_lvt l=20n nfin=4 adej={4*ajunc} asej={4*ajunc} pdej={4*pjunc} psej={4*pjunc}
cin in 0 {wire_rx}

xdut in k0 k1 k2 k3 k4 k5 out outb vdd 0 deskew_line

* d and db of two samplers each
cout out 0 1.2f
coutb outb 0 1.2f

.control
setplot new
set results = $curplot
let rise = vector(64)
let fall = vector(64)
save in out outb vdd
op
let half = v(vdd)/2
let supply = v(vdd)
set half = $&half
set supply = $&supply

* code sweep
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let c = $code
  alter vk0 dc = $supply*(c - 2*floor(c/2))
  alter vk1 dc = $supply*(floor(c/2) - 2*floor(c/4))
  alter vk2 dc = $supply*(floor(c/4) - 2*floor(c/8))
  alter vk3 dc = $supply*(floor(c/8) - 2*floor(c/16))
  alter vk4 dc = $supply*(floor(c/16) - 2*floor(c/32))
  alter vk5 dc = $supply*floor(c/32)
  tran 2p 900p
  meas tran in_rise when v(in)=$half rise=1
  meas tran in_fall when v(in)=$half fall=1
  meas tran out_rise when v(out)=v(outb) rise=1
  meas tran out_fall when v(out)=v(outb) fall=1
  let {$results}.rise[$code] = (out_rise - in_rise)*1e12
  let {$results}.fall[$code] = (out_fall - in_fall)*1e12
  if c eq 32
    meas tran true_mid when v(out)=$half rise=1
    meas tran comp_mid when v(outb)=$half fall=1
    let skew = (true_mid - comp_mid)*1e12
    set skew = $&skew
  end
end

setplot $results
let delay = (rise + fall)/2
let step = delay[1,63] - delay[0,62]
let backward = step le 0
let delay_ps_c0 = delay[0]
let delay_ps_c32 = delay[32]
let delay_ps_c63 = delay[63]
let range_ps = delay[63] - delay[0]
let range_ui = range_ps/125
let lsb_ps = range_ps/63
let max_step_ps = vecmax(step)
let min_step_ps = vecmin(step)
let backward_steps = mean(backward)*length(backward)
let rise_fall_ps = vecmax(abs(rise - fall))
let out_skew_ps = $skew
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let value = delay[$code]
  echo "delay_ps_code$code = $&value"
end
print delay_ps_c0 delay_ps_c32 delay_ps_c63 range_ps range_ui lsb_ps
print max_step_ps min_step_ps backward_steps rise_fall_ps out_skew_ps

* pattern jitter
* crossings 6 to 40 are the PRBS edges after an 8-bit lead-in, paired by count
foreach code 0 32 63
  let c = $code
  alter vk0 dc = $supply*(c - 2*floor(c/2))
  alter vk1 dc = $supply*(floor(c/2) - 2*floor(c/4))
  alter vk2 dc = $supply*(floor(c/4) - 2*floor(c/8))
  alter vk3 dc = $supply*(floor(c/8) - 2*floor(c/16))
  alter vk4 dc = $supply*(floor(c/16) - 2*floor(c/32))
  alter vk5 dc = $supply*floor(c/32)
  tran 2p 11700p
  let latest = 0
  let earliest = 1
  foreach index 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
    meas tran t_in when v(in)=$half cross=$index
    meas tran t_out when v(out)=v(outb) cross=$index
    let lag = t_out - t_in
    if lag gt latest
      let latest = lag
    end
    if lag lt earliest
      let earliest = lag
    end
  end
  let jitter = (latest - earliest)*1e12
  echo "jitter_pp_ps_code$code = $&jitter"
end

let tran_end = time[length(time)-1]
print tran_end
.endc
.end
