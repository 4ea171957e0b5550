# times in ps, loads in fF
current_design arcplate_tx

# clocks
create_clock -name tck1 -period 1000 [get_ports tck1]
create_generated_clock -name twck -source [get_ports tck1] -divide_by 2 [get_pins u_wck_root.u_buffer/Y]
set_clock_uncertainty 20 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the gearbox takes a word only on the tck1 edge where twck falls, a whole tck1
# cycle after the word changed, so the hold check against the coincident edges is false
set_multicycle_path -hold 1 -end -from [get_clocks twck] -to [get_clocks tck1]

# mission data arrives on the word clock, half words leave on tck1 for the serializer
set_input_delay 400 -clock twck [get_ports data_in*]
set_output_delay 200 -clock tck1 [get_ports tx_d*]

# the clock lane's hold changes only on a sideband command and holds until the next
set_output_delay 400 -clock twck [get_ports clock_hold]

# drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs -no_clocks]
set_load 2 [all_outputs]

# the sideband is asynchronous: sb_req passes a synchroniser, and sb_cmd and
# sb_data hold still from well before its toggle until after sb_ack returns
set_false_path -from [get_ports {trst_n sb_req sb_cmd* sb_data*}]
set_output_delay 400 -clock twck [get_ports {sb_ack sb_ready}]
