* one data lane and the clock lane, pads included; the traces are bench parts
.subckt lane d0 d1 d2 d3 d4 d5 d6 d7 c1 c2 c4 c4q ckhold strong k0 k1 k2 k3 k4 k5 k6 rstb
+ txpad rxpad clktxpad clkrxpad q0 q1 q2 q3 q4 q5 q6 q7 ck1 ck ckb
+ cal t0 t1 t2 t3 t4 ccal ct0 ct1 ct2 ct3 ct4
+ vddtx vdd vddtx_clock vdd_clock vss
xtx d0 d1 d2 d3 d4 d5 d6 d7 c1 c2 c4 strong txpad vddtx vss tx_lane
xrx rxpad ck ckb k0 k1 k2 k3 k4 k5 k6 rstb q0 q1 q2 q3 q4 q5 q6 q7 ck1 cal t0 t1 t2 t3 t4 vdd vss rx_lane
xclktx c4q ckhold strong clktxpad vddtx_clock vss clock_lane_tx
xclkrx clkrxpad ckroot ckbroot ccal ct0 ct1 ct2 ct3 ct4 vdd_clock vss clock_lane_rx

* microbump and esd
ctxpad txpad vss 120f
crxpad rxpad vss 120f
cclktxpad clktxpad vss 120f
cclkrxpad clkrxpad vss 120f

* clock spine
* driven at its centre, with this lane at the far end of one half and the
* other sixteen lanes spread along both halves
xspinenear ckroot ck vss clock_spine_half
xspinefar ckroot ckfar vss clock_spine_half
xspinenearb ckbroot ckb vss clock_spine_half
xspinefarb ckbroot ckbfar vss clock_spine_half
.ends lane

* half of the 1 mm spine: 50 ohm and 125 fF of upper metal in eight sections,
* each carrying one lane's sampler and divider clock pins (2 fF with wiring)
.subckt clock_spine_half a b vss
r1 a s1 {6.25*rscale}
r2 s1 s2 {6.25*rscale}
r3 s2 s3 {6.25*rscale}
r4 s3 s4 {6.25*rscale}
r5 s4 s5 {6.25*rscale}
r6 s5 s6 {6.25*rscale}
r7 s6 s7 {6.25*rscale}
r8 s7 b {6.25*rscale}
c1 s1 vss {17.6f*cscale}
c2 s2 vss {17.6f*cscale}
c3 s3 vss {17.6f*cscale}
c4 s4 vss {17.6f*cscale}
c5 s5 vss {17.6f*cscale}
c6 s6 vss {17.6f*cscale}
c7 s7 vss {17.6f*cscale}
c8 b vss {17.6f*cscale}
.ends clock_spine_half
