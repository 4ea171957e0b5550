.subckt tx_driver in strong out vddtx vss

* strength select
Nstrongn strongb strong vss vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nstrongp strongb strong vddtx vddtx pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}

* input buffer
Nfirstn first in vss vss nmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Nfirstp first in vddtx vddtx pmos_lvt l=20n nfin=4 adej={4*ajunc} asej={4*ajunc} pdej={4*pjunc} psej={4*pjunc}
Nsecondn second first vss vss nmos_lvt l=20n nfin=12 adej={12*ajunc} asej={12*ajunc} pdej={12*pjunc} psej={12*pjunc}
Nsecondp second first vddtx vddtx pmos_lvt l=20n nfin=14 adej={14*ajunc} asej={14*ajunc} pdej={14*pjunc} psej={14*pjunc}

* pre-drivers, main half
* the main half keeps the NAND and NOR of the switched half with their enables tied on, so both halves switch together
Nmainpdn gatepmain second stackpmain vss nmos_lvt l=20n nfin=14 adej={14*ajunc} asej={14*ajunc} pdej={14*pjunc} psej={14*pjunc}
Nmainpen stackpmain vddtx vss vss nmos_lvt l=20n nfin=14 adej={14*ajunc} asej={14*ajunc} pdej={14*pjunc} psej={14*pjunc}
Nmainpdp gatepmain second vddtx vddtx pmos_lvt l=20n nfin=8 adej={8*ajunc} asej={8*ajunc} pdej={8*pjunc} psej={8*pjunc}
Nmainpep gatepmain vddtx vddtx vddtx pmos_lvt l=20n nfin=8 adej={8*ajunc} asej={8*ajunc} pdej={8*pjunc} psej={8*pjunc}
Nmainndn gatenmain second vss vss nmos_lvt l=20n nfin=6 adej={6*ajunc} asej={6*ajunc} pdej={6*pjunc} psej={6*pjunc}
Nmainnen gatenmain vss vss vss nmos_lvt l=20n nfin=6 adej={6*ajunc} asej={6*ajunc} pdej={6*pjunc} psej={6*pjunc}
Nmainndp gatenmain second stacknmain vddtx pmos_lvt l=20n nfin=16 adej={16*ajunc} asej={16*ajunc} pdej={16*pjunc} psej={16*pjunc}
Nmainnep stacknmain vss vddtx vddtx pmos_lvt l=20n nfin=16 adej={16*ajunc} asej={16*ajunc} pdej={16*pjunc} psej={16*pjunc}

* pre-drivers, switched half
Nauxpdn gatepaux second stackpaux vss nmos_lvt l=20n nfin=14 adej={14*ajunc} asej={14*ajunc} pdej={14*pjunc} psej={14*pjunc}
Nauxpen stackpaux strong vss vss nmos_lvt l=20n nfin=14 adej={14*ajunc} asej={14*ajunc} pdej={14*pjunc} psej={14*pjunc}
Nauxpdp gatepaux second vddtx vddtx pmos_lvt l=20n nfin=8 adej={8*ajunc} asej={8*ajunc} pdej={8*pjunc} psej={8*pjunc}
Nauxpep gatepaux strong vddtx vddtx pmos_lvt l=20n nfin=8 adej={8*ajunc} asej={8*ajunc} pdej={8*pjunc} psej={8*pjunc}
Nauxndn gatenaux second vss vss nmos_lvt l=20n nfin=6 adej={6*ajunc} asej={6*ajunc} pdej={6*pjunc} psej={6*pjunc}
Nauxnen gatenaux strongb vss vss nmos_lvt l=20n nfin=6 adej={6*ajunc} asej={6*ajunc} pdej={6*pjunc} psej={6*pjunc}
Nauxndp gatenaux second stacknaux vddtx pmos_lvt l=20n nfin=16 adej={16*ajunc} asej={16*ajunc} pdej={16*pjunc} psej={16*pjunc}
Nauxnep stacknaux strongb vddtx vddtx pmos_lvt l=20n nfin=16 adej={16*ajunc} asej={16*ajunc} pdej={16*pjunc} psej={16*pjunc}

* output halves, each 80 ohm at mid-rail at tt from the 37.7 uA (n) and 30.2 uA (p) that a fin gives at vds = vdd/2
Nmainn out gatenmain vss vss nmos_lvt l=20n nfin=116 adej={116*ajunc} asej={116*ajunc} pdej={116*pjunc} psej={116*pjunc}
Nmainp out gatepmain vddtx vddtx pmos_lvt l=20n nfin=145 adej={145*ajunc} asej={145*ajunc} pdej={145*pjunc} psej={145*pjunc}
Nauxn out gatenaux vss vss nmos_lvt l=20n nfin=116 adej={116*ajunc} asej={116*ajunc} pdej={116*pjunc} psej={116*pjunc}
Nauxp out gatepaux vddtx vddtx pmos_lvt l=20n nfin=145 adej={145*ajunc} asej={145*ajunc} pdej={145*pjunc} psej={145*pjunc}

* wire loads
Cwstrongb strongb vss {wire}
Cwfirst first vss {wire}
Cwsecond second vss {wire}
Cwgatepmain gatepmain vss {wire}
Cwgatenmain gatenmain vss {wire}
Cwgatepaux gatepaux vss {wire}
Cwgatenaux gatenaux vss {wire}
Cwstackpmain stackpmain vss {wire}
Cwstacknmain stacknmain vss {wire}
Cwstackpaux stackpaux vss {wire}
Cwstacknaux stacknaux vss {wire}
Cwout out vss {wire}
.ends tx_driver
