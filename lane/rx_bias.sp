.subckt rx_bias vh vl vdd vss

* threshold replica
* a self-biased copy of the input inverter, 48 fins a device, which puts vm on the input
* inverter's own threshold with 1.4 mV sigma
Nmn vm vm vss vss nmos_lvt l=20n nfin=48 adej={48*ajunc} asej={48*ajunc} pdej={48*pjunc} psej={48*pjunc}
Nmp vm vm vdd vdd pmos_lvt l=20n nfin=48 adej={48*ajunc} asej={48*ajunc} pdej={48*pjunc} psej={48*pjunc}

* hold levels
* h is a fixed share of vdd - vm and of vm, 29 mV at tt and within 3 mV of it at ss and ff.
* a stacked replica gave a hold level that grew 13% at ss with the thermal voltage
Rht vdd vh {7.36k*rscale}
Rhb vh vm {640*rscale}
Rlt vm vl {700*rscale}
Rlb vl vss {7.3k*rscale}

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
Cwvm vm vss {wire_rx}
.ends rx_bias
