# alric_ctrl: reference and divided oscillator clocks
create_clock -name ref -period 12.5 [get_ports ref_clk]
create_clock -name fb -period 10.5 [get_ports fb]
set_clock_uncertainty 0.1 [all_clocks]

# Every crossing between ref and fb passes a two-flop synchroniser or a request and
# acknowledge pair built from them, so no path between the two clocks is timed.
set_clock_groups -asynchronous -group {ref} -group {fb}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# register port, driven and read on ref
set register_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -clock ref -max 3.0 $register_inputs
set_input_delay -clock ref -min 0.5 $register_inputs

# Reset, the detector's wide flag and the phase race's late flag are asynchronous and enter
# through synchronisers.
# Their input delays only give the paths a clock, while the max delay bounds the wire and
# no hold check applies. rst_n needs both clocks because it resets flops of both domains.
set_input_delay -clock ref 0 [get_ports {rst_n wide late}]
set_input_delay -clock fb 0 -add_delay [get_ports rst_n]
set asynchronous_inputs [get_ports {rst_n wide late}]
set_max_delay 3.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# outputs to the analog blocks and the register port
set ref_outputs [get_ports {reg_rdata[*] bias_en band[*] icp[*] rsel[*] preset tail_fast div_rst_n pfd_rst arm
                            cal_busy cal_fail band_valid fb_missing}]
set_output_delay -clock ref -max 2.5 $ref_outputs
set_output_delay -clock ref -min 0 $ref_outputs

set_output_delay -clock fb -max 2.1 [get_ports ref_lost]
set_output_delay -clock fb -min 0 [get_ports ref_lost]

# pump_en and lock combine flops of both domains
set mixed_outputs [get_ports {pump_en lock}]
set_output_delay -clock ref -max 2.5 $mixed_outputs
set_output_delay -clock ref -min 0 $mixed_outputs
set_output_delay -clock fb -max 2.1 -add_delay $mixed_outputs
set_output_delay -clock fb -min 0 -add_delay $mixed_outputs

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]
