current_design trimseq

# tester clock, stepped or free-running, at most 10 MHz
create_clock -name tclk -period 100 [get_ports TCLK]
set_clock_uncertainty -setup 1 [get_clocks tclk]

# Hold keeps only a small uncertainty, because jitter cannot reach a same-edge check and the
# tree's skew is timed after CTS. The setup figure on hold asked about 0.9 ns of padding on
# every short counter path, and the repair ran out of buffers.
set_clock_uncertainty -hold 0.1 [get_clocks tclk]

# tester pins change half a period from the clock; TRIM is static in normal mode, LOCKIN in test mode
set_input_delay 50 -clock tclk [get_ports {TEST LOCKIN TRIM*}]
set_input_delay 50 -clock tclk [get_ports RSTN]
set_output_delay 20 -clock tclk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs]
set_load 0.02 [all_outputs]
