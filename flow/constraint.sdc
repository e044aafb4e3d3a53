current_design rcs_bist

set clk_name core_clock
set clk_port_name clk
set clk_period 20.0
set clk_io_pct 0.2

create_clock -name $clk_name -period $clk_period [get_ports $clk_port_name]

# core and tester side
set core_inputs [get_ports {rst_n test_mode start core_*}]
set core_outputs [get_ports {busy done pass fail fail_address[*]}]
set_input_delay [expr $clk_period * $clk_io_pct] -clock $clk_name $core_inputs
set_output_delay [expr $clk_period * $clk_io_pct] -clock $clk_name $core_outputs

# The macro latches its inputs at the fall of clk (set-up 1 ns, hold 0.6 ns) and drives q
# from its output latch at most 5 ns after that fall, so its ports are timed to the falling edge.
set macro_inputs [get_ports {macro_q[*]}]
set macro_outputs [get_ports {macro_we macro_wa[*] macro_d[*] macro_re macro_ra[*]}]
set_output_delay -max 1.0 -clock $clk_name -clock_fall $macro_outputs
set_output_delay -min -0.6 -clock $clk_name -clock_fall $macro_outputs
set_input_delay -max 5.0 -clock $clk_name -clock_fall $macro_inputs
set_input_delay -min 0.0 -clock $clk_name -clock_fall $macro_inputs

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
