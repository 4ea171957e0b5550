.subckt deskew_line in k0 k1 k2 k3 k4 k5 out outb vdd vss

* code complements, 1 fin as they are static
Nkn0 kb0 k0 vss vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nkp0 kb0 k0 vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nkn1 kb1 k1 vss vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nkp1 kb1 k1 vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nkn2 kb2 k2 vss vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nkp2 kb2 k2 vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nkn3 kb3 k3 vss vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nkp3 kb3 k3 vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nkn4 kb4 k4 vss vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nkp4 kb4 k4 vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nkn5 kb5 k5 vss vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nkp5 kb5 k5 vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Ckb0 kb0 vss {wire}
Ckb1 kb1 vss {wire}
Ckb2 kb2 vss {wire}
Ckb3 kb3 vss {wire}
Ckb4 kb4 vss {wire}
Ckb5 kb5 vss {wire}

* input buffer
* equal fins here cancel the rise/fall skew of the rest of the line (0.2 ps at tt, own sweep)
Nin x0 in vss vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nip x0 in vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Cx0 x0 vss {wire}

* loaded stages
* bits 5 and 4 are split over all 16 stages, bits 3 and 0 over stages 1, 2, 5, 6, ...
* and bits 2 and 1 over the other eight, so no stage carries more than 4.1 units
Xs1 x0 x1 k5 kb5 k4 kb4 k3 kb3 k0 kb0 vdd vss deskew_line_stage chigh=0.903f nhigh=2 clow=0.1066f
Xs2 x1 x2 k5 kb5 k4 kb4 k3 kb3 k0 kb0 vdd vss deskew_line_stage chigh=0.903f nhigh=2 clow=0.1066f
Xs3 x2 x3 k5 kb5 k4 kb4 k2 kb2 k1 kb1 vdd vss deskew_line_stage chigh=0.481f nhigh=1 clow=0.222f
Xs4 x3 x4 k5 kb5 k4 kb4 k2 kb2 k1 kb1 vdd vss deskew_line_stage chigh=0.481f nhigh=1 clow=0.222f
Xs5 x4 x5 k5 kb5 k4 kb4 k3 kb3 k0 kb0 vdd vss deskew_line_stage chigh=0.903f nhigh=2 clow=0.1066f
Xs6 x5 x6 k5 kb5 k4 kb4 k3 kb3 k0 kb0 vdd vss deskew_line_stage chigh=0.903f nhigh=2 clow=0.1066f
Xs7 x6 x7 k5 kb5 k4 kb4 k2 kb2 k1 kb1 vdd vss deskew_line_stage chigh=0.481f nhigh=1 clow=0.222f
Xs8 x7 x8 k5 kb5 k4 kb4 k2 kb2 k1 kb1 vdd vss deskew_line_stage chigh=0.481f nhigh=1 clow=0.222f
Xs9 x8 x9 k5 kb5 k4 kb4 k3 kb3 k0 kb0 vdd vss deskew_line_stage chigh=0.903f nhigh=2 clow=0.1066f
Xs10 x9 x10 k5 kb5 k4 kb4 k3 kb3 k0 kb0 vdd vss deskew_line_stage chigh=0.903f nhigh=2 clow=0.1066f
Xs11 x10 x11 k5 kb5 k4 kb4 k2 kb2 k1 kb1 vdd vss deskew_line_stage chigh=0.481f nhigh=1 clow=0.222f
Xs12 x11 x12 k5 kb5 k4 kb4 k2 kb2 k1 kb1 vdd vss deskew_line_stage chigh=0.481f nhigh=1 clow=0.222f
Xs13 x12 x13 k5 kb5 k4 kb4 k3 kb3 k0 kb0 vdd vss deskew_line_stage chigh=0.903f nhigh=2 clow=0.1066f
Xs14 x13 x14 k5 kb5 k4 kb4 k3 kb3 k0 kb0 vdd vss deskew_line_stage chigh=0.903f nhigh=2 clow=0.1066f
Xs15 x14 x15 k5 kb5 k4 kb4 k2 kb2 k1 kb1 vdd vss deskew_line_stage chigh=0.481f nhigh=1 clow=0.222f
Xs16 x15 x16 k5 kb5 k4 kb4 k2 kb2 k1 kb1 vdd vss deskew_line_stage chigh=0.481f nhigh=1 clow=0.222f

* true and complement outputs
* outb is taken through two inverters and out through an always-on transmission gate and one
* inverter, which stands in for the missing inversion. The 1-fin cross-coupled pair aligns the
* crossings, and 3 fins drive the 1.2 fF of two samplers.
Nbn1 ob1 x16 vss vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nbp1 ob1 x16 vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nbn2 outb ob1 vss vss nmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Nbp2 outb ob1 vdd vdd pmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Ntn ot1 vdd x16 vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Ntp ot1 vss x16 vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Non2 out ot1 vss vss nmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Nop2 out ot1 vdd vdd pmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Nxn1 out outb vss vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nxp1 out outb vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nxn2 outb out vss vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nxp2 outb out vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Cob1 ob1 vss {wire}
Cot1 ot1 vss {wire}
Cout out vss {wire}
Coutb outb vss {wire}
.ends

.subckt deskew_line_stage a y k5 kb5 k4 kb4 khigh khighb klow klowb vdd vss params: chigh=1f nhigh=1 clow=0.1f
* 5 to 4 p/n for equal edges, from 30.2 against 37.7 uA/fin
Nn y a vss vss nmos_lvt l=20n nfin=4 adej={4*ajunc} asej={4*ajunc} pdej={4*pjunc} psej={4*pjunc}
Np y a vdd vdd pmos_lvt l=20n nfin=5 adej={5*ajunc} asej={5*ajunc} pdej={5*pjunc} psej={5*pjunc}
Cy y vss {wire}

* switched loads
* one switch fin for about 0.45 fF keeps the loads' time constants alike. The capacitors of
* bits 1 to 5 sit 3 to 13 % above binary to make up for what is left, set from the tt code sweep.
X5 y k5 kb5 vdd vss deskew_line_load c=1.754f fins=4
X4 y k4 kb4 vdd vss deskew_line_load c=0.905f fins=2
Xhigh y khigh khighb vdd vss deskew_line_load c={chigh} fins={nhigh}
Xlow y klow klowb vdd vss deskew_line_load c={clow} fins=1
.ends

.subckt deskew_line_load y k kb vdd vss params: c=1f fins=1
* transmission gates, because an nmos switch leaves the capacitor below vdd by a threshold and
* its slow charging tail made the falling delay depend on how long the node had been high
Nsn y k s vss nmos_lvt l=20n nfin={fins} adej={fins*ajunc} asej={fins*ajunc} pdej={fins*pjunc} psej={fins*pjunc}
Nsp y kb s vdd pmos_lvt l=20n nfin={fins} adej={fins*ajunc} asej={fins*ajunc} pdej={fins*pjunc} psej={fins*pjunc}
Cs s vss {c*cscale}
Cws s vss {wire}

* the mirror branch has no capacitor and is on while the bit is off, so switch and wire
* capacitance stay out of the code weight
Ndn y kb t vss nmos_lvt l=20n nfin={fins} adej={fins*ajunc} asej={fins*ajunc} pdej={fins*pjunc} psej={fins*pjunc}
Ndp y k t vdd pmos_lvt l=20n nfin={fins} adej={fins*ajunc} asej={fins*ajunc} pdej={fins*pjunc} psej={fins*pjunc}
Cwt t vss {wire}

* the idle branch is grounded, because a floating one stops the operating point from converging
Nsr s kb vss vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Ndr t k vss vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
.ends
