* forwarded clock lane
* the clock leaves through a copy of the serializer's last stage fed 1 and 0,
* half a UI after the data
.subckt clock_lane_tx c4q strong pad vddtx vss
xser vddtx vss c4q serial vddtx vss serializer_half_rate
xdrv serial strong pad vddtx vss tx_driver
.ends clock_lane_tx

.subckt clock_lane_rx pad ck ckb cal t0 t1 t2 t3 t4 vdd vss
xbias vh vl cal t0 t1 t2 t3 t4 vdd vss rx_bias
xfront pad rxout vh vl cal vdd vss rx_frontend
xbuf rxout ck ckb vdd vss clock_buffer
.ends clock_lane_rx
