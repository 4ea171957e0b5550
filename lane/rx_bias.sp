.subckt rx_bias_trim vm t0 t1 t2 t3 t4 vdd vss

* offset trim
* each unit is a vm-gated fin pair behind a switch on t, so that its current tracks the replica's
* and the LSB stays 0.76 mV at tt and ff and 0.88 at ss. nmos units switch on with their bit and
* pmos units off, so that vm falls as the code rises while the replica's current stays within 3%.
* bit 0 is a pmos unit alone, as no unit is weaker than a 2-fin pair
* the series resistors take the 2:1 pairs down to the LSB between fin steps; bit 4 is 2% strong so
* that the middle step keeps a third of an LSB against the units' mismatch
Ntp0 vm vm sp0 vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nsp0 sp0 t0 rp0 vdd pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Rp0 vdd rp0 {1k*rscale}
Ntp1 vm vm sp1 vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nsp1 sp1 t1 rp1 vdd pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Rp1 vdd rp1 {1k*rscale}
Ntn1 vm vm sn1 vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nsn1 sn1 t1 rn1 vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Rn1 rn1 vss {1.8k*rscale}
Ntp2 vm vm sp2 vdd pmos_lvt l=20n nfin=4 adej={4*ajunc} asej={4*ajunc} pdej={4*pjunc} psej={4*pjunc}
Nsp2 sp2 t2 rp2 vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Rp2 vdd rp2 {500*rscale}
Ntn2 vm vm sn2 vss nmos_lvt l=20n nfin=4 adej={4*ajunc} asej={4*ajunc} pdej={4*pjunc} psej={4*pjunc}
Nsn2 sn2 t2 rn2 vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Rn2 rn2 vss {900*rscale}
Ntp3 vm vm sp3 vdd pmos_lvt l=20n nfin=8 adej={8*ajunc} asej={8*ajunc} pdej={8*pjunc} psej={8*pjunc}
Nsp3 sp3 t3 rp3 vdd pmos_lvt l=20n nfin=4 adej={4*ajunc} asej={4*ajunc} pdej={4*pjunc} psej={4*pjunc}
Rp3 vdd rp3 {250*rscale}
Ntn3 vm vm sn3 vss nmos_lvt l=20n nfin=7 adej={7*ajunc} asej={7*ajunc} pdej={7*pjunc} psej={7*pjunc}
Nsn3 sn3 t3 rn3 vss nmos_lvt l=20n nfin=4 adej={4*ajunc} asej={4*ajunc} pdej={4*pjunc} psej={4*pjunc}
Rn3 rn3 vss {180*rscale}
Ntp4 vm vm sp4 vdd pmos_lvt l=20n nfin=16 adej={16*ajunc} asej={16*ajunc} pdej={16*pjunc} psej={16*pjunc}
Nsp4 sp4 t4 rp4 vdd pmos_lvt l=20n nfin=8 adej={8*ajunc} asej={8*ajunc} pdej={8*pjunc} psej={8*pjunc}
Rp4 vdd rp4 {125*rscale}
Ntn4 vm vm sn4 vss nmos_lvt l=20n nfin=15 adej={15*ajunc} asej={15*ajunc} pdej={15*pjunc} psej={15*pjunc}
Nsn4 sn4 t4 rn4 vss nmos_lvt l=20n nfin=8 adej={8*ajunc} asej={8*ajunc} pdej={8*pjunc} psej={8*pjunc}
Rn4 rn4 vss {90*rscale}

.ends rx_bias_trim

.subckt rx_bias vh vl t0 t1 t2 t3 t4 vdd vss

* threshold replica
* a self-biased copy of the input inverter, which puts vm on the input inverter's own threshold.
* 40 fins a device and the trim units that are on at code 16 carry the current of 48
Nmn vm vm vss vss nmos_lvt l=20n nfin=40 adej={40*ajunc} asej={40*ajunc} pdej={40*pjunc} psej={40*pjunc}
Nmp vm vm vdd vdd pmos_lvt l=20n nfin=40 adej={40*ajunc} asej={40*ajunc} pdej={40*pjunc} psej={40*pjunc}
Xtrim vm t0 t1 t2 t3 t4 vdd vss rx_bias_trim

* hold levels
* h is a fixed share of vdd - vm and of vm, 29 mV at tt and within 3 mV of it at ss and ff.
* a stacked replica gave a hold level that grew 13% at ss with the thermal voltage.
Rht vdd vh {7.12k*rscale}
Rhb vh vm {640*rscale}
Rlt vm vl {700*rscale}
Rlb vl vss {7.04k*rscale}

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
