current_design trimseq

# tester step clock, at most 10 MHz
create_clock -name tclk -period 100 [get_ports TCLK]
set_clock_uncertainty 1 [get_clocks tclk]

# tester pins change half a period from the clock; TRIM is static in normal mode
set_input_delay 50 -clock tclk [get_ports {TEST TRIM*}]
set_input_delay 50 -clock tclk [get_ports RSTN]
set_output_delay 20 -clock tclk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs]
set_load 0.02 [all_outputs]
