.subckt serializer_latch d q ck ckb vddtx vss

* input clocked inverter, open while ck is high
Nlatchinp1 inputtop d vddtx vddtx pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nlatchinp2 store ckb inputtop vddtx pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nlatchinn2 store ck inputbottom vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nlatchinn1 inputbottom d vss vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}

* output inverter
Nlatchoutp q store vddtx vddtx pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nlatchoutn q store vss vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}

* keeper, closed while ck is low
Nlatchfbp1 keeptop q vddtx vddtx pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nlatchfbp2 store ck keeptop vddtx pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nlatchfbn2 store ckb keepbottom vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nlatchfbn1 keepbottom q vss vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}

Cwinputtop inputtop vss {wire}
Cwinputbottom inputbottom vss {wire}
Cwstore store vss {wire}
Cwkeeptop keeptop vss {wire}
Cwkeepbottom keepbottom vss {wire}
Cwq q vss {wire}
.ends serializer_latch

.subckt serializer_nand a b y vddtx vss pfin=1 nfin=2
Nnandpa y a vddtx vddtx pmos_lvt l=20n nfin={pfin} adej={pfin*ajunc} asej={pfin*ajunc} pdej={pfin*pjunc} psej={pfin*pjunc}
Nnandpb y b vddtx vddtx pmos_lvt l=20n nfin={pfin} adej={pfin*ajunc} asej={pfin*ajunc} pdej={pfin*pjunc} psej={pfin*pjunc}
Nnandna y a stack vss nmos_lvt l=20n nfin={nfin} adej={nfin*ajunc} asej={nfin*ajunc} pdej={nfin*pjunc} psej={nfin*pjunc}
Nnandnb stack b vss vss nmos_lvt l=20n nfin={nfin} adej={nfin*ajunc} asej={nfin*ajunc} pdej={nfin*pjunc} psej={nfin*pjunc}
Cwstack stack vss {wire}
Cwy y vss {wire}
.ends serializer_nand

.subckt serializer_clock c ct cb vddtx vss inputn=1 inputp=1 truen=2 truep=2 pass=2
Ninputp inverted c vddtx vddtx pmos_lvt l=20n nfin={inputp} adej={inputp*ajunc} asej={inputp*ajunc} pdej={inputp*pjunc} psej={inputp*pjunc}
Ninputn inverted c vss vss nmos_lvt l=20n nfin={inputn} adej={inputn*ajunc} asej={inputn*ajunc} pdej={inputn*pjunc} psej={inputn*pjunc}

* true phase through an inverter, complement through an open pass gate of matched delay
Ntruep ct inverted vddtx vddtx pmos_lvt l=20n nfin={truep} adej={truep*ajunc} asej={truep*ajunc} pdej={truep*pjunc} psej={truep*pjunc}
Ntruen ct inverted vss vss nmos_lvt l=20n nfin={truen} adej={truen*ajunc} asej={truen*ajunc} pdej={truen*pjunc} psej={truen*pjunc}
Npassp cb vss inverted vddtx pmos_lvt l=20n nfin={pass} adej={pass*ajunc} asej={pass*ajunc} pdej={pass*pjunc} psej={pass*pjunc}
Npassn cb vddtx inverted vss nmos_lvt l=20n nfin={pass} adej={pass*ajunc} asej={pass*ajunc} pdej={pass*pjunc} psej={pass*pjunc}

Cwinverted inverted vss {wire}
Cwct ct vss {wire}
Cwcb cb vss {wire}
.ends serializer_clock

.subckt serializer_stage a b ct cb y vddtx vss selectp=1 selectn=2 combinep=1 combinen=2
* both bits sampled on the falling edge, the late bit held through the next high phase
xfirst a early ct cb vddtx vss serializer_latch
xsecondin b middle ct cb vddtx vss serializer_latch
xsecondout middle late cb ct vddtx vss serializer_latch

* early bit while the clock is low, late bit while it is high
xselectearly early cb earlyb vddtx vss serializer_nand pfin={selectp} nfin={selectn}
xselectlate late ct lateb vddtx vss serializer_nand pfin={selectp} nfin={selectn}
xcombine earlyb lateb y vddtx vss serializer_nand pfin={combinep} nfin={combinen}
.ends serializer_stage

* the forwarded clock lane sends 1010 through its own copy of this stage
* the c4 buffer and the stage are sized for equal c4-to-q delay on all four edge paths (within 1 ps at tt)
.subckt serializer_half_rate even odd c4 q vddtx vss
xclock4 c4 c4t c4b vddtx vss serializer_clock inputn=2 inputp=2 truen=3 truep=3 pass=1
xlast even odd c4t c4b q vddtx vss serializer_stage selectp=2 selectn=4 combinep=2 combinen=5
.ends serializer_half_rate

.subckt serializer d0 d1 d2 d3 d4 d5 d6 d7 c1 c2 c4 q vddtx vss

* local clock buffers
xclock1 c1 c1t c1b vddtx vss serializer_clock inputn=1 inputp=1 truen=3 truep=3 pass=2
xclock2 c2 c2t c2b vddtx vss serializer_clock inputn=1 inputp=1 truen=2 truep=2 pass=1

* 8:4 on c1, pairs chosen so that d0 leaves first
* the word is sampled on the falling edge of c1, so it should change near the rising edge
xpair04 d0 d4 c1t c1b s04 vddtx vss serializer_stage
xpair26 d2 d6 c1t c1b s26 vddtx vss serializer_stage
xpair15 d1 d5 c1t c1b s15 vddtx vss serializer_stage
xpair37 d3 d7 c1t c1b s37 vddtx vss serializer_stage

* 4:2 on c2
xeven s04 s26 c2t c2b even vddtx vss serializer_stage
xodd s15 s37 c2t c2b odd vddtx vss serializer_stage

* 2:1 on c4
xlast even odd c4 q vddtx vss serializer_half_rate
.ends serializer
