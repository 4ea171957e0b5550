tx_driver bench
vtx vddtx 0 {vddtx}
vstrongsupply supplystrong 0 {vddtx}
vweaksupply supplyweak 0 {vddtx}
rhigh vddtx high 1k
rlow low 0 1k

.subckt trace4mm near far
rsection1 near inner1 4.9
lsection1 inner1 node1 0.225n
csection1 node1 0 90f
rsection2 node1 inner2 4.9
lsection2 inner2 node2 0.225n
csection2 node2 0 90f
rsection3 node2 inner3 4.9
lsection3 inner3 node3 0.225n
csection3 node3 0 90f
rsection4 node3 inner4 4.9
lsection4 inner4 node4 0.225n
csection4 node4 0 90f
rsection5 node4 inner5 4.9
lsection5 inner5 node5 0.225n
csection5 node5 0 90f
rsection6 node5 inner6 4.9
lsection6 inner6 node6 0.225n
csection6 node6 0 90f
rsection7 node6 inner7 4.9
lsection7 inner7 node7 0.225n
csection7 node7 0 90f
rsection8 node7 inner8 4.9
lsection8 inner8 far 0.225n
csection8 far 0 90f
.ends trace4mm

* 4 zeros, 6 ones, 6 zeros, then one prbs7 period
vdata source hold pwl(
+ 0 0 600p 0 620p {vddtx} 1350p {vddtx} 1370p 0 2850p 0
+ 2870p {vddtx} 2975p {vddtx} 2995p 0 3600p 0 3620p {vddtx} 3850p {vddtx}
+ 3870p 0 4350p 0 4370p {vddtx} 4475p {vddtx} 4495p 0 4600p 0
+ 4620p {vddtx} 4725p {vddtx} 4745p 0 5100p 0 5120p {vddtx} 5600p {vddtx}
+ 5620p 0 5850p 0 5870p {vddtx} 5975p {vddtx} 5995p 0 6350p 0
+ 6370p {vddtx} 6475p {vddtx} 6495p 0 6600p 0 6620p {vddtx} 6850p {vddtx}
+ 6870p 0 7100p 0 7120p {vddtx} 7475p {vddtx} 7495p 0 7600p 0
+ 7620p {vddtx} 7725p {vddtx} 7745p 0 7850p 0 7870p {vddtx} 7975p {vddtx}
+ 7995p 0 8225p 0 8245p {vddtx} 8850p {vddtx} 8870p 0 8975p 0
+ 8995p {vddtx} 9100p {vddtx} 9120p 0 9600p 0 9620p {vddtx} 9975p {vddtx}
+ 9995p 0 10350p 0 10370p {vddtx} 10475p {vddtx} 10495p 0 10725p 0
+ 10745p {vddtx} 10850p {vddtx} 10870p 0 11100p 0 11120p {vddtx} 11350p {vddtx}
+ 11370p 0 11475p 0 11495p {vddtx} 11725p {vddtx} 11745p 0 11850p 0
+ 11870p {vddtx} 11975p {vddtx} 11995p 0 12100p 0 12120p {vddtx} 12350p {vddtx}
+ 12370p 0 12475p 0 12495p {vddtx} 12975p {vddtx} 12995p 0 13100p 0
+ 13120p {vddtx} 13350p {vddtx} 13370p 0 13725p 0 13745p {vddtx} 13975p {vddtx}
+ 13995p 0 14100p 0 14120p {vddtx} 14225p {vddtx} 14245p 0 14475p 0
+ 14495p {vddtx} 14600p {vddtx} 14620p 0 14725p 0 14745p {vddtx} 15100p {vddtx}
+ 15120p 0 15225p 0 15245p {vddtx} 15600p {vddtx} 15620p 0 15850p 0
+ 15870p {vddtx} 16100p {vddtx} 16120p 0 16350p 0 16370p {vddtx} 16475p {vddtx}
+ 16495p 0 16600p 0 16620p {vddtx} 16725p {vddtx} 16745p 0 16850p 0
+ 16870p {vddtx} 16975p {vddtx} 16995p 0 17100p 0 17120p {vddtx} 17975p {vddtx}
+ 17995p 0)
vhold hold 0 0
rdata source in 1k

* strong and weak drivers, each on a 4 mm trace
xstrong in high outstrong supplystrong 0 tx_driver
vsensestrong outstrong padstrong 0
cpadstrong padstrong 0 120f
xstrongtrace padstrong farstrong trace4mm
cfarstrong farstrong 0 125f

xweak in low outweak supplyweak 0 tx_driver
vsenseweak outweak padweak 0
cpadweak padweak 0 120f
xweaktrace padweak farweak trace4mm
cfarweak farweak 0 125f

* mid-rail force for the output resistance, opened before the transient
vmid mid 0 {vddtx/2}
rforcestrong mid padstrong 1m
rforceweak mid padweak 1m

.control
op
let rout_strong_down = v(padstrong) / -i(vsensestrong)
let rout_weak_down = v(padweak) / -i(vsenseweak)
print rout_strong_down rout_weak_down
let supply = v(vddtx)
alter vhold dc = $&supply
op
let rout_strong_up = (v(vddtx) - v(padstrong)) / i(vsensestrong)
let rout_weak_up = (v(vddtx) - v(padweak)) / i(vsenseweak)
print rout_strong_up rout_weak_up
alter vhold dc = 0
alter rforcestrong 1e12
alter rforceweak 1e12

tran 1p 18725p 0 1p
let half = v(vddtx)[0] / 2
let low = 0.2 * v(vddtx)[0]
let high = 0.8 * v(vddtx)[0]

* delay and 20-80% edges on the isolated rise and fall
meas tran delay_rise trig v(in) val=$&half rise=1 targ v(padstrong) val=$&half rise=1
meas tran delay_fall trig v(in) val=$&half fall=1 targ v(padstrong) val=$&half fall=1
meas tran delay_far_rise trig v(in) val=$&half rise=1 targ v(farstrong) val=$&half rise=1
meas tran delay_far_fall trig v(in) val=$&half fall=1 targ v(farstrong) val=$&half fall=1
meas tran edge_pad_rise trig v(padstrong) val=$&low rise=1 targ v(padstrong) val=$&high rise=1
meas tran edge_pad_fall trig v(padstrong) val=$&high fall=1 targ v(padstrong) val=$&low fall=1
meas tran edge_far_rise trig v(farstrong) val=$&low rise=1 targ v(farstrong) val=$&high rise=1
meas tran edge_far_fall trig v(farstrong) val=$&high fall=1 targ v(farstrong) val=$&low fall=1
meas tran weak_delay_rise trig v(in) val=$&half rise=1 targ v(padweak) val=$&half rise=1
meas tran weak_delay_fall trig v(in) val=$&half fall=1 targ v(padweak) val=$&half fall=1
meas tran weak_delay_far_rise trig v(in) val=$&half rise=1 targ v(farweak) val=$&half rise=1
meas tran weak_delay_far_fall trig v(in) val=$&half fall=1 targ v(farweak) val=$&half fall=1

* energy over the prbs7 period, load share from the charge sent into the pad
let loadcurrent = (i(vsensestrong) + abs(i(vsensestrong))) / 2
meas tran charge_supply integ i(vstrongsupply) from=2100p to=18475p
meas tran charge_load integ loadcurrent from=2100p to=18475p
let energy_total_pj = -charge_supply * v(vddtx)[0] / 127 * 1e12
let energy_load_pj = charge_load * v(vddtx)[0] / 127 * 1e12
let energy_chain_pj = energy_total_pj - energy_load_pj
print energy_total_pj energy_load_pj energy_chain_pj
let tran_end = time[length(time)-1]
print tran_end
.endc
.end
