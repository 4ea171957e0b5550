# times in ps, loads in fF
current_design arcplate_rx

# clocks
create_clock -name refclk -period 2000 [get_ports refclk]
create_clock -name ck1 -period 1000 [get_ports ck1]
create_clock -name ck -period 250 [get_ports ck]
create_generated_clock -name wck -source [get_ports ck1] -divide_by 2 [get_pins u_wck_root.u_buffer/Y]
set_clock_uncertainty 20 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# register bus and status, on refclk
set refclk_inputs [get_ports {reg_addr* reg_write reg_wdata*}]
set refclk_outputs [get_ports {reg_rdata* train_busy train_done train_pass sb_req sb_cmd* sb_data*}]
set_input_delay 400 -clock refclk $refclk_inputs
set_output_delay 400 -clock refclk $refclk_outputs

# the deskew codes settle for a whole measurement before the first word is
# checked, the receiver trims and rx_cal for several words before any is
# counted, and the clock receiver's trim and cal for several reference clocks
set_output_delay 400 -clock refclk [get_ports {code* clock_trim* clock_cal}]
set_output_delay 400 -clock wck [get_ports {rx_cal* trim*}]

# a gearbox's word and its check flag load only on the ck1 edge where wck
# falls, a whole ck1 cycle before the wck edge that takes them, so their hold
# check against the coincident edges is false. Every other path from ck1 to
# wck keeps its hold check.
set gearbox_words [get_cells {*u_gearbox.assembled* *u_gearbox.bad*}]
set_multicycle_path -hold 1 -from $gearbox_words -to [get_clocks wck]

# deserializer words change on ck1 falling, which its block bench puts 523.8 to
# 533.6 ps after ck1 rises at ss and 513.7 to 519.7 ps at ff. Both ends widen
# by the 14 ps of ck spine skew, because the top's ck1 comes from one lane's
# divider and the words from all 17.
set_input_delay -max 548 -clock ck1 [get_ports rx_q*]
set_input_delay -min 499 -clock ck1 [get_ports rx_q*]

# aligned words leave on wck
set_output_delay 400 -clock wck [get_ports data_out*]

# every divider must see div_rstb between 0 and 220 ps after its ck edge
set_output_delay -max 30 -clock ck [get_ports div_rstb]
set_output_delay -min 0 -clock ck [get_ports div_rstb]

# drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs -no_clocks]
set_load 2 [all_outputs]

# asynchronous inputs, each taken by a synchroniser
set_false_path -from [get_ports {rst_n sb_ack sb_ready clock_level}]

# the divider reset is asserted at once and released through the ck synchroniser
set_false_path -from [get_clocks refclk] -to [get_clocks ck]

# refclk and the word clock are unrelated. What crosses between them (codes,
# delays, measurement requests, results, error counters) is either taken by a
# synchroniser or held for many cycles before it is read, so it gets a bound on
# its skew in place of a single-cycle check.
set_max_delay 2000 -ignore_clock_latency -from [get_clocks refclk] -to [get_clocks {wck ck1}]
set_max_delay 2000 -ignore_clock_latency -from [get_clocks {wck ck1}] -to [get_clocks refclk]
set_false_path -hold -from [get_clocks refclk] -to [get_clocks {wck ck1}]
set_false_path -hold -from [get_clocks {wck ck1}] -to [get_clocks refclk]
