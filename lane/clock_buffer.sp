.subckt clock_buffer in ck ckb vdd vss

* input buffer, as in deskew_line
Nin x0 in vss vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nip x0 in vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Cx0 x0 vss {wire}

* replica stages
* deskew_line stages with their loads fixed at code 32. Two stages fewer than the line
* leave room for the fan-out tree, so the clock arrives with the data at mid code
Xs1 x0 x1 vdd vss clock_buffer_stage chigh=0.903f nhigh=2 clow=0.1066f
Xs2 x1 x2 vdd vss clock_buffer_stage chigh=0.903f nhigh=2 clow=0.1066f
Xs3 x2 x3 vdd vss clock_buffer_stage chigh=0.481f nhigh=1 clow=0.222f
Xs4 x3 x4 vdd vss clock_buffer_stage chigh=0.481f nhigh=1 clow=0.222f
Xs5 x4 x5 vdd vss clock_buffer_stage chigh=0.903f nhigh=2 clow=0.1066f
Xs6 x5 x6 vdd vss clock_buffer_stage chigh=0.903f nhigh=2 clow=0.1066f
Xs7 x6 x7 vdd vss clock_buffer_stage chigh=0.481f nhigh=1 clow=0.222f
Xs8 x7 x8 vdd vss clock_buffer_stage chigh=0.481f nhigh=1 clow=0.222f
Xs9 x8 x9 vdd vss clock_buffer_stage chigh=0.903f nhigh=2 clow=0.1066f
Xs10 x9 x10 vdd vss clock_buffer_stage chigh=0.903f nhigh=2 clow=0.1066f
Xs11 x10 x11 vdd vss clock_buffer_stage chigh=0.481f nhigh=1 clow=0.222f
Xs12 x11 x12 vdd vss clock_buffer_stage chigh=0.481f nhigh=1 clow=0.222f
Xs13 x12 x13 vdd vss clock_buffer_stage chigh=0.903f nhigh=2 clow=0.1066f
Xs14 x13 x14 vdd vss clock_buffer_stage chigh=0.903f nhigh=2 clow=0.1066f

* true and complement, as in deskew_line
Nbn1 ob1 x14 vss vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nbp1 ob1 x14 vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nbn2 pb0 ob1 vss vss nmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Nbp2 pb0 ob1 vdd vdd pmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Ntn ot1 vdd x14 vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Ntp ot1 vss x14 vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Non2 pt0 ot1 vss vss nmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Nop2 pt0 ot1 vdd vdd pmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Nxn1 pt0 pb0 vss vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nxp1 pt0 pb0 vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nxn2 pb0 pt0 vss vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nxp2 pb0 pt0 vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Cob1 ob1 vss {wire}
Cot1 ot1 vss {wire}
Cpt0 pt0 vss {wire}
Cpb0 pb0 vss {wire}

* fan-out trees
* fan-out about 3.5 a stage into 284 fF a phase (34 clock pins and the spine), pmos 1.2 times
* the nmos from 30.2 against 37.7 uA/fin
Xt1 pt0 pt1 vdd vss clock_buffer_inverter nfin=4 pfin=5
Xt2 pt1 pt2 vdd vss clock_buffer_inverter nfin=14 pfin=17
Xt3 pt2 pt3 vdd vss clock_buffer_inverter nfin=45 pfin=54
Xt4 pt3 ck vdd vss clock_buffer_inverter nfin=150 pfin=180
Xb1 pb0 pb1 vdd vss clock_buffer_inverter nfin=4 pfin=5
Xb2 pb1 pb2 vdd vss clock_buffer_inverter nfin=14 pfin=17
Xb3 pb2 pb3 vdd vss clock_buffer_inverter nfin=45 pfin=54
Xb4 pb3 ckb vdd vss clock_buffer_inverter nfin=150 pfin=180

* phase locks
* cross-coupled pairs ahead of the last two stages hold ck and ckb in antiphase
Xl1 pt2 pb2 vdd vss clock_buffer_inverter nfin=3 pfin=4
Xl2 pb2 pt2 vdd vss clock_buffer_inverter nfin=3 pfin=4
Xl3 pt3 pb3 vdd vss clock_buffer_inverter nfin=8 pfin=10
Xl4 pb3 pt3 vdd vss clock_buffer_inverter nfin=8 pfin=10
.ends

.subckt clock_buffer_inverter a y vdd vss params: nfin=1 pfin=1
Nn y a vss vss nmos_lvt l=20n nfin={nfin} adej={nfin*ajunc} asej={nfin*ajunc} pdej={nfin*pjunc} psej={nfin*pjunc}
Np y a vdd vdd pmos_lvt l=20n nfin={pfin} adej={pfin*ajunc} asej={pfin*ajunc} pdej={pfin*pjunc} psej={pfin*pjunc}
Cy y vss {wire}
.ends

.subckt clock_buffer_stage a y vdd vss params: chigh=1f nhigh=1 clow=0.1f
Nn y a vss vss nmos_lvt l=20n nfin=4 adej={4*ajunc} asej={4*ajunc} pdej={4*pjunc} psej={4*pjunc}
Np y a vdd vdd pmos_lvt l=20n nfin=5 adej={5*ajunc} asej={5*ajunc} pdej={5*pjunc} psej={5*pjunc}
Cy y vss {wire}

* loads of code 32, the mid code
* these must follow deskew_line_stage and deskew_line_load device for device
X5 y vdd vss vdd vss clock_buffer_load c=1.754f fins=4
X4 y vss vdd vdd vss clock_buffer_load c=0.905f fins=2
Xhigh y vss vdd vdd vss clock_buffer_load c={chigh} fins={nhigh}
Xlow y vss vdd vdd vss clock_buffer_load c={clow} fins=1
.ends

.subckt clock_buffer_load y k kb vdd vss params: c=1f fins=1
Nsn y k s vss nmos_lvt l=20n nfin={fins} adej={fins*ajunc} asej={fins*ajunc} pdej={fins*pjunc} psej={fins*pjunc}
Nsp y kb s vdd pmos_lvt l=20n nfin={fins} adej={fins*ajunc} asej={fins*ajunc} pdej={fins*pjunc} psej={fins*pjunc}
Cs s vss {c*cscale}
Cws s vss {wire}
Ndn y kb t vss nmos_lvt l=20n nfin={fins} adej={fins*ajunc} asej={fins*ajunc} pdej={fins*pjunc} psej={fins*pjunc}
Ndp y k t vdd pmos_lvt l=20n nfin={fins} adej={fins*ajunc} asej={fins*ajunc} pdej={fins*pjunc} psej={fins*pjunc}
Cwt t vss {wire}
Nsr s kb vss vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Ndr t k vss vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
.ends
