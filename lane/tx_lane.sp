* transmit half of a data lane
.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 c1 c2 c4 strong pad vddtx vss
xser d0 d1 d2 d3 d4 d5 d6 d7 c1 c2 c4 serial vddtx vss serializer
xdrv serial strong pad vddtx vss tx_driver
.ends tx_lane
