sampler setup, hold and clock-to-q, one test a clock pair

* Each test takes two ck cycles, one with settled data of the opposite value and then
* the test cycle. The first and last tests settle 100 ps away from the edge and give the
* nominal clock-to-q. The others step delta by 1 ps.

* supply ramps up so that the operating point is trivial
vdd vdd 0 pwl(0 0 100p {vdd})
vck ckx 0 pulse(0 {vdd} 292.5p 15p 15p 110p 250p)

* setup test, q rising
vin_setup_rise in_setup_risex 0 pwl(
+ 0.0p {vdd} 434.0p {vdd} 454.0p 0 659.0p 0 679.0p {vdd} 1024.0p {vdd} 1044.0p 0 1159.0p 0
+ 1179.0p {vdd} 1525.0p {vdd} 1545.0p 0 1659.0p 0 1679.0p {vdd} 2026.0p {vdd} 2046.0p 0 2159.0p 0
+ 2179.0p {vdd} 2527.0p {vdd} 2547.0p 0 2659.0p 0 2679.0p {vdd} 3028.0p {vdd} 3048.0p 0 3159.0p 0
+ 3179.0p {vdd} 3529.0p {vdd} 3549.0p 0 3659.0p 0 3679.0p {vdd} 4030.0p {vdd} 4050.0p 0 4159.0p 0
+ 4179.0p {vdd} 4531.0p {vdd} 4551.0p 0 4659.0p 0 4679.0p {vdd} 5032.0p {vdd} 5052.0p 0 5159.0p 0
+ 5179.0p {vdd} 5533.0p {vdd} 5553.0p 0 5659.0p 0 5679.0p {vdd} 6034.0p {vdd} 6054.0p 0 6159.0p 0
+ 6179.0p {vdd} 6535.0p {vdd} 6555.0p 0 6659.0p 0 6679.0p {vdd} 7036.0p {vdd} 7056.0p 0 7159.0p 0
+ 7179.0p {vdd} 7537.0p {vdd} 7557.0p 0 7659.0p 0 7679.0p {vdd} 8038.0p {vdd} 8058.0p 0 8159.0p 0
+ 8179.0p {vdd} 8539.0p {vdd} 8559.0p 0 8659.0p 0 8679.0p {vdd} 9040.0p {vdd} 9060.0p 0 9159.0p 0
+ 9179.0p {vdd} 9541.0p {vdd} 9561.0p 0 9659.0p 0 9679.0p {vdd} 10042.0p {vdd} 10062.0p 0 10159.0p 0
+ 10179.0p {vdd} 10543.0p {vdd} 10563.0p 0 10659.0p 0 10679.0p {vdd} 11044.0p {vdd} 11064.0p 0 11159.0p 0
+ 11179.0p {vdd} 11545.0p {vdd} 11565.0p 0 11659.0p 0 11679.0p {vdd} 12046.0p {vdd} 12066.0p 0 12159.0p 0
+ 12179.0p {vdd} 12434.0p {vdd} 12454.0p 0 12659.0p 0 12679.0p {vdd} )
vinb_setup_rise inb_setup_risex 0 pwl(
+ 0.0p 0 434.0p 0 454.0p {vdd} 659.0p {vdd} 679.0p 0 1024.0p 0 1044.0p {vdd} 1159.0p {vdd}
+ 1179.0p 0 1525.0p 0 1545.0p {vdd} 1659.0p {vdd} 1679.0p 0 2026.0p 0 2046.0p {vdd} 2159.0p {vdd}
+ 2179.0p 0 2527.0p 0 2547.0p {vdd} 2659.0p {vdd} 2679.0p 0 3028.0p 0 3048.0p {vdd} 3159.0p {vdd}
+ 3179.0p 0 3529.0p 0 3549.0p {vdd} 3659.0p {vdd} 3679.0p 0 4030.0p 0 4050.0p {vdd} 4159.0p {vdd}
+ 4179.0p 0 4531.0p 0 4551.0p {vdd} 4659.0p {vdd} 4679.0p 0 5032.0p 0 5052.0p {vdd} 5159.0p {vdd}
+ 5179.0p 0 5533.0p 0 5553.0p {vdd} 5659.0p {vdd} 5679.0p 0 6034.0p 0 6054.0p {vdd} 6159.0p {vdd}
+ 6179.0p 0 6535.0p 0 6555.0p {vdd} 6659.0p {vdd} 6679.0p 0 7036.0p 0 7056.0p {vdd} 7159.0p {vdd}
+ 7179.0p 0 7537.0p 0 7557.0p {vdd} 7659.0p {vdd} 7679.0p 0 8038.0p 0 8058.0p {vdd} 8159.0p {vdd}
+ 8179.0p 0 8539.0p 0 8559.0p {vdd} 8659.0p {vdd} 8679.0p 0 9040.0p 0 9060.0p {vdd} 9159.0p {vdd}
+ 9179.0p 0 9541.0p 0 9561.0p {vdd} 9659.0p {vdd} 9679.0p 0 10042.0p 0 10062.0p {vdd} 10159.0p {vdd}
+ 10179.0p 0 10543.0p 0 10563.0p {vdd} 10659.0p {vdd} 10679.0p 0 11044.0p 0 11064.0p {vdd} 11159.0p {vdd}
+ 11179.0p 0 11545.0p 0 11565.0p {vdd} 11659.0p {vdd} 11679.0p 0 12046.0p 0 12066.0p {vdd} 12159.0p {vdd}
+ 12179.0p 0 12434.0p 0 12454.0p {vdd} 12659.0p {vdd} 12679.0p 0 )
rin_setup_rise in_setup_risex in_setup_rise 1k
rinb_setup_rise inb_setup_risex inb_setup_rise 1k
Nnd_setup_rise dx_setup_rise in_setup_rise 0 0 nmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Npd_setup_rise dx_setup_rise in_setup_rise vdd vdd pmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Cwd_setup_rise dx_setup_rise 0 {wire}
vid_setup_rise dx_setup_rise d_setup_rise 0
Nndb_setup_rise dbx_setup_rise inb_setup_rise 0 0 nmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Npdb_setup_rise dbx_setup_rise inb_setup_rise vdd vdd pmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Cwdb_setup_rise dbx_setup_rise 0 {wire}
vidb_setup_rise dbx_setup_rise db_setup_rise 0
rck_setup_rise ckx ck_setup_rise 200
vick_setup_rise ck_setup_rise cks_setup_rise 0
Xsetup_rise d_setup_rise db_setup_rise cks_setup_rise q_setup_rise vdd 0 sampler
* deserializer input, 0.66 fF at tt
Nnload_setup_rise load_setup_rise q_setup_rise 0 0 nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Npload_setup_rise load_setup_rise q_setup_rise vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Cload_setup_rise q_setup_rise 0 {0.45f*cscale}
Cwload_setup_rise load_setup_rise 0 {wire}

* setup test, q falling
vin_setup_fall in_setup_fallx 0 pwl(
+ 0.0p 0 434.0p 0 454.0p {vdd} 659.0p {vdd} 679.0p 0 1024.0p 0 1044.0p {vdd} 1159.0p {vdd}
+ 1179.0p 0 1525.0p 0 1545.0p {vdd} 1659.0p {vdd} 1679.0p 0 2026.0p 0 2046.0p {vdd} 2159.0p {vdd}
+ 2179.0p 0 2527.0p 0 2547.0p {vdd} 2659.0p {vdd} 2679.0p 0 3028.0p 0 3048.0p {vdd} 3159.0p {vdd}
+ 3179.0p 0 3529.0p 0 3549.0p {vdd} 3659.0p {vdd} 3679.0p 0 4030.0p 0 4050.0p {vdd} 4159.0p {vdd}
+ 4179.0p 0 4531.0p 0 4551.0p {vdd} 4659.0p {vdd} 4679.0p 0 5032.0p 0 5052.0p {vdd} 5159.0p {vdd}
+ 5179.0p 0 5533.0p 0 5553.0p {vdd} 5659.0p {vdd} 5679.0p 0 6034.0p 0 6054.0p {vdd} 6159.0p {vdd}
+ 6179.0p 0 6535.0p 0 6555.0p {vdd} 6659.0p {vdd} 6679.0p 0 7036.0p 0 7056.0p {vdd} 7159.0p {vdd}
+ 7179.0p 0 7537.0p 0 7557.0p {vdd} 7659.0p {vdd} 7679.0p 0 8038.0p 0 8058.0p {vdd} 8159.0p {vdd}
+ 8179.0p 0 8539.0p 0 8559.0p {vdd} 8659.0p {vdd} 8679.0p 0 9040.0p 0 9060.0p {vdd} 9159.0p {vdd}
+ 9179.0p 0 9541.0p 0 9561.0p {vdd} 9659.0p {vdd} 9679.0p 0 10042.0p 0 10062.0p {vdd} 10159.0p {vdd}
+ 10179.0p 0 10543.0p 0 10563.0p {vdd} 10659.0p {vdd} 10679.0p 0 11044.0p 0 11064.0p {vdd} 11159.0p {vdd}
+ 11179.0p 0 11545.0p 0 11565.0p {vdd} 11659.0p {vdd} 11679.0p 0 12046.0p 0 12066.0p {vdd} 12159.0p {vdd}
+ 12179.0p 0 12434.0p 0 12454.0p {vdd} 12659.0p {vdd} 12679.0p 0 )
vinb_setup_fall inb_setup_fallx 0 pwl(
+ 0.0p {vdd} 434.0p {vdd} 454.0p 0 659.0p 0 679.0p {vdd} 1024.0p {vdd} 1044.0p 0 1159.0p 0
+ 1179.0p {vdd} 1525.0p {vdd} 1545.0p 0 1659.0p 0 1679.0p {vdd} 2026.0p {vdd} 2046.0p 0 2159.0p 0
+ 2179.0p {vdd} 2527.0p {vdd} 2547.0p 0 2659.0p 0 2679.0p {vdd} 3028.0p {vdd} 3048.0p 0 3159.0p 0
+ 3179.0p {vdd} 3529.0p {vdd} 3549.0p 0 3659.0p 0 3679.0p {vdd} 4030.0p {vdd} 4050.0p 0 4159.0p 0
+ 4179.0p {vdd} 4531.0p {vdd} 4551.0p 0 4659.0p 0 4679.0p {vdd} 5032.0p {vdd} 5052.0p 0 5159.0p 0
+ 5179.0p {vdd} 5533.0p {vdd} 5553.0p 0 5659.0p 0 5679.0p {vdd} 6034.0p {vdd} 6054.0p 0 6159.0p 0
+ 6179.0p {vdd} 6535.0p {vdd} 6555.0p 0 6659.0p 0 6679.0p {vdd} 7036.0p {vdd} 7056.0p 0 7159.0p 0
+ 7179.0p {vdd} 7537.0p {vdd} 7557.0p 0 7659.0p 0 7679.0p {vdd} 8038.0p {vdd} 8058.0p 0 8159.0p 0
+ 8179.0p {vdd} 8539.0p {vdd} 8559.0p 0 8659.0p 0 8679.0p {vdd} 9040.0p {vdd} 9060.0p 0 9159.0p 0
+ 9179.0p {vdd} 9541.0p {vdd} 9561.0p 0 9659.0p 0 9679.0p {vdd} 10042.0p {vdd} 10062.0p 0 10159.0p 0
+ 10179.0p {vdd} 10543.0p {vdd} 10563.0p 0 10659.0p 0 10679.0p {vdd} 11044.0p {vdd} 11064.0p 0 11159.0p 0
+ 11179.0p {vdd} 11545.0p {vdd} 11565.0p 0 11659.0p 0 11679.0p {vdd} 12046.0p {vdd} 12066.0p 0 12159.0p 0
+ 12179.0p {vdd} 12434.0p {vdd} 12454.0p 0 12659.0p 0 12679.0p {vdd} )
rin_setup_fall in_setup_fallx in_setup_fall 1k
rinb_setup_fall inb_setup_fallx inb_setup_fall 1k
Nnd_setup_fall dx_setup_fall in_setup_fall 0 0 nmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Npd_setup_fall dx_setup_fall in_setup_fall vdd vdd pmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Cwd_setup_fall dx_setup_fall 0 {wire}
vid_setup_fall dx_setup_fall d_setup_fall 0
Nndb_setup_fall dbx_setup_fall inb_setup_fall 0 0 nmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Npdb_setup_fall dbx_setup_fall inb_setup_fall vdd vdd pmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Cwdb_setup_fall dbx_setup_fall 0 {wire}
vidb_setup_fall dbx_setup_fall db_setup_fall 0
rck_setup_fall ckx ck_setup_fall 200
vick_setup_fall ck_setup_fall cks_setup_fall 0
Xsetup_fall d_setup_fall db_setup_fall cks_setup_fall q_setup_fall vdd 0 sampler
* deserializer input, 0.66 fF at tt
Nnload_setup_fall load_setup_fall q_setup_fall 0 0 nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Npload_setup_fall load_setup_fall q_setup_fall vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Cload_setup_fall q_setup_fall 0 {0.45f*cscale}
Cwload_setup_fall load_setup_fall 0 {wire}

* hold test, q rising
vin_hold_rise in_hold_risex 0 pwl(
+ 0.0p {vdd} 409.0p {vdd} 429.0p 0 634.0p 0 654.0p {vdd} 909.0p {vdd} 929.0p 0 1055.0p 0
+ 1075.0p {vdd} 1409.0p {vdd} 1429.0p 0 1554.0p 0 1574.0p {vdd} 1909.0p {vdd} 1929.0p 0 2053.0p 0
+ 2073.0p {vdd} 2409.0p {vdd} 2429.0p 0 2552.0p 0 2572.0p {vdd} 2909.0p {vdd} 2929.0p 0 3051.0p 0
+ 3071.0p {vdd} 3409.0p {vdd} 3429.0p 0 3550.0p 0 3570.0p {vdd} 3909.0p {vdd} 3929.0p 0 4049.0p 0
+ 4069.0p {vdd} 4409.0p {vdd} 4429.0p 0 4548.0p 0 4568.0p {vdd} 4909.0p {vdd} 4929.0p 0 5047.0p 0
+ 5067.0p {vdd} 5409.0p {vdd} 5429.0p 0 5546.0p 0 5566.0p {vdd} 5909.0p {vdd} 5929.0p 0 6045.0p 0
+ 6065.0p {vdd} 6409.0p {vdd} 6429.0p 0 6544.0p 0 6564.0p {vdd} 6909.0p {vdd} 6929.0p 0 7043.0p 0
+ 7063.0p {vdd} 7409.0p {vdd} 7429.0p 0 7542.0p 0 7562.0p {vdd} 7909.0p {vdd} 7929.0p 0 8041.0p 0
+ 8061.0p {vdd} 8409.0p {vdd} 8429.0p 0 8540.0p 0 8560.0p {vdd} 8909.0p {vdd} 8929.0p 0 9039.0p 0
+ 9059.0p {vdd} 9409.0p {vdd} 9429.0p 0 9538.0p 0 9558.0p {vdd} 9909.0p {vdd} 9929.0p 0 10037.0p 0
+ 10057.0p {vdd} 10409.0p {vdd} 10429.0p 0 10536.0p 0 10556.0p {vdd} 10909.0p {vdd} 10929.0p 0 11035.0p 0
+ 11055.0p {vdd} 11409.0p {vdd} 11429.0p 0 11534.0p 0 11554.0p {vdd} 11909.0p {vdd} 11929.0p 0 12033.0p 0
+ 12053.0p {vdd} 12409.0p {vdd} 12429.0p 0 12634.0p 0 12654.0p {vdd} )
vinb_hold_rise inb_hold_risex 0 pwl(
+ 0.0p 0 409.0p 0 429.0p {vdd} 634.0p {vdd} 654.0p 0 909.0p 0 929.0p {vdd} 1055.0p {vdd}
+ 1075.0p 0 1409.0p 0 1429.0p {vdd} 1554.0p {vdd} 1574.0p 0 1909.0p 0 1929.0p {vdd} 2053.0p {vdd}
+ 2073.0p 0 2409.0p 0 2429.0p {vdd} 2552.0p {vdd} 2572.0p 0 2909.0p 0 2929.0p {vdd} 3051.0p {vdd}
+ 3071.0p 0 3409.0p 0 3429.0p {vdd} 3550.0p {vdd} 3570.0p 0 3909.0p 0 3929.0p {vdd} 4049.0p {vdd}
+ 4069.0p 0 4409.0p 0 4429.0p {vdd} 4548.0p {vdd} 4568.0p 0 4909.0p 0 4929.0p {vdd} 5047.0p {vdd}
+ 5067.0p 0 5409.0p 0 5429.0p {vdd} 5546.0p {vdd} 5566.0p 0 5909.0p 0 5929.0p {vdd} 6045.0p {vdd}
+ 6065.0p 0 6409.0p 0 6429.0p {vdd} 6544.0p {vdd} 6564.0p 0 6909.0p 0 6929.0p {vdd} 7043.0p {vdd}
+ 7063.0p 0 7409.0p 0 7429.0p {vdd} 7542.0p {vdd} 7562.0p 0 7909.0p 0 7929.0p {vdd} 8041.0p {vdd}
+ 8061.0p 0 8409.0p 0 8429.0p {vdd} 8540.0p {vdd} 8560.0p 0 8909.0p 0 8929.0p {vdd} 9039.0p {vdd}
+ 9059.0p 0 9409.0p 0 9429.0p {vdd} 9538.0p {vdd} 9558.0p 0 9909.0p 0 9929.0p {vdd} 10037.0p {vdd}
+ 10057.0p 0 10409.0p 0 10429.0p {vdd} 10536.0p {vdd} 10556.0p 0 10909.0p 0 10929.0p {vdd} 11035.0p {vdd}
+ 11055.0p 0 11409.0p 0 11429.0p {vdd} 11534.0p {vdd} 11554.0p 0 11909.0p 0 11929.0p {vdd} 12033.0p {vdd}
+ 12053.0p 0 12409.0p 0 12429.0p {vdd} 12634.0p {vdd} 12654.0p 0 )
rin_hold_rise in_hold_risex in_hold_rise 1k
rinb_hold_rise inb_hold_risex inb_hold_rise 1k
Nnd_hold_rise dx_hold_rise in_hold_rise 0 0 nmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Npd_hold_rise dx_hold_rise in_hold_rise vdd vdd pmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Cwd_hold_rise dx_hold_rise 0 {wire}
vid_hold_rise dx_hold_rise d_hold_rise 0
Nndb_hold_rise dbx_hold_rise inb_hold_rise 0 0 nmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Npdb_hold_rise dbx_hold_rise inb_hold_rise vdd vdd pmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Cwdb_hold_rise dbx_hold_rise 0 {wire}
vidb_hold_rise dbx_hold_rise db_hold_rise 0
rck_hold_rise ckx ck_hold_rise 200
vick_hold_rise ck_hold_rise cks_hold_rise 0
Xhold_rise d_hold_rise db_hold_rise cks_hold_rise q_hold_rise vdd 0 sampler
* deserializer input, 0.66 fF at tt
Nnload_hold_rise load_hold_rise q_hold_rise 0 0 nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Npload_hold_rise load_hold_rise q_hold_rise vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Cload_hold_rise q_hold_rise 0 {0.45f*cscale}
Cwload_hold_rise load_hold_rise 0 {wire}

* hold test, q falling
vin_hold_fall in_hold_fallx 0 pwl(
+ 0.0p 0 409.0p 0 429.0p {vdd} 634.0p {vdd} 654.0p 0 909.0p 0 929.0p {vdd} 1055.0p {vdd}
+ 1075.0p 0 1409.0p 0 1429.0p {vdd} 1554.0p {vdd} 1574.0p 0 1909.0p 0 1929.0p {vdd} 2053.0p {vdd}
+ 2073.0p 0 2409.0p 0 2429.0p {vdd} 2552.0p {vdd} 2572.0p 0 2909.0p 0 2929.0p {vdd} 3051.0p {vdd}
+ 3071.0p 0 3409.0p 0 3429.0p {vdd} 3550.0p {vdd} 3570.0p 0 3909.0p 0 3929.0p {vdd} 4049.0p {vdd}
+ 4069.0p 0 4409.0p 0 4429.0p {vdd} 4548.0p {vdd} 4568.0p 0 4909.0p 0 4929.0p {vdd} 5047.0p {vdd}
+ 5067.0p 0 5409.0p 0 5429.0p {vdd} 5546.0p {vdd} 5566.0p 0 5909.0p 0 5929.0p {vdd} 6045.0p {vdd}
+ 6065.0p 0 6409.0p 0 6429.0p {vdd} 6544.0p {vdd} 6564.0p 0 6909.0p 0 6929.0p {vdd} 7043.0p {vdd}
+ 7063.0p 0 7409.0p 0 7429.0p {vdd} 7542.0p {vdd} 7562.0p 0 7909.0p 0 7929.0p {vdd} 8041.0p {vdd}
+ 8061.0p 0 8409.0p 0 8429.0p {vdd} 8540.0p {vdd} 8560.0p 0 8909.0p 0 8929.0p {vdd} 9039.0p {vdd}
+ 9059.0p 0 9409.0p 0 9429.0p {vdd} 9538.0p {vdd} 9558.0p 0 9909.0p 0 9929.0p {vdd} 10037.0p {vdd}
+ 10057.0p 0 10409.0p 0 10429.0p {vdd} 10536.0p {vdd} 10556.0p 0 10909.0p 0 10929.0p {vdd} 11035.0p {vdd}
+ 11055.0p 0 11409.0p 0 11429.0p {vdd} 11534.0p {vdd} 11554.0p 0 11909.0p 0 11929.0p {vdd} 12033.0p {vdd}
+ 12053.0p 0 12409.0p 0 12429.0p {vdd} 12634.0p {vdd} 12654.0p 0 )
vinb_hold_fall inb_hold_fallx 0 pwl(
+ 0.0p {vdd} 409.0p {vdd} 429.0p 0 634.0p 0 654.0p {vdd} 909.0p {vdd} 929.0p 0 1055.0p 0
+ 1075.0p {vdd} 1409.0p {vdd} 1429.0p 0 1554.0p 0 1574.0p {vdd} 1909.0p {vdd} 1929.0p 0 2053.0p 0
+ 2073.0p {vdd} 2409.0p {vdd} 2429.0p 0 2552.0p 0 2572.0p {vdd} 2909.0p {vdd} 2929.0p 0 3051.0p 0
+ 3071.0p {vdd} 3409.0p {vdd} 3429.0p 0 3550.0p 0 3570.0p {vdd} 3909.0p {vdd} 3929.0p 0 4049.0p 0
+ 4069.0p {vdd} 4409.0p {vdd} 4429.0p 0 4548.0p 0 4568.0p {vdd} 4909.0p {vdd} 4929.0p 0 5047.0p 0
+ 5067.0p {vdd} 5409.0p {vdd} 5429.0p 0 5546.0p 0 5566.0p {vdd} 5909.0p {vdd} 5929.0p 0 6045.0p 0
+ 6065.0p {vdd} 6409.0p {vdd} 6429.0p 0 6544.0p 0 6564.0p {vdd} 6909.0p {vdd} 6929.0p 0 7043.0p 0
+ 7063.0p {vdd} 7409.0p {vdd} 7429.0p 0 7542.0p 0 7562.0p {vdd} 7909.0p {vdd} 7929.0p 0 8041.0p 0
+ 8061.0p {vdd} 8409.0p {vdd} 8429.0p 0 8540.0p 0 8560.0p {vdd} 8909.0p {vdd} 8929.0p 0 9039.0p 0
+ 9059.0p {vdd} 9409.0p {vdd} 9429.0p 0 9538.0p 0 9558.0p {vdd} 9909.0p {vdd} 9929.0p 0 10037.0p 0
+ 10057.0p {vdd} 10409.0p {vdd} 10429.0p 0 10536.0p 0 10556.0p {vdd} 10909.0p {vdd} 10929.0p 0 11035.0p 0
+ 11055.0p {vdd} 11409.0p {vdd} 11429.0p 0 11534.0p 0 11554.0p {vdd} 11909.0p {vdd} 11929.0p 0 12033.0p 0
+ 12053.0p {vdd} 12409.0p {vdd} 12429.0p 0 12634.0p 0 12654.0p {vdd} )
rin_hold_fall in_hold_fallx in_hold_fall 1k
rinb_hold_fall inb_hold_fallx inb_hold_fall 1k
Nnd_hold_fall dx_hold_fall in_hold_fall 0 0 nmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Npd_hold_fall dx_hold_fall in_hold_fall vdd vdd pmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Cwd_hold_fall dx_hold_fall 0 {wire}
vid_hold_fall dx_hold_fall d_hold_fall 0
Nndb_hold_fall dbx_hold_fall inb_hold_fall 0 0 nmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Npdb_hold_fall dbx_hold_fall inb_hold_fall vdd vdd pmos_lvt l=20n nfin=3 adej={3*ajunc} asej={3*ajunc} pdej={3*pjunc} psej={3*pjunc}
Cwdb_hold_fall dbx_hold_fall 0 {wire}
vidb_hold_fall dbx_hold_fall db_hold_fall 0
rck_hold_fall ckx ck_hold_fall 200
vick_hold_fall ck_hold_fall cks_hold_fall 0
Xhold_fall d_hold_fall db_hold_fall cks_hold_fall q_hold_fall vdd 0 sampler
* deserializer input, 0.66 fF at tt
Nnload_hold_fall load_hold_fall q_hold_fall 0 0 nmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Npload_hold_fall load_hold_fall q_hold_fall vdd vdd pmos_lvt l=20n nfin=2 adej={2*ajunc} asej={2*ajunc} pdej={2*pjunc} psej={2*pjunc}
Cload_hold_fall q_hold_fall 0 {0.45f*cscale}
Cwload_hold_fall load_hold_fall 0 {wire}

.tran 0.25p 13050p 0 0.5p

.control
run
let tran_end = time[length(time)-1]
print tran_end

let supply = v(vdd)[length(time)-1]
let half = supply/2
let ntest = 25
let period = 250p
let first = 300p
let delta = vector(ntest)
let tcq = vector(ntest)

* setup tests, data arrives delta before ck
foreach edge rise fall
  let j = 0
  while j < ntest
    let tedge = first + (2*j + 1)*period
    let lo = tedge - 160p
    let hi = tedge + 40p
    meas tran tck when v(cks_setup_$edge)=half rise=1 from=$&lo to=$&hi > /dev/null
    meas tran tdata when v(d_setup_$edge)=v(db_setup_$edge) cross=1 from=$&lo to=$&hi > /dev/null
    meas tran tq when v(q_setup_$edge)=half cross=1 from=$&tck > /dev/null
    let delta[j] = tck - tdata
    let tcq[j] = tq - tck
    let j = j + 1
  end

  * first crossing of 1.1 times the nominal clock-to-q, interpolated between steps
  let nominal = tcq[0]
  let limit = 1.1*nominal
  let crit = delta[ntest-2]
  let found = 0
  let j = 1
  while j < ntest - 1
    if found eq 0
      if tcq[j] gt limit
        let crit = delta[j-1] + (limit - tcq[j-1])*(delta[j] - delta[j-1])/(tcq[j] - tcq[j-1])
        let found = 1
      end
    end
    let j = j + 1
  end
  let setup_$edge = crit
  let setup_found_$edge = found
  let clk_to_q_$edge = nominal
end

* hold tests, data leaves delta after ck
foreach edge rise fall
  let j = 0
  while j < ntest
    let tedge = first + (2*j + 1)*period
    let lo = tedge - 40p
    let hi = tedge + 160p
    meas tran tck when v(cks_hold_$edge)=half rise=1 from=$&lo to=$&hi > /dev/null
    meas tran tdata when v(d_hold_$edge)=v(db_hold_$edge) cross=1 from=$&lo to=$&hi > /dev/null
    meas tran tq when v(q_hold_$edge)=half cross=1 from=$&tck > /dev/null
    let delta[j] = tdata - tck
    let tcq[j] = tq - tck
    let j = j + 1
  end

  * first crossing of 1.1 times the nominal clock-to-q, interpolated between steps
  let nominal = tcq[0]
  let limit = 1.1*nominal
  let crit = delta[ntest-2]
  let found = 0
  let j = 1
  while j < ntest - 1
    if found eq 0
      if tcq[j] gt limit
        let crit = delta[j-1] + (limit - tcq[j-1])*(delta[j] - delta[j-1])/(tcq[j] - tcq[j-1])
        let found = 1
      end
    end
    let j = j + 1
  end
  let hold_$edge = crit
  let hold_found_$edge = found
  let hold_clk_to_q_$edge = nominal
end

let setup_worst = max(setup_rise, setup_fall)
let hold_worst = max(hold_rise, hold_fall)
let aperture = setup_worst + hold_worst

* input charge, ck on its first rising edge, d in precharge and in evaluation
let qck = 0
let clo = first - 20p
let chi = first + 80p
meas tran qck integ i(vick_setup_rise) from=$&clo to=$&chi > /dev/null
let ck_cap = qck/supply
let qd = 0
let dlo = first + period - 150p
let dhi = first + period - 50p
meas tran qd integ i(vid_setup_rise) from=$&dlo to=$&dhi > /dev/null
let d_cap = qd/supply
let qde = 0
let dlo = first + period + 50p
let dhi = first + period + 150p
meas tran qde integ i(vid_hold_rise) from=$&dlo to=$&dhi > /dev/null
let d_cap_evaluate = -qde/supply

print clk_to_q_rise clk_to_q_fall hold_clk_to_q_rise hold_clk_to_q_fall
print setup_rise setup_fall hold_rise hold_fall
print setup_found_rise setup_found_fall hold_found_rise hold_found_fall
print setup_worst hold_worst aperture
print ck_cap d_cap d_cap_evaluate
.endc

.end
