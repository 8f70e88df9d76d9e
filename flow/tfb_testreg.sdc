# tfb_testreg constraints

# Clock
create_clock -name tck -period 20 [get_ports tck]
set_clock_uncertainty -setup 0.2 [get_clocks tck]
set_clock_uncertainty -hold 0.05 [get_clocks tck]

# Derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [get_ports tdo]
set_load 0.01 [get_ports {pd iqmon vgmon}]

# Tester budgets from the registers' mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival tck]
set_input_delay {*}$outside -max 6 [get_ports {ten tdi}]
set_input_delay {*}$outside -min 1 [get_ports {ten tdi}]
set_output_delay {*}$outside -max 6 [get_ports tdo]
set_output_delay {*}$outside -min 0 [get_ports tdo]

# The mode lines go to tfb_ctrl, not the tester, and are held to the same
# budget as tdo so that they settle within the cycle of the latch edge.
set_output_delay {*}$outside -max 6 [get_ports {pd iqmon vgmon}]
set_output_delay {*}$outside -min 0 [get_ports {pd iqmon vgmon}]

# rst_n is asynchronous to tck. Its release is bounded to half a period and its
# removal check is dropped, because the tester releases it with tck stopped or
# at least half a period from a rising edge.
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
