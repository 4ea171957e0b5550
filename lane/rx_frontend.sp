.subckt rx_frontend_input in out vdd vss
* 16 fins a device keep the trip sigma near 2.6 mV (15 mV over the root of 16, two devices)
Nn out in vss vss nmos_lvt l=20n nfin=16 adej={16*ajunc} asej={16*ajunc} pdej={16*pjunc} psej={16*pjunc}
Np out in vdd vdd pmos_lvt l=20n nfin=16 adej={16*ajunc} asej={16*ajunc} pdej={16*pjunc} psej={16*pjunc}
.ends rx_frontend_input

.subckt rx_frontend pad out vh vl vdd vss

* coupling
* alpha is 0.22 and h is 38 mV at tt. holding a one, h has to cover the worst of 64 offset
* samples (8 mV), a neighbour glitch of 12% of a 0.55 V swing times alpha (15 mV), the vh shift
* under own traffic (5 mV) and a 30 mV supply step (2 mV), 30 mV in all. a 1010 transition
* couples 0.22 x 0.55 V = 121 mV against h plus offset of 46 mV.
Cc pad node {5f*cscale}

* node capacitance
* half of it goes to vdd so that the held node follows vm through a supply step
Cnss node vss {7.7f*cscale}
Cndd node vdd {7.7f*cscale}

Xinput node sense vdd vss rx_frontend_input

* feedback on the vh and vl rails
* tau_fb 47 ps (vl side) and 59 ps (vh side) at tt, own sweep. the pmos gets 1.5 times the fins
* because it carries 4.28 uA/fin against 5.97 at vdd/2, which evens out the 80 mV step delays.
* stronger feedback fights the coupled step and pushes that delay past 50 ps at ss.
Nfbn node sense vl vss nmos_lvt l=20n nfin=6 adej={6*ajunc} asej={6*ajunc} pdej={6*pjunc} psej={6*pjunc}
Nfbp node sense vh vdd pmos_lvt l=20n nfin=9 adej={9*ajunc} asej={9*ajunc} pdej={9*pjunc} psej={9*pjunc}

* restoring inverter
* 4 + 4 fins drive about 1 fF of next-stage gate near FO4 (7.7 ps at tt)
Nrn out sense vss vss nmos_lvt l=20n nfin=4 adej={4*ajunc} asej={4*ajunc} pdej={4*pjunc} psej={4*pjunc}
Nrp out sense vdd vdd pmos_lvt l=20n nfin=4 adej={4*ajunc} asej={4*ajunc} pdej={4*pjunc} psej={4*pjunc}

* wire loads
Cwnode node vss {wire_rx}
Cwsense sense vss {wire_rx}
Cwout out vss {wire_rx}
.ends rx_frontend
