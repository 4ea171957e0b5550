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
Nfbn node sense railn vss nmos_lvt l=20n nfin=6 adej={6*ajunc} asej={6*ajunc} pdej={6*pjunc} psej={6*pjunc}
Nfbp node sense railp vdd pmos_lvt l=20n nfin=9 adej={9*ajunc} asej={9*ajunc} pdej={9*pjunc} psej={9*pjunc}

* feedback rails
* with cal high the feedback's own rails are opened, because with vh and vl apart it would latch
* the held node against any hold weaker than about 3 kohm. a cut at the feedback gates delayed the
* feedback and slowed a small rising step by 6 to 13 ps at ss, so the cut sits at the sources,
* where ten times the feedback's fins leave it within a tenth of its strength
Nrailn railn calb vl vss nmos_lvt l=20n nfin=64 adej={64*ajunc} asej={64*ajunc} pdej={64*pjunc} psej={64*pjunc}
Nrailp railp cal vh vdd pmos_lvt l=20n nfin=96 adej={96*ajunc} asej={96*ajunc} pdej={96*pjunc} psej={96*pjunc}
Ninvertn calb cal vss vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Ninvertp calb cal vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}

* calibration hold
* the tap of a pair across vh and vl carries none of the divider's current. it sits 0.7% of
* vh - vl below their middle, about half a trim step (0.41, 0.39 and 0.43 mV at tt, ss and ff),
* so that the first code that reads 0 is the code nearest the receiver's zero rather than the
* one above it. the pair takes 1.5 uA past the inner legs and lowers h by 1 mV, which Rlb and
* the removal of the divider's switches give back. with 100 kohm and one fin the node lagged a
* stepped code by 0.5 mV after 4 ns, so the pair is 20 kohm and the switch has 2 fins
Rmidh vh mid {20.28k*rscale}
Rmidl mid vl {19.72k*rscale}
Ncal node cal mid vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}

* release onto vl
* as cal falls the node sits near its balance point and would take nanoseconds to leave it, so a
* pulse of about 0.7 ns from the falling edge pulls it onto vl, the level of the quiet line's
* zeros, and the feedback then holds it there. the rc delay and a nor make the pulse, and one fin
* keeps the switch's load on the node under 0.1 fF
Rslow cal slow {100k*rscale}
Cslow slow vss {10f*cscale}
Nlaten lateb slow vss vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nlatep lateb slow vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nreleasena release cal vss vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nreleasenb release lateb vss vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nreleasepa stack cal vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nreleasepb release lateb stack vdd pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nrelease node release vl vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}

* restoring inverter
* small, to unload sense, as it drives only one 2n/2p input buffer
Nrn out sense vss vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nrp out sense vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}

* wire loads
Cwnode node vss {wire_rx}
Cwsense sense vss {wire_rx}
Cwout out vss {wire_rx}
Cwmid mid vss {wire_rx}
.ends rx_frontend
