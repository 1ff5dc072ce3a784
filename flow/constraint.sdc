current_design basq_ctrl

set period 31.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# comparators settle within 10 ns of the strobe edge, a cycle ahead of the read
set_input_delay [expr {0.5 * $period}] -clock clk [get_ports {c_th1 c_mid c_th2}]

# PD and RST_N act asynchronously and are released through the synchronizer
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports {pd rst_n}]

# outputs go to the switch drivers and the chip's logic
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
