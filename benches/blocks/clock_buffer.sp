clock_buffer block bench
vsup vddc 0 {vdd}
vbench vdd 0 {vdd}

* forwarded clock, 4 GHz with 20 ps edges
vsrc src 0 pulse(0 {vdd} 50p 20p 20p 105p 250p)
rsrc src g {1k*rscale}

* restoring inverter of the clock lane's rx_frontend
Ncn in g 0 0 nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Ncp in g vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
cin in 0 {wire_rx}

xdut in ck ckb vddc 0 clock_buffer

* per phase: 17 sampler and 17 deserializer clock pins, and a 1 mm spine
cpins ck 0 34f
cpinsb ckb 0 34f
cspine ck 0 {250f*cscale}
cspineb ckb 0 {250f*cscale}

* data lane at code 64 from an identical receiver, for the delay match
Ndn din g 0 0 nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Ndp din g vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
cdin din 0 {wire_rx}
rk6 vdd k6 {1k*rscale}
xline din 0 0 0 0 0 0 k6 dq dqb vdd 0 deskew_line
cdq dq 0 1.2f
cdqb dqb 0 1.2f

.tran 2p 2500p

.control
save in din ck ckb dq dqb vddc i(vsup)
run
let half = v(vddc)[0]/2
set half = $&half

* delays on the fifth rising edge, after the line has settled
meas tran in_rise when v(in)=$half rise=5
meas tran in_next when v(in)=$half rise=8
meas tran ck_rise when v(ck)=$half rise=5
meas tran ck_next when v(ck)=$half rise=6
meas tran ck_fall when v(ck)=$half fall=6
meas tran ckb_fall when v(ckb)=$half fall=5
meas tran ckb_rise when v(ckb)=$half rise=6
meas tran din_rise when v(din)=$half rise=5
meas tran dq_rise when v(dq)=v(dqb) rise=5
meas tran supply_current avg i(vsup) from=$&in_rise to=$&in_next

let delay_ps = (ck_rise - in_rise)*1e12
let deskew_code64_ps = (dq_rise - din_rise)*1e12
let match_ps = delay_ps - deskew_code64_ps
let skew_rise_ps = (ck_rise - ckb_fall)*1e12
let skew_fall_ps = (ck_fall - ckb_rise)*1e12
let duty_pct = 100*(ck_fall - ck_rise)/(ck_next - ck_rise)
let duty_error_ps = (ck_fall - ck_rise)*1e12 - 125
let power_mw = -supply_current*v(vddc)[0]*1e3
print delay_ps deskew_code64_ps match_ps skew_rise_ps skew_fall_ps duty_pct duty_error_ps power_mw

let tran_end = time[length(time)-1]
print tran_end
.endc
.end
