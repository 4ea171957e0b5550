.subckt deserializer_latch d clk clkb rstb q qb vdd vss

* pass gate, open while clk is high
Npass d clk m vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nppass d clkb m vdd pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}

* nand with reset
* one fin each, the latch output inverter carries the load
Npnand_m qb m vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Npnand_reset qb rstb vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nnand_m qb m nand_stack vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nnand_reset nand_stack rstb vss vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}

* output
* 2 fins drive the next latch and a clock buffer in about one FO4 (7.7 ps at tt)
Nout q qb vss vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Npout q qb vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}

* keeper, on while clk is low
Npkeep keep_p qb vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Npkeep_clock m clk keep_p vdd pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nkeep_clock m clkb keep_n vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nkeep keep_n qb vss vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}

Cwm m vss {wire}
Cwnand_stack nand_stack vss {wire}
Cwqb qb vss {wire}
Cwq q vss {wire}
Cwkeep_p keep_p vss {wire}
Cwkeep_n keep_n vss {wire}
.ends deserializer_latch

.subckt deserializer_flop d clk clkb q vdd vss

* master, open while clk is low
Nmaster_pass d clkb master vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Npmaster_pass d clk master vdd pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nmaster_inv master_b master vss vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Npmaster_inv master_b master vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Npmaster_keep master_keep_p master_b vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Npmaster_keep_clock master clkb master_keep_p vdd pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nmaster_keep_clock master clk master_keep_n vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nmaster_keep master_keep_n master_b vss vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}

* slave, open while clk is high
Nslave_pass master_b clk slave vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Npslave_pass master_b clkb slave vdd pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
* 2 fins drive a 1 fF output load
Nslave_inv q slave vss vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Npslave_inv q slave vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Npslave_keep slave_keep_p q vdd vdd pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Npslave_keep_clock slave clk slave_keep_p vdd pmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nslave_keep_clock slave clkb slave_keep_n vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}
Nslave_keep slave_keep_n q vss vss nmos_lvt l=20n nfin=1 adej={1*ajunc} asej={1*ajunc} pdej={1*pjunc} psej={1*pjunc}

Cwmaster master vss {wire}
Cwmaster_b master_b vss {wire}
Cwmaster_keep_p master_keep_p vss {wire}
Cwmaster_keep_n master_keep_n vss {wire}
Cwslave slave vss {wire}
Cwslave_keep_p slave_keep_p vss {wire}
Cwslave_keep_n slave_keep_n vss {wire}
Cwq q vss {wire}
.ends deserializer_flop

.subckt deserializer de do ck ckb rstb q0 q1 q2 q3 q4 q5 q6 q7 ck1 vdd vss

* divide by two
* The ck2d latch stores the complement, so reset holds ck2d high and ck2 low. After rstb
* rises, ck2 rises on the first ck rising edge that finds the ck2d latch already open.
Xck2 ck2d_latch_n ck ckb rstb ck2_latch ck2_latch_n vdd vss deserializer_latch
Xck2d ck2_latch_n ckb ck rstb ck2d_latch_n ck2d_latch vdd vss deserializer_latch

* ck2 buffers
* 3 fins drive two ring latches and two flops, about 0.7 fF a phase
Nck2 ck2 ck2_latch_n vss vss nmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Npck2 ck2 ck2_latch_n vdd vdd pmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Nck2_n ck2_n ck2_latch vss vss nmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Npck2_n ck2_n ck2_latch vdd vdd pmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Nck2d ck2d ck2d_latch_n vss vss nmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Npck2d ck2d ck2d_latch_n vdd vdd pmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Nck2d_n ck2d_n ck2d_latch vss vss nmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Npck2d_n ck2d_n ck2d_latch vdd vdd pmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}

* divide by four, four phases 125 ps apart
* Each ring latch opens 125 ps after its input has settled, so the ring behaves as a
* Johnson counter of edge-triggered stages.
Xphase0 phase3_n ck2 ck2_n rstb phase0 phase0_n vdd vss deserializer_latch
Xphase1 phase0 ck2d ck2d_n rstb phase1 phase1_n vdd vss deserializer_latch
Xphase2 phase1 ck2_n ck2 rstb phase2 phase2_n vdd vss deserializer_latch
Xphase3 phase2 ck2d_n ck2d rstb phase3 phase3_n vdd vss deserializer_latch

* 1 GHz buffers
* 4 fins for six flops on clk0, 2 fins for two flops on clk1, 5 fins for eight flops on clk2
Nclk0 clk0 phase0_n vss vss nmos_lvt l=20n nfin=4 adej={4*ajunc} asej={4*ajunc} pdej={4*pjunc} psej={4*pjunc}
Npclk0 clk0 phase0_n vdd vdd pmos_lvt l=20n nfin=4 adej={4*ajunc} asej={4*ajunc} pdej={4*pjunc} psej={4*pjunc}
Nclk0_n clk0_n phase0 vss vss nmos_lvt l=20n nfin=4 adej={4*ajunc} asej={4*ajunc} pdej={4*pjunc} psej={4*pjunc}
Npclk0_n clk0_n phase0 vdd vdd pmos_lvt l=20n nfin=4 adej={4*ajunc} asej={4*ajunc} pdej={4*pjunc} psej={4*pjunc}
Nclk1 clk1 phase1_n vss vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Npclk1 clk1 phase1_n vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nclk1_n clk1_n phase1 vss vss nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Npclk1_n clk1_n phase1 vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Nclk2 clk2 phase2_n vss vss nmos_lvt l=20n nfin=5 adej={5*ajunc} asej={5*ajunc} pdej={5*pjunc} psej={5*pjunc}
Npclk2 clk2 phase2_n vdd vdd pmos_lvt l=20n nfin=5 adej={5*ajunc} asej={5*ajunc} pdej={5*pjunc} psej={5*pjunc}
Nclk2_n clk2_n phase2 vss vss nmos_lvt l=20n nfin=5 adej={5*ajunc} asej={5*ajunc} pdej={5*pjunc} psej={5*pjunc}
Npclk2_n clk2_n phase2 vdd vdd pmos_lvt l=20n nfin=5 adej={5*ajunc} asej={5*ajunc} pdej={5*pjunc} psej={5*pjunc}

* word clock
* 4 fins drive the 1 fF rx_gearbox input
Nck1 ck1 phase2 vss vss nmos_lvt l=20n nfin=4 adej={4*ajunc} asej={4*ajunc} pdej={4*pjunc} psej={4*pjunc}
Npck1 ck1 phase2 vdd vdd pmos_lvt l=20n nfin=4 adej={4*ajunc} asej={4*ajunc} pdej={4*pjunc} psej={4*pjunc}

* 1:2 at 2 GHz
* de is sampled on ck2d edges and do on ck2 edges, each near the middle of its 250 ps bit
Xeven0 de ck2d ck2d_n even0 vdd vss deserializer_flop
Xeven1 de ck2d_n ck2d even1 vdd vss deserializer_flop
Xodd0 do ck2_n ck2 odd0 vdd vss deserializer_flop
Xodd1 do ck2 ck2_n odd1 vdd vss deserializer_flop

* 1:2 at 1 GHz
* The first half of a word is taken on the clk0 falling edge, the second half on the rising
* edge, and the last odd bits on clk1, each at least 125 ps after its bit arrived.
Xword0 even0 clk0_n clk0 word0 vdd vss deserializer_flop
Xword1 odd0 clk0_n clk0 word1 vdd vss deserializer_flop
Xword2 even1 clk0_n clk0 word2 vdd vss deserializer_flop
Xword3 odd1 clk1_n clk1 word3 vdd vss deserializer_flop
Xword4 even0 clk0 clk0_n word4 vdd vss deserializer_flop
Xword5 odd0 clk0 clk0_n word5 vdd vss deserializer_flop
Xword6 even1 clk0 clk0_n word6 vdd vss deserializer_flop
Xword7 odd1 clk1 clk1_n word7 vdd vss deserializer_flop

* output register on the ck1 falling edge
Xout0 word0 clk2 clk2_n q0 vdd vss deserializer_flop
Xout1 word1 clk2 clk2_n q1 vdd vss deserializer_flop
Xout2 word2 clk2 clk2_n q2 vdd vss deserializer_flop
Xout3 word3 clk2 clk2_n q3 vdd vss deserializer_flop
Xout4 word4 clk2 clk2_n q4 vdd vss deserializer_flop
Xout5 word5 clk2 clk2_n q5 vdd vss deserializer_flop
Xout6 word6 clk2 clk2_n q6 vdd vss deserializer_flop
Xout7 word7 clk2 clk2_n q7 vdd vss deserializer_flop

Cwck2 ck2 vss {wire}
Cwck2_n ck2_n vss {wire}
Cwck2d ck2d vss {wire}
Cwck2d_n ck2d_n vss {wire}
Cwclk0 clk0 vss {wire}
Cwclk0_n clk0_n vss {wire}
Cwclk1 clk1 vss {wire}
Cwclk1_n clk1_n vss {wire}
Cwclk2 clk2 vss {wire}
Cwclk2_n clk2_n vss {wire}
Cwck1 ck1 vss {wire}
.ends deserializer
