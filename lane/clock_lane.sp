* forwarded clock lane
* the clock leaves through a copy of the serializer's last stage fed 1 and 0,
* half a UI after the data
.subckt clock_lane_tx c4q ckhold strong pad vddtx vss

* clock hold
* with ckhold high both inputs are 0, so the line rests at 0 like a data line sending zeros
* while the clock receiver calibrates
Nholdn even ckhold vss vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nholdp even ckhold vddtx vddtx pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}

xser even vss c4q serial vddtx vss serializer_half_rate
xdrv serial strong pad vddtx vss tx_driver
.ends clock_lane_tx

.subckt clock_lane_rx pad ck ckb cal t0 t1 t2 t3 t4 vdd vss
xbias vh vl t0 t1 t2 t3 t4 vdd vss rx_bias
xfront pad rxout vh vl cal vdd vss rx_frontend
xbuf rxout ck ckb vdd vss clock_buffer
.ends clock_lane_rx
