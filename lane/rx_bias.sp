.subckt rx_bias vh vl vdd vss

* vh generator
* self-biased copy of the input inverter with its nmos split into a stack of three, which
* lifts the trip 38 mV above vm at tt (43 mV ss, 39 mV ff, own sweep) and tracks it over corners
Nhp vh vh vdd vdd pmos_lvt l=20n nfin=14 adej={14*ajunc} asej={14*ajunc} pdej={14*pjunc} psej={14*pjunc}
Nhn1 vh vh h1 vss nmos_lvt l=20n nfin=16 adej={16*ajunc} asej={16*ajunc} pdej={16*pjunc} psej={16*pjunc}
Nhn2 h1 vh h2 vss nmos_lvt l=20n nfin=16 adej={16*ajunc} asej={16*ajunc} pdej={16*pjunc} psej={16*pjunc}
Nhn3 h2 vh vss vss nmos_lvt l=20n nfin=16 adej={16*ajunc} asej={16*ajunc} pdej={16*pjunc} psej={16*pjunc}

* vl generator, the mirror image
Nln vl vl vss vss nmos_lvt l=20n nfin=14 adej={14*ajunc} asej={14*ajunc} pdej={14*pjunc} psej={14*pjunc}
Nlp1 vl vl l1 vdd pmos_lvt l=20n nfin=16 adej={16*ajunc} asej={16*ajunc} pdej={16*pjunc} psej={16*pjunc}
Nlp2 l1 vl l2 vdd pmos_lvt l=20n nfin=16 adej={16*ajunc} asej={16*ajunc} pdej={16*pjunc} psej={16*pjunc}
Nlp3 l2 vl vdd vdd pmos_lvt l=20n nfin=16 adej={16*ajunc} asej={16*ajunc} pdej={16*pjunc} psej={16*pjunc}

* decoupling
* split between vdd and vss so that vh and vl move with half of a supply step, as vm does.
* returned to vss alone they lag, and a 30 mV step takes 12 mV off the hold margin instead of 2 mV
Chdd vh vdd {250f*cscale}
Chss vh vss {250f*cscale}
Cldd vl vdd {250f*cscale}
Clss vl vss {250f*cscale}

* wire loads
Cwvh vh vss {wire_rx}
Cwvl vl vss {wire_rx}
Cwh1 h1 vss {wire_rx}
Cwh2 h2 vss {wire_rx}
Cwl1 l1 vss {wire_rx}
Cwl2 l2 vss {wire_rx}
.ends rx_bias
