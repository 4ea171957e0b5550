.subckt sampler d db ck q vdd vss

* input pair under the clocked devices
* 6 fins keep d and db at 0.27 fF at tt, under their 0.6 fF budget
Nind foot_left d vss vss nmos_lvt l=20n nfin=6 adej={6*ajunc} asej={6*ajunc} pdej={6*pjunc} psej={6*pjunc}
Nindb foot_right db vss vss nmos_lvt l=20n nfin=6 adej={6*ajunc} asej={6*ajunc} pdej={6*pjunc} psej={6*pjunc}
* The clock devices sit above the inputs so that they turn on against a grounded source.
* With the bypass, 3 fins load ck with 0.80 fF at tt.
Nclockl left ck foot_left vss nmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Nclockr right ck foot_right vss nmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}

* common-mode bypass
* Both sides discharge without the input pair, so the latch keeps regenerating after the
* data has moved on. The aperture at ss was about 13.5 ps without it and is 6.2 ps with 2 fins.
Nbypassl left ck vss vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nbypassr right ck vss vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}

* regenerative pair
* the nmos discharges the losing output, the pmos only holds the winner high
Nlatchl set_n reset_n left vss nmos_lvt l=20n nfin=4 adej={4*ajunc} asej={4*ajunc} pdej={4*pjunc} psej={4*pjunc}
Nlatchr reset_n set_n right vss nmos_lvt l=20n nfin=4 adej={4*ajunc} asej={4*ajunc} pdej={4*pjunc} psej={4*pjunc}
Nplatchl set_n reset_n vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nplatchr reset_n set_n vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}

* precharge
* one fin each restores about 1 fF in well under the 125 ps low phase (30.2 uA/fin at tt)
Nprecharge_set set_n ck vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nprecharge_reset reset_n ck vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nprecharge_left left ck vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nprecharge_right right ck vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}

* nand set-reset latch
* 2 fins drive the 0.66 fF deserializer input with 19 ps rising and 30 ps falling clock-to-q at tt
Npq_set q set_n vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Npq_hold q qb vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nq_set q set_n q_stack vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nq_hold q_stack qb vss vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Npqb_reset qb reset_n vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Npqb_hold qb q vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nqb_reset qb reset_n qb_stack vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nqb_hold qb_stack q vss vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}

* wire loads
Cwfoot_left foot_left vss {wire}
Cwfoot_right foot_right vss {wire}
Cwleft left vss {wire}
Cwright right vss {wire}
Cwset set_n vss {wire}
Cwreset reset_n vss {wire}
Cwq_stack q_stack vss {wire}
Cwqb_stack qb_stack vss {wire}
Cwq q vss {wire}
Cwqb qb vss {wire}
.ends sampler
