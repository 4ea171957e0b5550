* receive half of a data lane
.subckt rx_lane pad ck ckb k0 k1 k2 k3 k4 k5 k6 rstb q0 q1 q2 q3 q4 q5 q6 q7 ck1 cal t0 t1 t2 t3 t4 vdd vss
xbias vh vl t0 t1 t2 t3 t4 vdd vss rx_bias
xfront pad rxout vh vl cal vdd vss rx_frontend
xdeskew rxout k0 k1 k2 k3 k4 k5 k6 dout doutb vdd vss deskew_line
xeven dout doutb ck de vdd vss sampler
xodd dout doutb ckb do vdd vss sampler
xdes de do ck ckb rstb q0 q1 q2 q3 q4 q5 q6 q7 ck1 vdd vss deserializer
.ends rx_lane
