.subckt clock_buffer in ck ckb vdd vss

* input buffer, as in deskew_line
Nin x0 in vss vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nip x0 in vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Cx0 x0 vss {wire}

* replica of deskew_line at code 64
* deskew_line stages with their switches held on, then with them held off. The
* replica has 13 loaded stages against the line's 16 and 19 unloaded against 22,
* which leaves room for the fan-out trees, whose spine load grows with cscale.
* The split and the 3.05 fF stage were set from the delay match at all three corners.
Xs1 x0 x1 vdd vss clock_buffer_on c=2.57f fins=6
Xs2 x1 x2 vdd vss clock_buffer_on
Xs3 x2 x3 vdd vss clock_buffer_on
Xs4 x3 x4 vdd vss clock_buffer_on
Xs5 x4 x5 vdd vss clock_buffer_on
Xs6 x5 x6 vdd vss clock_buffer_on
Xs7 x6 x7 vdd vss clock_buffer_on
Xs8 x7 x8 vdd vss clock_buffer_on
Xs9 x8 x9 vdd vss clock_buffer_inverter nfin=4 pfin=5
Xs10 x9 x10 vdd vss clock_buffer_on c=3.05f fins=6
Xs11 x10 x11 vdd vss clock_buffer_on
Xs12 x11 x12 vdd vss clock_buffer_on
Xs13 x12 x13 vdd vss clock_buffer_on
Xs14 x13 x14 vdd vss clock_buffer_on
Xs15 x14 x15 vdd vss clock_buffer_inverter nfin=4 pfin=5
Xs16 x15 x16 vdd vss clock_buffer_off
Xs17 x16 x17 vdd vss clock_buffer_off
Xs18 x17 x18 vdd vss clock_buffer_off
Xs19 x18 x19 vdd vss clock_buffer_off
Xs20 x19 x20 vdd vss clock_buffer_off
Xs21 x20 x21 vdd vss clock_buffer_off
Xs22 x21 x22 vdd vss clock_buffer_off
Xs23 x22 x23 vdd vss clock_buffer_off
Xs24 x23 x24 vdd vss clock_buffer_off
Xs25 x24 x25 vdd vss clock_buffer_off
Xs26 x25 x26 vdd vss clock_buffer_off
Xs27 x26 x27 vdd vss clock_buffer_off
Xs28 x27 x28 vdd vss clock_buffer_off
Xs29 x28 x29 vdd vss clock_buffer_off
Xs30 x29 x30 vdd vss clock_buffer_off
Xs31 x30 x31 vdd vss clock_buffer_off
Xs32 x31 x32 vdd vss clock_buffer_off
Xs33 x32 x33 vdd vss clock_buffer_off
Xs34 x33 x34 vdd vss clock_buffer_off

* true and complement, as in deskew_line
Nbn1 ob1 x34 vss vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nbp1 ob1 x34 vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nbn2 pb0 ob1 vss vss nmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Nbp2 pb0 ob1 vdd vdd pmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Ntn ot1 vdd x34 vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Ntp ot1 vss x34 vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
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

.subckt clock_buffer_on a y vdd vss params: c=1.97f fins=5
* deskew_line_stage with its switch held on
Nn y a vss vss nmos_lvt l=20n nfin=4 adej={4*ajunc} asej={4*ajunc} pdej={4*pjunc} psej={4*pjunc}
Np y a vdd vdd pmos_lvt l=20n nfin=5 adej={5*ajunc} asej={5*ajunc} pdej={5*pjunc} psej={5*pjunc}
Cy y vss {wire}
Nsn y vdd s vss nmos_lvt l=20n nfin={fins} adej={fins*ajunc} asej={fins*ajunc} pdej={fins*pjunc} psej={fins*pjunc}
Nsp y vss s vdd pmos_lvt l=20n nfin={fins} adej={fins*ajunc} asej={fins*ajunc} pdej={fins*pjunc} psej={fins*pjunc}
Cs s vss {c*cscale}
Cws s vss {wire}
.ends

.subckt clock_buffer_off a y vdd vss
* deskew_line_stage with its switch held off
Nn y a vss vss nmos_lvt l=20n nfin=4 adej={4*ajunc} asej={4*ajunc} pdej={4*pjunc} psej={4*pjunc}
Np y a vdd vdd pmos_lvt l=20n nfin=5 adej={5*ajunc} asej={5*ajunc} pdej={5*pjunc} psej={5*pjunc}
Cy y vss {wire}
Nsn y vss s vss nmos_lvt l=20n nfin=5 adej={5*ajunc} asej={5*ajunc} pdej={5*pjunc} psej={5*pjunc}
Nsp y vdd s vdd pmos_lvt l=20n nfin=5 adej={5*ajunc} asej={5*ajunc} pdej={5*pjunc} psej={5*pjunc}
Cs s vss {1.97f*cscale}
Cws s vss {wire}
.ends
