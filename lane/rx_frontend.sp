.subckt rx_frontend_input in out vdd vss
* 40 fins a device keep the trip sigma near 1.7 mV, so with the bias replica the offset is 2.0 mV
Nn out in vss vss nmos_lvt l=20n nfin=40 adej={40*ajunc} asej={40*ajunc} pdej={40*pjunc} psej={40*pjunc}
Np out in vdd vdd pmos_lvt l=20n nfin=40 adej={40*ajunc} asej={40*ajunc} pdej={40*pjunc} psej={40*pjunc}
.ends rx_frontend_input

.subckt rx_frontend pad out vh vl cal vdd vss

* coupling
* alpha is 0.20 at tt with the input inverter's gate, so a 10.1% far-end glitch of a 0.7 V
* neighbour step is 14 mV at the node, inside h less the worst offset, traffic and supply shifts
Cc pad node {5f*cscale}

* node capacitance
* half of it goes to vdd so that the held node follows vm through a supply step
Cnss node vss {6.5f*cscale}
Cndd node vdd {6.5f*cscale}

Xinput node sense vdd vss rx_frontend_input

* feedback on the vh and vl rails
* the pmos gets 1.5 times the fins because it carries 4.28 uA/fin against 5.97 at vdd/2.
* stronger feedback fights the coupled step and slows the 80 mV step at ss
Nfbn node sense vl vss nmos_lvt l=20n nfin=6 adej={6*ajunc} asej={6*ajunc} pdej={6*pjunc} psej={6*pjunc}
Nfbp node sense vh vdd pmos_lvt l=20n nfin=9 adej={9*ajunc} asej={9*ajunc} pdej={9*pjunc} psej={9*pjunc}

* calibration switch
* with cal high vh sits on vm, and the switch holds the node there within a nanosecond. near the
* threshold the feedback devices are nearly off and would take microseconds
Ncal node cal vh vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}

* restoring inverter
* small, to unload sense, as it drives only one 2n/2p input buffer
Nrn out sense vss vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nrp out sense vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}

* wire loads
Cwnode node vss {wire_rx}
Cwsense sense vss {wire_rx}
Cwout out vss {wire_rx}
.ends rx_frontend
