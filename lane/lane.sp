* one data lane and the clock lane, pads included; the traces are bench parts
* the other sixteen lanes load ck and ckb with cother each
.subckt lane d0 d1 d2 d3 d4 d5 d6 d7 c1 c2 c4 c4q strong k0 k1 k2 k3 k4 k5 rstb
+ txpad rxpad clktxpad clkrxpad q0 q1 q2 q3 q4 q5 q6 q7 ck1 ck ckb
+ vddtx vdd vddtx_clock vdd_clock vss cother=0
xtx d0 d1 d2 d3 d4 d5 d6 d7 c1 c2 c4 strong txpad vddtx vss tx_lane
xrx rxpad ck ckb k0 k1 k2 k3 k4 k5 rstb q0 q1 q2 q3 q4 q5 q6 q7 ck1 vdd vss rx_lane
xclktx c4q strong clktxpad vddtx_clock vss clock_lane_tx
xclkrx clkrxpad ck ckb vdd_clock vss clock_lane_rx

* microbump and esd
ctxpad txpad vss 120f
crxpad rxpad vss 120f
cclktxpad clktxpad vss 120f
cclkrxpad clkrxpad vss 120f

cotherck ck vss {cother}
cotherckb ckb vss {cother}
.ends lane
