rx_frontend and rx_bias behind a 4 mm channel, PRBS7 with runs of eight

vdd vdd 0 {vdd}
vtx vtx 0 {vddtx}
vload vload 0 {vdd}
vmon vmon 0 {vdd}
vprobe vprobe 0 {vdd}

* 1010 preamble, runs of eight, 64 bits of PRBS7 (x^7 + x^6 + 1), runs and 1010 again
* one bit every 125 ps from 200 ps, 40 ohm driver with 25 ps edges
vdata src 0 pwl(
+ 0.0p {vddtx} 312.5p {vddtx} 337.5p 0 437.5p 0 462.5p {vddtx} 562.5p {vddtx}
+ 587.5p 0 687.5p 0 712.5p {vddtx} 812.5p {vddtx} 837.5p 0 937.5p 0
+ 962.5p {vddtx} 1062.5p {vddtx} 1087.5p 0 1187.5p 0 1212.5p {vddtx} 1312.5p {vddtx}
+ 1337.5p 0 1437.5p 0 1462.5p {vddtx} 1562.5p {vddtx} 1587.5p 0 1687.5p 0
+ 1712.5p {vddtx} 1812.5p {vddtx} 1837.5p 0 1937.5p 0 1962.5p {vddtx} 2062.5p {vddtx}
+ 2087.5p 0 2187.5p 0 2212.5p {vddtx} 3187.5p {vddtx} 3212.5p 0 4187.5p 0
+ 4212.5p {vddtx} 5062.5p {vddtx} 5087.5p 0 5812.5p 0 5837.5p {vddtx} 5937.5p {vddtx}
+ 5962.5p 0 6562.5p 0 6587.5p {vddtx} 6812.5p {vddtx} 6837.5p 0 7312.5p 0
+ 7337.5p {vddtx} 7437.5p {vddtx} 7462.5p 0 7562.5p 0 7587.5p {vddtx} 7687.5p {vddtx}
+ 7712.5p 0 8062.5p 0 8087.5p {vddtx} 8562.5p {vddtx} 8587.5p 0 8812.5p 0
+ 8837.5p {vddtx} 8937.5p {vddtx} 8962.5p 0 9312.5p 0 9337.5p {vddtx} 9437.5p {vddtx}
+ 9462.5p 0 9562.5p 0 9587.5p {vddtx} 9812.5p {vddtx} 9837.5p 0 10062.5p 0
+ 10087.5p {vddtx} 10437.5p {vddtx} 10462.5p 0 10562.5p 0 10587.5p {vddtx} 10687.5p {vddtx}
+ 10712.5p 0 10812.5p 0 10837.5p {vddtx} 10937.5p {vddtx} 10962.5p 0 11187.5p 0
+ 11212.5p {vddtx} 11812.5p {vddtx} 11837.5p 0 11937.5p 0 11962.5p {vddtx} 12062.5p {vddtx}
+ 12087.5p 0 12187.5p 0 12212.5p {vddtx} 13187.5p {vddtx} 13212.5p 0 14187.5p 0
+ 14212.5p {vddtx} 14312.5p {vddtx} 14337.5p 0 14437.5p 0 14462.5p {vddtx} 14562.5p {vddtx}
+ 14587.5p 0 14687.5p 0 14712.5p {vddtx} 14812.5p {vddtx} 14837.5p 0 14937.5p 0
+ 14962.5p {vddtx} 15062.5p {vddtx} 15087.5p 0 16187.5p 0 16212.5p {vddtx} 17187.5p {vddtx}
+ 17212.5p 0 17312.5p 0 17337.5p {vddtx} 17562.5p {vddtx} 17587.5p 0 )
rdrv src near 40
cnear near 0 120f

* 4 mm trace in 0.5 mm sections, series loss set for 3 dB at 4 GHz
rt1 near m1 4.9
lt1 m1 t1 225p
ct1 t1 0 90f
rt2 t1 m2 4.9
lt2 m2 t2 225p
ct2 t2 0 90f
rt3 t2 m3 4.9
lt3 m3 t3 225p
ct3 t3 0 90f
rt4 t3 m4 4.9
lt4 m4 t4 225p
ct4 t4 0 90f
rt5 t4 m5 4.9
lt5 m5 t5 225p
ct5 t5 0 90f
rt6 t5 m6 4.9
lt6 m6 t6 225p
ct6 t6 0 90f
rt7 t6 m7 4.9
lt7 m7 t7 225p
ct7 t7 0 90f
rt8 t7 m8 4.9
lt8 m8 pad 225p
ct8 pad 0 90f
cfar pad 0 120f

Xbias vh vl 0 0 0 0 vdd vdd 0 rx_bias
Xrx pad out vh vl 0 vdd 0 rx_frontend

* first stage of the deskew line or clock buffer, about 1 fF
Nloadn load out 0 0 nmos_lvt l=20n nfin=8 adej={8*ajunc} asej={8*ajunc} pdej={8*pjunc} psej={8*pjunc}
Nloadp load out vload vload pmos_lvt l=20n nfin=8 adej={8*ajunc} asej={8*ajunc} pdej={8*pjunc} psej={8*pjunc}
Cwload load 0 {wire}

* threshold of the input inverter, on a shorted copy
Xvm vm vm vmon 0 rx_frontend_input

* second receiver for the relaxation time, full steps straight onto its pad
vpstep psrc 0 pwl(0 0 300p 0 325p {vddtx} 1500p {vddtx} 1525p 0 2700p 0 2725p {vddtx})
rpdrv psrc ppad 40
cppad ppad 0 120f
Xpbias pvh pvl 0 0 0 0 vprobe vprobe 0 rx_bias
Xprobe ppad pout pvh pvl 0 vprobe 0 rx_frontend
Cpout pout 0 1f

.tran 0.5p 17.8n 0 0.5p

.control
run
let tran_end = time[length(time)-1]
print tran_end
linearize v(src) v(pad) v(out) v(xrx.node) v(vm) v(vh) v(vl) v(vdd) v(vtx) vdd#branch v(xprobe.node) v(pvh) v(pvl)

let step = time[1] - time[0]
let ui = 125p
let t0 = 200p
let nbits = 140
let per_ui = floor(ui/step + 0.5)
let half = v(vdd)[0]/2
let halftx = v(vtx)[0]/2
let node_from_vm = v(xrx.node) - v(vm)

* edge timing after an 8-bit preamble
let rise_count = 0
let fall_count = 0
let rise_sum = 0
let fall_sum = 0
let rise_max = 0
let fall_max = 0
let latency_sum = 0
let latency_min = 1
let latency_max = 0
let excursion_min = 1
let k = 8
while k < nbits
  let first = floor((t0 + k*ui)/step + 0.5)
  let last = first + per_ui - 1
  let before = v(src)[first - per_ui/2]
  let after = v(src)[first + per_ui/2]
  let moved = 0
  if before < halftx
    if after > halftx
      let moved = 1
      let pad_low = v(pad)[first,last] lt halftx
      let out_low = v(out)[first,last] lt half
      let tpad = time[first] + step*mean(pad_low)*length(pad_low)
      let tout = time[first] + step*mean(out_low)*length(out_low)
      let rise_count = rise_count + 1
      let rise_sum = rise_sum + tout - tpad
      let rise_max = max(rise_max, tout - tpad)
      let excursion_min = min(excursion_min, vecmax(node_from_vm[first,last]))
    end
  else
    if after < halftx
      let moved = 1
      let pad_high = v(pad)[first,last] gt halftx
      let out_high = v(out)[first,last] gt half
      let tpad = time[first] + step*mean(pad_high)*length(pad_high)
      let tout = time[first] + step*mean(out_high)*length(out_high)
      let fall_count = fall_count + 1
      let fall_sum = fall_sum + tout - tpad
      let fall_max = max(fall_max, tout - tpad)
      let excursion_min = min(excursion_min, -vecmin(node_from_vm[first,last]))
    end
  end
  if moved > 0
    let latency_sum = latency_sum + tout - time[first]
    let latency_min = min(latency_min, tout - time[first])
    let latency_max = max(latency_max, tout - time[first])
  end
  let k = k + 1
end
let latency = latency_sum/(rise_count + fall_count)

* compare out with the sent bits after a 16 leading bits
let bit_errors = 0
let bits_checked = 0
let k = 16
while k < nbits
  let sent_index = floor((t0 + (k + 0.5)*ui)/step + 0.5)
  let got_index = floor((t0 + (k + 0.5)*ui + latency)/step + 0.5)
  let sent = v(src)[sent_index] gt halftx
  let got = v(out)[got_index] gt half
  if sent ne got
    let bit_errors = bit_errors + 1
  end
  let bits_checked = bits_checked + 1
  let k = k + 1
end
let bit_error_flag = bit_errors gt 0

* held node at the ends of runs of eight
let high_sum = 0
let low_sum = 0
foreach bit 24 104 136
  let high_sum = high_sum + v(xrx.node)[floor((t0 + $bit*ui)/step + 0.5)]
end
foreach bit 32 112 128
  let low_sum = low_sum + v(xrx.node)[floor((t0 + $bit*ui)/step + 0.5)]
end

* vh and vl under traffic
let settled = floor((t0 + 24*ui)/step + 0.5)
let final = length(time) - 1
let vh_excursion_mv = (vecmax(v(vh)[settled,final]) - vecmin(v(vh)[settled,final]))*1e3
let vl_excursion_mv = (vecmax(v(vl)[settled,final]) - vecmin(v(vl)[settled,final]))*1e3
let vm_mv = v(vm)[settled]*1e3
let vh_minus_vm_mv = v(vh)[settled]*1e3 - vm_mv
let vm_minus_vl_mv = vm_mv - v(vl)[settled]*1e3
let power_uw = -mean(vdd#branch[settled,final])*v(vdd)[0]*1e6
let alternating = floor((t0 + 114*ui)/step + 0.5)
let pad_swing_1010_mv = (vecmax(v(pad)[alternating,alternating + 4*per_ui]) - vecmin(v(pad)[alternating,alternating + 4*per_ui]))*1e3

* relaxation of the probe node from 10 mV beyond vh or vl
let fall_first = floor(1500p/step + 0.5)
let rise_first = floor(2700p/step + 0.5)
let span = floor(1100p/step)
let below_vl = v(pvl)[fall_first,fall_first + span] - v(xprobe.node)[fall_first,fall_first + span]
let above_vh = v(xprobe.node)[rise_first,rise_first + span] - v(pvh)[rise_first,rise_first + span]
let tau_fb_low_ps = step*length(below_vl)*(mean(below_vl gt 10m/exp(1)) - mean(below_vl gt 10m))*1e12
let tau_fb_high_ps = step*length(above_vh)*(mean(above_vh gt 10m/exp(1)) - mean(above_vh gt 10m))*1e12
let probe_overshoot_mv = min(vecmax(below_vl), vecmax(above_vh))*1e3

let delay_rise_ps = rise_sum/rise_count*1e12
let delay_fall_ps = fall_sum/fall_count*1e12
let delay_rise_max_ps = rise_max*1e12
let delay_fall_max_ps = fall_max*1e12
let jitter_pp_ps = (latency_max - latency_min)*1e12
let node_overdrive_min_mv = excursion_min*1e3
let node_high_mv = high_sum/3*1e3
let node_low_mv = low_sum/3*1e3
let node_swing_mv = node_high_mv - node_low_mv
print delay_rise_ps delay_fall_ps delay_rise_max_ps delay_fall_max_ps jitter_pp_ps
print pad_swing_1010_mv node_high_mv node_low_mv node_swing_mv node_overdrive_min_mv
print vm_mv vh_minus_vm_mv vm_minus_vl_mv vh_excursion_mv vl_excursion_mv
print tau_fb_high_ps tau_fb_low_ps probe_overshoot_mv power_uw
print rise_count fall_count bits_checked bit_errors bit_error_flag
.endc
.end
