.subckt deskew_line in k0 k1 k2 k3 k4 k5 k6 out outb vdd vss

* code complements
* 2 fins settle kb6, which holds 16 switch gates, within 60 ps of a code change
Nkn0 kb0 k0 vss vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nkp0 kb0 k0 vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nkn1 kb1 k1 vss vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nkp1 kb1 k1 vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nkn2 kb2 k2 vss vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nkp2 kb2 k2 vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nkn3 kb3 k3 vss vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nkp3 kb3 k3 vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nkn4 kb4 k4 vss vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nkp4 kb4 k4 vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nkn5 kb5 k5 vss vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nkp5 kb5 k5 vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nkn6 kb6 k6 vss vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nkp6 kb6 k6 vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Ckb0 kb0 vss {wire}
Ckb1 kb1 vss {wire}
Ckb2 kb2 vss {wire}
Ckb3 kb3 vss {wire}
Ckb4 kb4 vss {wire}
Ckb5 kb5 vss {wire}
Ckb6 kb6 vss {wire}

* input buffer
* equal fins here cancel the rise/fall skew of the rest of the line at tt
Nin x0 in vss vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nip x0 in vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Cx0 x0 vss {wire}

* loaded stages, one block of equal stages a code bit
* A buffer closes every block, so a stage's slew into the next block does not
* depend on another bit and the delays add bit by bit. The first stage of a
* block takes a larger load, because its sharp input makes it lighter than the
* rest. Bit 6 is split into two blocks that start on opposite edges, which
* cancels their rise/fall skew. Bits 2 to 0 must stay on the last loaded stages,
* because the deskew testbench changes them while an edge is still early in the line.
Xs1 x0 x1 k6 kb6 vdd vss deskew_line_stage c=2.57f fins=6
Xs2 x1 x2 k6 kb6 vdd vss deskew_line_stage
Xs3 x2 x3 k6 kb6 vdd vss deskew_line_stage
Xs4 x3 x4 k6 kb6 vdd vss deskew_line_stage
Xs5 x4 x5 k6 kb6 vdd vss deskew_line_stage
Xs6 x5 x6 k6 kb6 vdd vss deskew_line_stage
Xs7 x6 x7 k6 kb6 vdd vss deskew_line_stage
Xs8 x7 x8 k6 kb6 vdd vss deskew_line_stage
Xs9 x8 x9 vdd vss deskew_line_buffer
Xs10 x9 x10 k6 kb6 vdd vss deskew_line_stage c=2.57f fins=6
Xs11 x10 x11 k6 kb6 vdd vss deskew_line_stage
Xs12 x11 x12 k6 kb6 vdd vss deskew_line_stage
Xs13 x12 x13 k6 kb6 vdd vss deskew_line_stage
Xs14 x13 x14 k6 kb6 vdd vss deskew_line_stage
Xs15 x14 x15 k6 kb6 vdd vss deskew_line_stage
Xs16 x15 x16 k6 kb6 vdd vss deskew_line_stage
Xs17 x16 x17 k6 kb6 vdd vss deskew_line_stage
Xs18 x17 x18 vdd vss deskew_line_buffer
Xs19 x18 x19 k5 kb5 vdd vss deskew_line_stage c=2.57f fins=6
Xs20 x19 x20 k5 kb5 vdd vss deskew_line_stage
Xs21 x20 x21 k5 kb5 vdd vss deskew_line_stage
Xs22 x21 x22 k5 kb5 vdd vss deskew_line_stage
Xs23 x22 x23 k5 kb5 vdd vss deskew_line_stage
Xs24 x23 x24 k5 kb5 vdd vss deskew_line_stage
Xs25 x24 x25 k5 kb5 vdd vss deskew_line_stage
Xs26 x25 x26 k5 kb5 vdd vss deskew_line_stage
Xs27 x26 x27 vdd vss deskew_line_buffer
Xs28 x27 x28 k4 kb4 vdd vss deskew_line_stage c=2.57f fins=6
Xs29 x28 x29 k4 kb4 vdd vss deskew_line_stage
Xs30 x29 x30 k4 kb4 vdd vss deskew_line_stage
Xs31 x30 x31 k4 kb4 vdd vss deskew_line_stage
Xs32 x31 x32 vdd vss deskew_line_buffer
Xs33 x32 x33 k3 kb3 vdd vss deskew_line_stage c=2.57f fins=6
Xs34 x33 x34 k3 kb3 vdd vss deskew_line_stage
Xs35 x34 x35 vdd vss deskew_line_buffer
Xs36 x35 x36 k2 kb2 vdd vss deskew_line_stage c=3.00f fins=6
Xs37 x36 x37 vdd vss deskew_line_buffer
Xs38 x37 x38 k1 kb1 k0 kb0 vdd vss deskew_line_fine

* true and complement outputs
* outb is taken through two inverters and out through an always-on transmission gate and one
* inverter, which stands in for the missing inversion. The 1-fin cross-coupled pair aligns the
* crossings, and 3 fins drive the 1.2 fF of two samplers.
Nbn1 ob1 x38 vss vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nbp1 ob1 x38 vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nbn2 outb ob1 vss vss nmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Nbp2 outb ob1 vdd vdd pmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Ntn ot1 vdd x38 vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Ntp ot1 vss x38 vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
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

.subckt deskew_line_stage a y k kb vdd vss params: c=1.97f fins=5
* 5 to 4 p/n for equal edges, from 30.2 against 37.7 uA/fin
Nn y a vss vss nmos_lvt l=20n nfin=4 adej={4*ajunc} asej={4*ajunc} pdej={4*pjunc} psej={4*pjunc}
Np y a vdd vdd pmos_lvt l=20n nfin=5 adej={5*ajunc} asej={5*ajunc} pdej={5*pjunc} psej={5*pjunc}
Cy y vss {wire}
X1 y k kb vdd vss deskew_line_load c={c} fins={fins}
.ends

.subckt deskew_line_buffer a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=4 adej={4*ajunc} asej={4*ajunc} pdej={4*pjunc} psej={4*pjunc}
Np y a vdd vdd pmos_lvt l=20n nfin=5 adej={5*ajunc} asej={5*ajunc} pdej={5*pjunc} psej={5*pjunc}
Cy y vss {wire}
.ends

.subckt deskew_line_fine a y k1 kb1 k0 kb0 vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=4 adej={4*ajunc} asej={4*ajunc} pdej={4*pjunc} psej={4*pjunc}
Np y a vdd vdd pmos_lvt l=20n nfin=5 adej={5*ajunc} asej={5*ajunc} pdej={5*pjunc} psej={5*pjunc}
Cy y vss {wire}
* bits 1 and 0, trimmed at ss where the step limit binds
X1 y k1 kb1 vdd vss deskew_line_load c=1.12f fins=3
X0 y k0 kb0 vdd vss deskew_line_load c=0.375f fins=2
.ends

.subckt deskew_line_load y k kb vdd vss params: c=1f fins=1
* transmission gates, because an nmos switch leaves the capacitor below vdd by a threshold and
* its slow charging tail made the falling delay depend on how long the node had been high.
* About 2.5 switch fins a femtofarad: with one fin for 0.9 fF the capacitor's own RC tail gave
* 7.6 ps of pattern jitter at ss. An idle capacitor floats behind its open gate, and the
* operating point converges without a reset device.
Nsn y k s vss nmos_lvt l=20n nfin={fins} adej={fins*ajunc} asej={fins*ajunc} pdej={fins*pjunc} psej={fins*pjunc}
Nsp y kb s vdd pmos_lvt l=20n nfin={fins} adej={fins*ajunc} asej={fins*ajunc} pdej={fins*pjunc} psej={fins*pjunc}
Cs s vss {c*cscale}
Cws s vss {wire}
.ends
